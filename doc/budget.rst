Noise budget
============

The random jitter of JARIM is an estimate. ngspice has no periodic noise analysis and
its devices are silent in a transient, so we take the device noise from ``.noise`` at
bias points of simulated cycles, weight it by simulated timing sensitivities, and carry
each source to the output through a linear model of the loop. The result, ``rj_ps``, is
the rms jitter of the output edges at 700 MHz (N = 7) integrated from 10 kHz to 50 MHz.
It is labelled an estimate wherever it is printed. The specification asks for 8 ps rms
or less (6 ps stretch), and for a crossover of 2 MHz or less.

``model/budget.py`` makes every run itself, in its own folder, one ngspice thread each
and two at most side by side. It runs inside a signoff command bench and reads the
header, netlist, supply, temperature and corner from the bench's environment. It takes
the parameter file that ``model/fit.py`` writes for the same corner, from which it uses
the band lines only.

Operating point
---------------

The band and DAC code of 700 MHz nearest mid-scale come from the fitted band lines, and
the slope of that band gives K_T, the period change of one DAC LSB. Three kinds of
ngspice run follow.

- A DAC run: bias and DAC at the operating code into the ring's starve mirror give the
  operating current and ICTRL. A copy with ICTRL pinned gives the LSB current from the
  codes 32 either side and the DAC's noise current. A third copy pins the mirror diode
  alone for its own noise current, and gives the noise voltage on NG.
- Two ring runs of 93 ring cycles at 150 steps a cycle, one quiet and one with 50
  charge kicks of 0.5 fC (10 ps triangles) from the tenth cycle on. The ring core runs
  free at its band and code, fed by the bias and the DAC at the operating code, with the
  counter at N = 7 (GATE high), the output buffer into 150 fF, and the reference buffer,
  DTC pair and detector on INJ and OSC with a 100 MHz reference. The code bits hang on
  two buf_2 cells, one driven high and one low, as in the ring bench. The runs use KLU and
  no ``bypass``.
- One ``.noise`` run at every bias point (sparse solver, because KLU breaks ``.noise``).
  The nodes that carry edges are pinned at their voltages of the quiet run at that instant,
  and a current-controlled source turns the current of the sensed node into the noise
  output. Every other node, such as a starved stage's stack, settles by itself, so the
  sensed current holds the noise of every device that drives the node, flicker included.
  The spectrum is fitted as W + F/f from 1 kHz to 1 GHz.

The kicks stay in the linear range. At tt a kicked run at 0.25 fC, its shifts doubled,
gave an rms sensitivity within 1 % of the 0.5 fC run and the single kicks within 9 % rms,
which is the numerical floor of about 0.1 ps on one kick.

The DAC doubles the transistor count of a ring run. With the DAC in place of the ideal
current source and capacitor that stood for it before, the budget took 901 CPU s at tt
against 532 s, nearly all of the increase in the two ring runs (scratch run of
``model/budget.py`` on the header, netlist and parameter file of the tt bench run below).
Two cuts keep the measured content, and with them the budget took 746 s:

- The runs end at 93 cycles in place of 103. The kick plan takes about 1.5 ring cycles
  a kick at tt and slow (the last kick near cycle 84.5), and the last kick needs two
  cycles after it, so the last ten cycles measured nothing. The waveforms up to the stop
  are those of the longer run. The terms moved by less than 2·10⁻⁵ of their value,
  because the ring's median period is taken over fewer cycles.
- KLU in place of the sparse solver. At tt its quiet run put every OUT edge within
  3·10⁻⁷ ps of the sparse solver's, and its single kicks within 2·10⁻⁷ ps.

Two others were tried and are not used. ``bypass=1``, which the ring sweep uses, moved the
ring by +0.23 % and single kicks by 1.05 ps rms (3.0 ps at most), ten times the numerical
floor. A shift is the difference of two runs, and with ``bypass`` the two skip different
device evaluations. Fewer settling cycles would save at most 5 %, and the quiet run shows
no earlier settled point. The ring's start-up is over within 1 ps by the fourth cycle, but
its period then still falls by about 2 ps over the run while the bias point creeps (ICTRL
falls by 0.25 mV). That drift is the same in the kicked run, so it drops out of the
shifts, and we keep the ten settling cycles.

Terms
-----

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Term
     - Includes
     - Omits
   * - Ring, white
     - Channel noise of every device on the five ring nodes (OUT, the three stage
       outputs, the multiplexer's inner NAND), weighted by each node's measured
       sensitivity (ten kicks a node: four on each edge, one on each plateau), as a
       random walk of the ring's own edges that the injection resets every N cycles
     - Gate-induced noise (not in the kit's models), a sensitivity between the kicked
       phases other than linear, supply and substrate noise
   * - Ring, flicker
     - The same bias points, upconverted by the cycle mean of sensitivity times noise.
       Pull-up and pull-down devices count as separate sources, told apart by the
       direction of the node at the point
     - Correlation between flicker of different nodes
   * - DAC and mirror
     - The DAC's output noise current with its bias and NBIAS filter, and the mirror
       diode's, at ICTRL, turned into frequency noise by the measured band slope and LSB
       current. The noise voltage on NG from the mirror's NG side, turned into a relative
       change of the pull-down current by the gm/I of the NG diode, which moves half the
       period
     - Supply noise, a split of the period between edges other than half and half
   * - Delta-sigma
     - First-order shaped quantisation of the six fraction bits onto one DAC LSB, white
       with a variance of 1/12 LSB²
     - Idle tones of a slowly moving input
   * - DTC pair and detector
     - Every node that carries the compared edges (both DTCs' input replicas, ramps and
       outputs, the latch's clock and data inverters), both DTCs at code 0, each edge
       integrated as noise charge over driving current up to its mid-swing crossing
     - The latch's own regeneration noise, kT/C on the ramp node
   * - Reference buffer
     - Both inverters, common to the injected edge and the detector's reference input
     - The reference clock's own phase noise, which lies outside the IP
   * - Output buffer
     - The four inverters into 150 fF, white at the output rate
     - Loading by the clock spine beyond its capacitance

Loop model
----------

Each reference cycle has N output edges. Edge k = 0 is the injected reference edge and
carries the reference error r. Edge k carries r, the ring's own period errors p₁ to p_k,
and k times the period error e + v of the DAC setting and of the slow sources (ring
flicker, DAC, delta-sigma). The detector compares the ring's own edge N, which the
multiplexer replaces, with the next reference edge, and with its linearised gain the
integral path moves the period by

.. math::

   e_{m+1} = e_m - K_T K_I K_{bb}\, d_{m-2}, \qquad
   d_m = \sum_{i=1}^{N} p_{m,i} + N (e_m + v_m) + r_m - r_{m+1} + n_m

with K_I = 1/32, K_bb = √(2/π)/σ and a delay of two reference cycles from the decision
to the DAC. Here σ is the rms random timing error at the detector, made of its own noise
n, the reference buffer's noise twice in power, and the ring's jitter over N cycles. No credit is taken for the
integral path's dither, so K_bb and the crossover
f_c = f_ref·N·K_T·K_I·K_bb/2π are the highest the loop can reach.

The transfer of every source to each of the N edges is taken in z at the reference rate,
and the time-averaged spectrum of the interleaved edges is
(1/N²)·|Σ_k H_k(f)·e^(−j2πfk/(N f_ref))|² times the source's spectrum. The ring's own
noise is thus reset by the injection and high-passed by the integral path, and the
reference and detector noise pass low-pass through the loop. The tests in
``tests/test_budget.py`` check the integration against white and 1/f² spectra, the reset
random walk against its known variance σ²(N − 1)/2, the high-pass corner at the
crossover and the crossover of the architecture's example (0.75 MHz at σ = 1 ps).

Results
-------

The ``model`` bench at tt (``signoff sim signoff/jarim.toml model --corner tt``, schematic,
commit 100b2ac with the real DAC in the ring runs) printed the figures below, next to the
same bench at 100b2ac with the ideal current source and capacitor in place of the DAC. Every
figure is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure at tt
     - Ideal source
     - Real DAC
   * - Ring, white device noise, ``ring_white_ps``
     - 1.1811
     - 1.1631
   * - Ring, flicker, ``ring_flicker_ps``
     - 0.5503
     - 0.5358
   * - DAC and starve mirror current, ``dac_ps``
     - 2.6995
     - 2.6937
   * - Total, ``rj_ps``
     - 3.029
     - 3.014
   * - Crossover, ``crossover_mhz``
     - 0.430
     - 0.437
   * - Random timing error at the detector, σ of K_bb (ps)
     - 2.5005
     - 2.4613
   * - Quiet ring frequency (MHz)
     - 706.20
     - 707.13
   * - Budget CPU time (s)
     - 532.4
     - 746.0
   * - Bench ``cpu_s``
     - 2350.1
     - 2590.1

The real DAC lowers the ring terms by 1.5 % and 2.6 % and ``rj_ps`` by 0.5 %. Its rms kick
sensitivity is 1.8 % below that with the ideal source, with single kicks 0.14 ps rms apart,
close to the numerical floor. Both bench runs computed their own ring sweep (827 and 797 CPU
s) and detector run (417 and 403 s), which a full sign-off run shares with the loop bench,
and ran on two cores beside other sign-off runs.

The older figures below come from
``python3 model/budget.py --params RUN/params.json --work RUN/budget`` with the header,
netlist and variables that a signoff command bench gets at each corner (tt at 1.8 V and
27 °C, slow at ss, 1.71 V and 125 °C, fast at ff, 1.89 V and −40 °C), on the schematic
with estimated wire loads. Each parameter
file was written from the band lines of the ring bench's ``tuning.csv`` and the pdmux
bench's figures, both run at the same corner from commit a35c6fa. Every figure is an
estimate.

The ``model`` bench of the clean-clone CI run at commit 528a81a, with the DAC's wider range and
the ring-rate DTC, ran the same budget and printed ``rj_ps`` 3.02, 2.81 and 3.32 ps (tt, slow,
fast) and ``crossover_mhz`` 0.44, 0.36 and 0.48 MHz, with ``dac_ps`` 2.69 ps the largest term at
tt. The table below is from the earlier runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Operating point
     - tt
     - slow
     - fast
   * - Band, DAC code
     - 4, 538
     - 5, 586
     - 9, 467
   * - K_T (ps a DAC LSB)
     - 0.391
     - 0.362
     - 0.418
   * - DAC current (µA), LSB (nA)
     - 202.2, 78.8
     - 260.1, 100.3
     - 250.5, 100.3
   * - Quiet ring frequency (MHz)
     - 708.4
     - 710.0
     - 707.1

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Jitter at 700 MHz, 10 kHz to 50 MHz (estimate, ps rms)
     - tt
     - slow
     - fast
   * - Ring, white device noise
     - 1.41
     - 1.30
     - 1.16
   * - Ring, flicker
     - 0.67
     - 0.45
     - 0.64
   * - DAC and starve mirror current
     - 3.03
     - 2.38
     - 3.01
   * - Delta-sigma quantisation
     - 0.43
     - 0.39
     - 0.45
   * - DTC pair and detector
     - 0.02
     - 0.03
     - 0.03
   * - Reference buffer
     - 0.09
     - 0.14
     - 0.10
   * - Output buffer
     - 0.05
     - 0.09
     - 0.04
   * - Total, ``rj_ps`` (root sum of squares), against 8
     - 3.44
     - 2.78
     - 3.32
   * - Crossover, ``crossover_mhz``, against 2
     - 0.37
     - 0.37
     - 0.48
   * - Detector's own input noise, ``detector_sigma_ps`` (white)
     - 0.35
     - 0.41
     - 0.38
   * - Random timing error at the detector, σ of K_bb (ps)
     - 2.93
     - 2.71
     - 2.42
   * - Bench CPU time (s), two ngspice sessions side by side at most
     - 360
     - 328
     - 530

At tt the ring's own period jitter is 1.10 ps rms, which puts the free-running ring at
−93.8 dBc/Hz at 1 MHz from its white noise alone (a figure of merit near −152 dBc/Hz at
the ring bench's 0.71 mW), with a flicker corner near 2.8 MHz. The detector sees 2.93 ps
rms, almost all of it the ring's jitter over seven cycles, so the loop crosses over at
0.37 MHz, well under the 2 MHz limit. The DAC and starve mirror term is the largest.
From 100 kHz to 1 MHz it gives 1.6 ps, mostly the DAC's noise current near the
crossover, where the integral path can't remove it. That current falls from
0.36 nA/√Hz at 100 kHz to a floor of 8 pA/√Hz above 10 MHz. From 1 to 50 MHz the term
gives 2.5 ps, most of it the noise on NG, which comes from the NG side of the starve
mirror (a diode of 2 µm by 0.3 µm at a quarter of ICTRL, copied three times into every
stage's pull-down). A quieter NG side, for example a longer diode or a capacitor on NG,
is where the budget would gain most. The estimate is well under the 8 ps limit and
meets the 6 ps stretch.

The corners keep the same order of terms. The slow corner comes out lowest, mostly
through a smaller DAC and mirror term, and the fast corner has the highest crossover
(0.48 MHz), because its ring jitters least over seven cycles. A first set of runs left
out the NG side and gave 2.51, 2.05 and 2.52 ps. The bench took 328 to 530 s of CPU a
corner, above the 5 minutes aimed at. These runs shared the machine with other
sign-off runs (load near 9 on 8 cores), and two thirds of the time is the two ring
transients.

.. figure:: phase_noise_tt.png

   Phase noise by source at 700 MHz, tt, estimate on the schematic
   (``python3 model/budget.py --terms WORK/terms.json --plot doc/phase_noise_tt.png
   --corner tt`` on the run above).

The estimate leaves out the reference clock's own phase noise, the latch's regeneration
noise, supply noise, and the deterministic dither of the bang-bang loop (its limit
cycle and the delta-sigma modulator's tones), which are not random jitter.

Running
-------

Inside a signoff command bench::

   python3 model/budget.py --params WORK/params.json --work WORK/budget --plot WORK/phase_noise.png

It prints one line a source, ``rj_ps``, ``crossover_mhz``, ``detector_sigma_ps`` (the
white rms timing noise of the DTC pair and detector at their own inputs),
``detector_total_sigma_ps`` (the σ of K_bb), the slew of PDDATA and of the latch's data
input at the compared edge (to turn the timing noise into a voltage at either node) and
``cpu_s``. ``detector_total_sigma_ps`` is the one detector noise of the corner: the model
and loop benches run the budget themselves and pass it to every model run, the loop bench
turns it into a voltage at PDDATA for its transistor runs, and the logic bench uses the tt
figure. It writes ``budget.csv``,
``terms.json`` and ``budget.log`` into the work folder. ``detector_sigma_ps()`` returns
the detector figure to a bench that imports it. The script fails when a bench variable
is missing, when the parameter file is missing or garbled, and on any ngspice error,
abort or short run. With ``--terms`` it shapes and plots the terms of a finished run
again without simulating. ``make budget`` runs the ``model`` bench, whose last step before
the model runs is the budget.

Design failures
---------------

- The first kick schedule put the four kicks of one edge one after the other, so each
  kick waited a whole cycle for its level, and the kicks did not fit in the run. The
  targets now step about a quarter cycle each (rise, high plateau, fall, low plateau).
- The deck wrote the stop time with four digits, which cut it below the stop time that
  the script checks, and the quiet run was rejected as short. The stop time now has ten
  digits and the check allows one time step.
- ngspice numbers its plots across every analysis, an AC run included, so
  ``noise1.onoise_spectrum`` named the wrong plot or none. Each spectrum is now written
  after ``setplot previous``.
- At ring rate the osc-side DTC's ramp node starts from about 1.4 V and never reaches
  90 % of the supply. The ramp window then reached back to an earlier edge with almost
  no current, and the first run gave 123 ps of detector noise. A ramp now starts where
  the node has left its own extreme of the last half cycle by a tenth of the way to
  mid-swing.
