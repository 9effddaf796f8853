Ring core
=========

The ring core is the MDLL's oscillator. An edge-replacement multiplexer drives OUT, three
current-starved inverters follow, and the third one drives OSC, which returns to the
multiplexer's ring input. The counter and the output buffer hang on OUT, and the osc-side
DTC and the counter's close input hang on OSC. Every stage output carries a 5-bit binary
bank of ``cap_mim_m3_1`` units, whose far plates are switched to VSS, for the band, and the DAC current
at ICTRL sets the starve current for fine tuning.

.. code-block:: text

                 +-------------------- OSC <------------------------------+
                 |                                                        |
   INJ ---> [ multiplexer ] ---> OUT ---> [stage 1] -> S1 -> [stage 2] -> S2 -> [stage 3]
   SEL --->        (non-inverting)                 each stage: starved inverter + band bank

   stage:                           multiplexer:
     VDD -- Mps (ICTRL mirror)        NINJ = NAND(INJ, ARM)     dummy NAND(INJ, ARMB)
              |                       NOSC = NAND(OSC, SELB)    dummy NAND(OSC, SEL)
     IN --- Mp / Mn --- OUT           OUT  = NAND(NINJ, NOSC), two stacks in opposite order
                                      ARM  = SEL and (INJ low or ARM), a latch
              |            |
     VSS -- Mns (NG mirror)  +-- MIM units (1, 2, 4, 8, 16) -- xk -- lvt switch -- VSS
                                                           xk -- keeper -- OUT

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V analog supply
   * - INJ
     - in
     - Buffered reference, passed to OUT while SEL is high
   * - SEL
     - in
     - Select window from the counter, high selects INJ
   * - B0 .. B4
     - in
     - Band code (B4 MSB), higher code is more capacitance and a lower frequency
   * - ICTRL
     - in
     - Gate and drain of the starve diode. The DAC sinks 200 to 300 µA from it at tt
   * - OSC
     - out
     - Third stage output, ring input of the multiplexer
   * - OUT
     - out
     - Multiplexer output, the oscillator output

The multiplexer is also a subcircuit of its own, ``ring_core_mux VDD VSS INJ SEL OSC OUT``,
so that the detector bench can use it alone.

Multiplexer
-----------

The multiplexer is the complementary-switched NAND multiplexer of Liu et al., *A Fully
Synthesizable Fractional-N MDLL With Zero-Order Interpolation-Based DTC Nonlinearity
Calibration and Two-Step Hybrid Phase Offset Calibration* (Section VI-B). A plain NAND
multiplexer loads INJ and OSC differently depending on SEL, because the gate capacitance of
the data input depends on whether the other input of its NAND is high. Each input therefore
drives one enabled NAND and one dummy NAND with the opposite select, so either input sees one
enabled and one disabled gate in both states of SEL. SELB is made inside the cell.

The INJ side is enabled from ARM rather than from SEL. ARM is a latch inside the cell that sets
once SEL is high and INJ is low, and clears with SEL. It does two things.

- A window that opens while the reference is still high holds OUT low until the next rising
  reference edge. A NAND enabled from SEL would pass REF's level at once and re-time the ring
  to the window, and a loop started in that phase would stay there, because the next window
  opens N periods later at the same place in the reference cycle. Holding OUT loses output
  edges when the ring runs a few percent slow, two in the ring bench's run with the reference
  5 % early at every corner (design review, case 30, open; see Measured figures, and Design
  failures for the window that was tried against it).
- When SEL falls, ARM falls two gates later, one gate after the OSC side has taken OUT over.
  With SEL on the INJ NAND, both NAND outputs were high for a moment and OUT dipped after
  every injected edge.

The INJ dummy NAND is enabled from ARMB, so while ARM is low its output is INJ inverted,
which the latch uses as its set input. INJ therefore carries no extra load.

- The NMOS are ``nfet_01v8_lvt`` for speed. The PMOS are ``pfet_01v8`` because the lvt PMOS
  needs 0.35 µm length.
- The data input of each input NAND is the top device of the stack. Its source is already
  low when the data switches, which saves the charge of the stack node.
- The output NAND has two NMOS stacks in opposite order, so NINJ and NOSC see the same
  pull-down and the INJ and OSC paths have the same delay to OUT.

The difference of the two path delays enters the static phase offset. The ring bench drives
each path from a ``buf_2`` into the ring's own OUT load and prints both delays to the rising
OUT edge (``mux_inj_ps``, ``mux_osc_ps``). They agree within 0.1 ps at every corner (see
Measured figures). The edges that reach the two inputs in the loop differ in slope, which
the detector-DTC-multiplexer bench covers.

Starved stages and bias
-----------------------

ICTRL is the gate and drain of a ``pfet_01v8_lvt`` diode (4 × 10 µm / 0.5 µm). Each stage
has 9 × 10 µm / 0.5 µm of that PMOS as its starve device, so it copies the DAC current 9:4. A
quarter-size copy feeds an NMOS diode (NG), and each stage's NMOS starve device (7 × 2 µm /
0.3 µm) is seven times that diode, so the NMOS side carries 7/4 of the DAC current.

- The stages carry over twice the current and width of the first design, so that the bank's
  generator-legal units set the band steps against a stage rather than against the fixed
  loads on OUT and OSC (the multiplexer, the counter, the output buffer and the osc-side DTC).
  That also puts more of the band top's delay in the stages, which the DAC tunes.
- The starve copies were 2:1 and 3:2 with the bank before this one. The off switches' drains
  and the keepers of the present bank load band 0, and the larger copies put it back over
  735 MHz at ss, 1.71 V, −40 °C.
- The diode and starve PMOS are lvt devices to leave the DAC its headroom (see Design
  failures).
- The starve devices use 0.5 µm (PMOS) and 0.3 µm (NMOS), longer than the minimum, because
  they set the current and so the flicker noise. The switching devices keep the minimum
  length for speed.
- The switching devices (2 × 6 µm PMOS, 2 × 3.5 µm lvt NMOS) are strong against the starve
  current. This keeps the starve devices in control of the edge and gives the fine span.

Band bank
---------

The unit capacitor is a ``cap_mim_m3_1`` of 2.0 µm × 2.4 µm (11.0 fF at tt), and bit k is
2^k units. One plate of every unit is on the stage output. The other plate of bit k, node xk,
goes to VSS through an ``nfet_01v8_lvt`` switch of 2^k fingers of 0.42 µm, and to the stage
output through a keeper, a ``pfet_01v8`` of 0.42 µm / 0.15 µm whose gate is the band bit.

- An on switch holds xk near VSS with its full gate drive, so the stage sees the whole unit
  whatever its own level, and the unit is charged afresh in every half period. Every bit has
  the same time constant, because its fingers grow with its units.
- An off unit sits in series with the stray capacitance of xk, so the stage sees about the
  stray alone. The keeper, on while the bit is off, holds xk at the stage output's level, so
  the plate follows the output and never swings below VSS.
- At the slow corner (ss, 1.71 V, 125 °C, band 4, DAC 640, the injected deck of the loop bench,
  schematic at 6032ff0), stage 1 swung from −0.03 to 1.75 V. The on plate x2 moved from −0.22 to
  +0.36 V on the edges and the off plates x0 and x4 followed the stage from 0.02 and 0.08 V to
  1.70 and 1.75 V.
- The period grows almost in step with the band code. At tt and code 0 band 0 runs at
  1056.4 MHz and each step of the band code adds 125 to 199 ps to the period, 155.5 ps on
  average (ring bench, schematic at 6032ff0).
- The units are larger and the steps wider than with the earlier bank, whose units charged
  through their switches (see Design failures), so the largest step at tt is 13.6 %, from band 1
  to band 2, against a fine span of 24.7 % in band 1.
- Every device is within the limits of the kit's Magic device procedures (``sky130A.tcl``,
  the ``_defaults`` procedures: ``cap_mim_m3_1`` at least 2.00 µm a side, ``pfet_01v8_lvt`` at
  least 0.35 µm long), which ``tests/test_generator_limits.py`` checks for every device line of
  ``analog/ring_core.spice``.
- The layout should give xk the plate with the smaller stray capacitance, because that stray
  is what an off unit costs band 0.

Wire loads
----------

Estimated wire loads are capacitors named ``Cw_*``: 3 fF on OUT and OSC, 1.5 fF on S1 and S2,
3 fF on each stage output, 0.3 to 1.5 fF on the switched plates (growing with the bit), 3 fF on NG,
4 fF on ICTRL, 3 fF on each band line and 0.5 to 1.5 fF on the multiplexer's inner nets. The
top level adds its own ICTRL and SEL wires.

Measured figures
----------------

The tt, slow and fast figures are from ``signoff sim signoff/jarim.toml ring --corner CORNER`` on
copies of the tree at 6032ff0, on the schematic with estimated wire loads. The real bias, DAC,
counter, osc-side DTC and output buffer (150 fF) sit around the ring core. The last two columns
are the ``ring_top`` bench (band 0 at code 1023) at ss, 1.71 V, −40 °C and the ``ring_bottom``
bench (band 31 at code 0) at ff, 1.71 V, 125 °C of the same tree.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 14 14

   * - Figure
     - tt
     - slow
     - fast
     - ss, 1.71 V, −40 °C
     - ff, 1.71 V, 125 °C
   * - Lowest frequency, band 31 at code 0 (MHz)
     - 173.4
     - 147.4
     - 219.1
     -
     - 321.5
   * - Highest frequency, band 0 at code 1023 (MHz)
     - 1293.1
     - 1115.5
     - 1513.6
     - 829.9
     -
   * - Least overlap of adjacent bands (%)
     - 46.6
     - 42.9
     - 54.7
     -
     -
   * - Least fine span over the bands, band 0 (%)
     - 22.4
     - 17.8
     - 25.1
     -
     -
   * - Largest band step at code 0, band 1 to 2 (%)
     - 13.6
     - 13.2
     - 12.6
     -
     -
   * - Lowest mean ICTRL, code 1023 (V)
     - 1.030
     - 0.966
     - 1.124
     -
     -
   * - Multiplexer delay, INJ and OSC to rising OUT (ps)
     - 127.7
     - 159.7
     - 104.5
     -
     -
   * - Select window open margin from SEL (ps)
     - 369.9
     - 319.3
     - 417.5
     -
     -
   * - Select window close margin (ps)
     - 444.9
     - 372.2
     - 509.7
     -
     -
   * - Missing OUT edges over the window runs, ``missing_edges``
     - 2
     - 3
     - 2
     - 3
     -
   * - Longest OUT period in the window runs (ring periods)
     - 7.297
     - 7.296
     - 7.305
     - 7.628
     -
   * - Open margin from ARM, aligned run, ``arm_margin_ps`` (ps)
     - 222.1
     - 110.9
     - 308.1
     - 91.6
     -
   * - ARM after SEL, aligned run (ps)
     - 148 to 150
     - 201 to 202
     - 113 to 114
     - 209
     -
   * - Least REF after ARM, reference 2 % early (ps)
     - 36.9
     - −162.3
     - 113.6
     - −5035.6
     -
   * - Band and code of the window runs
     - 3, 0
     - 2, 0
     - 5, 0
     - 1, 1023
     -
   * - Frequency of the window runs in the sweep (MHz)
     - 737.8
     - 747.7
     - 718.9
     - 713.9
     -
   * - CPU time of the window runs (s)
     - 55
     - 51
     - 67
     - 49
     -
   * - Ring core supply near 700 MHz, with the ICTRL current (mW)
     - 1.653
     - 1.503
     - 1.910
     -
     -
   * - Bench CPU time, ``cpu_s`` (s)
     - 284
     - 267
     - 354
     - 10
     - 10

The rows from the missing edges to the window runs' CPU come from ``signoff sim
signoff/jarim.toml ring`` with ``--corner tt``, ``slow`` and ``fast`` and with ``--corner slow
--at temp=-40``, on a copy of the tree at 95addbe with the window runs in the bench (schematic,
run folders ``/work/scratch/ringwin/tt``, ``slow``, ``fast`` and ``slow_cold``). Their ss,
1.71 V, −40 °C column is the ring bench's own. Every other figure of those runs at tt, slow and
fast is the one in the table. At ss, 1.71 V, −40 °C the whole bench gave 86.8 to 829.91 MHz,
36.79 % least overlap and 26.89 % least fine span, and took 282.7 CPU s.

The first latch loses edges at every corner, so ``missing_edges`` misses its limit of 0.

- With the reference 5 % early, each reference edge after an injected one comes 0.35 ring
  periods before the ring's own edge, before SEL rises. ARM then sets only after the reference
  falls, and OUT waits for the next reference edge, an OUT period of 7.3 ring periods in every
  other reference cycle. That run loses two edges in its three cycles at every corner.
- With the reference 2 % early the edge comes 187 to 196 ps before the own edge. At slow and at
  ss, 1.71 V, −40 °C, where ARM rises 201 and 209 ps after SEL, that is before ARM in one window,
  and the run loses one edge (held to the end of the run at slow, 7.63 ring periods at ss,
  1.71 V, −40 °C). At tt the reference still came 36.9 ps after ARM.
- Late references lose nothing. OUT waits up to 1.36 ring periods for the edge 5 % late.

The open margin from ARM in the aligned run meets its 50 ps at every corner, least at ss,
1.71 V, −40 °C with 91.6 ps. ARM rises 113 to 209 ps after SEL, so the margin from SEL overstates
it by that much.

The band steps shrink to 3 to 4 % toward band 31. The tuning curves at tt are in
``doc/ring_tuning_tt.png`` (``python3 benches/ring.py --plot DIR`` on the ``tuning.csv`` of
the tt run above). The bench runs only the two DAC ends, so each band is drawn as a straight
line between them.

.. image:: ring_tuning_tt.png

Every band's fine span is larger than its step to the next at every corner. The least margin
is at slow in band 0, with a span of 17.8 % against a step of 11.9 %.

Against 735 MHz, band 0 has 12.9 % to spare at ss, 1.71 V, −40 °C, and band 31 runs 15.4 % under
380 MHz at ff, 1.71 V, 125 °C. The schematic already carries the estimated wire loads above, so
a drawn ring at 0.89 of this schematic keeps the top, and extraction only lowers the bottom. An
extracted bare ring at 0.45 to 0.8 of its bare schematic would not, which the layout must check
on the extraction (``drawn_band_high``).

The CPU times were taken on a shared machine with eight to twelve ngspice sessions running,
and are far above the 6 minutes a corner that the sign-off run aims at. With the real DAC in
every run the sweep takes about 450 time points a run and 64 runs, and the DAC's 450
transistors take about two thirds of every time step: a 5.7 ns run at band 0, tt, took 22.8 s
with the DAC and 8.1 s with an ideal current source in its place. The DAC's unary cells now
decode in their steering switches (326 transistors in all, see the DAC notes), and the sweep
runs with ``bypass``, which skips the devices that stand still. Together they took the deck of
bands 0 and 1 at tt from 46.2 to 28.2 CPU s (schematic, scratch runs on 2026-12-21, side by side
on one machine).

Ring bench
----------

``benches/ring.py`` runs the ring core with every real neighbour: the bias and the DAC on
ICTRL, the counter on OUT and OSC, the output buffer into 150 fF, and the osc-side DTC on OSC
with a copy of the detector's DATA input inverter on its output. The band bits, the reset and
(in the window runs) the reference come through kit ``buf_2`` cells, as they do from the logic.
Bits that stay put for a whole session (DAC code, DTC code, N, GATE) share one ``buf_2`` for
each level. The bench fails when a block is missing from the netlist or when ``SIGNOFF_VDD``,
``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST`` or ``SIGNOFF_DIR`` is unset.

The sweep runs every band at both DAC ends as two ngspice sessions side by side, one for each
code, each from band 0 up with one transient a band. Each run uses trap integration and at
least 50 steps a cycle, with the counter counting at N = 4 and GATE high. The frequency is
taken over one counter period (4 cycles) after 3 start-up cycles. A run whose last period
differs from the one a counter period before by more than 1 % is repeated once, three times as
long, and measured over its last counter period. Each run takes its length and step from the
last period of the run before it, times the ratio of the last two runs' periods. A run that
ends with too few cycles or too few steps a cycle is repeated with its own period.

The sweep writes ``tuning.csv`` (band, code, MHz), and ``--tuning-only`` stops there. The model
and loop benches do not read it; they fit the lean band law below from runs of their own. ``--top-only`` runs band 0 at full code alone, the fastest setting, which is all that the
``ring_top`` bench needs for ``band_high_cold`` at ss, 1.71 V and −40 °C. ``--bottom-only`` runs
band 31 at code 0 alone, the slowest setting, for the ``ring_bottom`` bench and ``band_low_hot``
at ff, 1.71 V and 125 °C. In the clean-clone run
at d8464f0 it gave 775.66 MHz there in 24 CPU s, against 775.67 MHz from the whole sweep in 892
s in the clean-clone run at eb8e25d (schematic). The sweep prints ``fmin_mhz``, ``fmax_mhz``,
``overlap_pct``, ``fine_span_min_pct``, the ring core supply near 700 MHz (``ring_power_mw``)
and the lowest mean ICTRL of all runs (``ictrl_min_v``). The multiplexer paths come from a small
deck of their own. The window margins come from one injected run at N = 7 at the band and code
nearest 735 MHz, with the reference at that frequency divided by 7. A window counts only when it
passes one OUT rise and the reference is high at that edge. In that run the reference is high
when the first window opens, so that window holds OUT to the next reference edge, and the margins
come from the last window. The bench prints its CPU time, all sessions included, as ``cpu_s``.
``ring.log`` holds every run's frequency, power and ICTRL and every ngspice log.

Five window runs follow on the select-window run's deck, step and reset, in two sessions side by
side. The reference is aligned to the ring, or 2 and 5 % early and late, that is with a period 2
and 5 % shorter and longer than the aligned one. It comes through its ``buf_2``, and the counter,
bias, DAC, osc-side DTC and output buffer sit on the ring as in the sweep.

- The select-window run gives the start. The ring's own edge in its first window is the first
  OSC rise after SEL rises, which the ring makes whatever the reference does, because the OSC
  side is off while SEL is high. The aligned period runs from the reference edge of its
  second-last window to the own edge of its last, and the INJ buffer's delay is INJ's first rise
  less its source's.
- Each run puts its first reference edge on that own edge and runs 3 reference cycles. It ends
  1.7 ring periods after its last reference edge, so that OUT held at that edge still counts.
  The bench stops when the aligned run's first reference edge lies more than 2 % of a ring
  period from the own edge. In the runs under Measured figures it lay −11.9 to +2.7 ps from it.
- ``missing_edges`` counts the OUT periods longer than 1.5 ring periods (the aligned period over
  7), from the last OUT rise before the first reference edge on, summed over the five runs.
  ``longest_out_period`` is the longest of them in ring periods.
- ``arm_margin_ps`` is the open margin timed from ARM, which enables the INJ side. Every select
  window of the aligned run that closes inside the run counts, four in all. Its reference edge
  is the first INJ rise after SEL rises, or the one in whose high phase SEL rises. ARM's rise is
  its last before that edge if ARM is still high there, else its first after it. The figure is
  the least of the reference edge less ARM's rise, which is negative when the reference comes
  first.

``ring.log`` gives each window run's reference edges, windows, least margin from ARM, longest OUT
period and missing edges, and for the aligned run ARM after SEL and REF after ARM in each window.
The window runs take 50 to 67 CPU s. At tt the bench took 250.6 CPU s with them and 188.6 s
without them, on the same tree and machine.

We kept one transient a band rather than one transient that steps through the bands. The
time step must follow the band's period (at least 50 steps a cycle), and a single transient
has one largest step, so the slow bands would run at band 0's step, about three times the
points a band on average. The sweep's CPU time goes into time steps rather than operating
points (the operating point of the stepped deck below took 4.3 s, and a per-band run takes
about 13 s), so a stepped transient would save little even with a step that follows the band.

We tried the stepped sweep at tt on the schematic, with the netlist and header of the tt run
in the table above. One ngspice session at code 0 stepped the band bits through their
``buf_2`` drivers from PWL sources with 80 ps edges, from band 0 to band 31, holding each band
for 16.8 periods of a planned period (1 ns plus 0.125 ns a band), with trap, KLU and
``bypass=1``. Each band was measured over one counter period after 8 periods of its own step.

.. list-table::
   :header-rows: 1

   * - Largest step
     - Time points
     - CPU (s)
     - Result
   * - 19.2 ps (band 0 at 52 steps a cycle)
     - 83011
     - 1127
     - settled to 0.05 % two periods after each step, 0.3 to 0.9 % above the per-band runs
       from band 3 up
   * - 100 ps (step left to the trap error control)
     - 22852
     - 472
     - periods jump by up to 1 % from cycle to cycle, 25 bands under 50 steps a cycle

Both cost more than the per-band sweep, which takes about 430 s a code. Most of the offset
comes from the per-band runs. Band 31 at code 0 run on its own with 250 steps a cycle gives
214.67 MHz and still drifts by 0.05 % over six periods, against 213.84 MHz in the bench and
215.73 MHz in the stepped run. Run on its own three times as long at the bench's 52 steps a
cycle, its period jumps between 4.645 and 4.685 ns from cycle to cycle, so a figure averaged
over one counter period is repeatable to about 0.4 % (both single-band runs had ``bypass=1``).
``bypass=1`` alone in the per-band sweep shows the same spread. Rerun at tt on the same
netlist, all 64 figures stayed within 0.38 % of the run without it (band 29 at code 0 moved by
−0.38 %, and the mean moved by +0.05 %), and the bench took 808 s against 863 s. That run was
``python3 benches/ring.py`` with ``SIGNOFF_HEADER`` and ``SIGNOFF_NETLIST`` set to the header
and netlist of the tt run, while the machine ran eight to twelve ngspice sessions, as for
the table. With the DAC's decode now in its steering switches, ``bypass`` took the deck of
bands 0 and 1 at tt from 38.8 to 28.2 CPU s (schematic, scratch runs on 2026-12-21, side by side
on one machine), because the DAC's static decode no longer dominates every time point, so the
sweep runs with it. In the full-sweep comparison above its effect stayed within the 0.4 %
repeatability of a figure averaged over one counter period, and the two-band runs moved the
periods by 0.01 %; the full sweep was not compared again on the present DAC. A sweep with
tighter figures first needs a settled and step-converged reference to compare against, with
more steps a cycle and more start-up cycles than the bench uses now.

Lean band law
-------------

The ``model`` and ``loop`` benches need the line of every band but not the whole sweep.
``benches/lean_ring.py`` runs bands 0, 1, 6, 9, 19 and 31 at DAC codes 0 and 1023. That is
12 transients in two sessions side by side, one for each code, on the ring bench's deck and
measurement. It writes the measured points to ``lean_runs.csv`` and every band at both codes,
predicted, to ``lean_tuning.csv``, which ``model/fit.py --tuning`` reads like ``tuning.csv``.

A band code switches on that many units in each stage, each seen in full (see Band bank), so
at one DAC code the period grows about in step with the code, a little faster at the high
bands. The law interpolates the period between the lean bands with a monotone piecewise cubic
(Fritsch-Carlson slopes) and refuses lean runs whose period does not rise from one lean band to
the next. It prints the added period of a unit at bands 1 and 31 (``lean_unit_band1_code0_ps``
and the like; 125.2 and 154.9 ps at tt, code 0).

The lean runs below were made with the bench's script on the header and netlist of the whole
sweeps of the ring bench on the tree of 6032ff0 (schematic with estimated wire loads), and are
compared with those sweeps. Both are kept in ``tests/cases`` for each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Worst band, law against the whole sweep (%)
     - 0.65 (band 15)
     - 0.66 (band 8)
     - 0.80 (band 4)
   * - Worst band, law through the sweep's own lean bands (%)
     - 0.67
     - 0.60
     - 0.68
   * - Worst lean band against the same band in the sweep (%)
     - 0.32
     - 0.19
     - 0.22
   * - Lean runs' CPU (s)
     - 42
     - 41
     - 53

The bits differ slightly in weight. A band of one bit (2, 4, 8 or 16) runs 0.3 to 0.7 % slower
than the law, and the band just below it (3, 7 or 15) up to 0.7 % faster. This sets a floor near
0.65 % however many bands are run. Through the sweeps themselves the best sets of seven bands
came within 0.66 %, of six within 0.67 %, of five within 0.74 % and of four only 1.00 %. The
lean bands of the earlier bank, 0, 1, 4, 8, 12, 19 and 31, missed these sweeps by 1.04, 1.19
and 1.02 % at tt, slow and fast.

Lean figures repeat the sweep's to 0.12 % rms and 0.5 % at worst over the sets we tried. We run
the six that held up best when each lean band was moved at random by that scatter. In 95 % of
300 draws they stayed within 0.92 %, against 0.96 % for the sturdiest five. Scratch runs of the
bench's script with other lean bands, each with bounds set by the same rule, gave these worst
bands against the whole sweeps.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Lean bands
     - Through the sweeps (%)
     - tt (%)
     - slow (%)
     - fast (%)
   * - 0, 1, 6, 9, 19, 31
     - 0.68
     - 0.65
     - 0.66
     - 0.80
   * - 0, 1, 6, 9, 22, 29, 31
     - 0.66
     - 0.90
     - 0.67
     - 0.80
   * - 0, 1, 6, 10, 31
     - 0.74
     - 0.64
     - 0.84
     - 0.82
   * - 0, 2, 9, 22, 31
     - 0.82
     - 0.67
     - 0.79
     - 0.68

The tests hold the law within 1.0 % of the whole sweep at every band, code and corner. A lean
band moved by a factor of 2, 0.5, 1.05 or 0.95 is refused as out of order or misses the sweep
by more than 3 %.

Planted fault
-------------

``tests/faults/band_cap_weight.patch`` gives bit 3 of the bank 16 units instead of 8, so
bands 7 and 8 (7 and 16 units) leave a gap at tt. On a clone of the tree at 9e3f55b with the
patch, ``signoff sim signoff/jarim.toml ring --corner tt`` gives ``overlap_pct`` = −90.97 % and
misses ``band_overlap``, against 46.57 % for the design. Only the tt run was made with the
patch. The sign-off run aims the fault at ``band_overlap_typical``, the same bound at tt alone,
because a fault reruns its row at each of the row's corners and the sweep is the costliest
part of the ring bench.

Design failures
---------------

The first four notes come from scratch runs of the ring core alone, with capacitors in
place of the counter and the output buffer and an ideal source for the DAC current.

- The first multiplexer (1 µm input NANDs) took 130 to 165 ps from OSC to OUT at tt, more
  than a third of the half period at band 0. The 1 µm PMOS of the input NANDs set the slow
  falling path. Doubling the input NANDs took about 30 ps off it.
- Binary-sized band switches (up to 16 fingers) left band 0 at 1.2 GHz at tt against 1.65 GHz
  with single-finger switches, because the off switches' drains sit in series with large
  MIM plates. The switches now stop growing at bit 2.
- With switching devices of 4.5 and 2.5 µm the fine span at band 0 was 18.7 % at the slow
  corner, under the 19 % that the band search needs. The starve devices were too strong
  against the switching devices. Switching devices of 6 and 3.5 µm gave 21.7 % in the same
  scratch run and 22.8 % in the ring bench.
- A ``pfet_01v8`` diode of 16 µm / 0.3 µm needed 1.2 V of gate drive at 160 µA, which put
  ICTRL at 0.6 V, under the DAC's 0.9 V. The diode and starve PMOS are now lvt devices.
- The multiplexer first took SEL straight into the INJ NAND. When SEL fell after the injected
  edge, NINJ rose at once while NOSC fell only after the SELB inverter, so for that moment both
  NAND outputs were high and OUT dipped to 0.78 to 0.87 V at fast (0.87 to 0.95 V at tt). The
  first stage stalled in the dip, and the next edge came about 30 ps late at fast and 9 ps late
  at tt whatever the reference did. A gated cycle has no select pulse, so step one balanced the
  free-running ring and left the injected loop that far off, and the loop missed its offset and
  lock rows at fast (26.3 ps, 30.7 ps replaced-cycle error, clean-clone run at eb8e25d,
  schematic). A second inverter after SELB (SELD) for the INJ NAND removed the dip and met those
  rows at tt and fast in ``signoff sim`` runs at b5c1bc1, but at slow the loop bench's injected
  runs never locked. A rerun with the multiplexer nodes saved showed the second hazard. The
  first select window after reset opened at 14.31 ns, while REF was still high from its edge at
  10.17 ns, so the INJ NAND passed REF's level as soon as SELD rose, OUT rose at once, and every
  later window, 7 free-running periods on, opened inside REF's high phase again. The earlier
  multiplexer had the same hazard and escaped it at slow only by the phase it started in. The
  fix is the arm latch described under Multiplexer. In the ring bench's window deck at slow (ss,
  1.71 V, 125 C, band 2, code 0), with REF shifted so that the first window opens 1.7 ns into
  REF's high phase, the earlier multiplexer made OUT rise 0.16 ns after SEL, an edge that no
  reference made, then fall with REF and rise again at the next REF edge, while the latch held
  OUT low until that edge. OUT's lowest level after the window closed went from 0.93 to 1.04 V
  to 1.49 to 1.60 V at 1.71 V supply (hand runs of that deck, schematic).
- The first sweep found OUT stuck low. The counter's keeper held SEL high from the
  operating point, so the multiplexer waited for a reference that the bench did not send.
  The bench now pulses RSTB low for 0.3 ns at the start of every run.
- A plain current source in place of the DAC ran 1.1 % slow at band 0 against the real DAC.
  The DAC's 36 to 46 fF at ICTRL filters the ripple that the starve devices couple into
  it. An equivalent with that capacitance agreed within 0.3 %, and the sweep now runs on the
  real DAC and bias instead.
- The first ring bench runs put a 2 fF guess on OSC for the osc-side DTC. Its input takes
  7.3 fF (charge over a full swing at tt), which moved band 0 at tt from 1129 to 1067 MHz
  and at the slow corner from 1025 to 972 MHz. The bench carried the 7.3 fF until the DTC
  gained its input replica of the multiplexer path, whose input takes 5.3 fF, and now
  instantiates the DTC itself.
- With the planted band-capacitor fault, the slow-corner run of one band still moved by
  1 % between its first two counter periods (1.412 then 1.427 ns), and the bench stopped
  with an error instead of a figure, so the fault check saw no row go from pass to fail.
  The bench now repeats a run that is still moving, once, three times as long, and
  measures the repeat over its last counter period. Measuring every run over its last
  counter period instead (faulted slow corner: 22.7 % overlap, ``signoff sim`` on a
  patched copy) moved the unfaulted slowest band past the 1 % test in the end run on the
  real DAC at tt, so first runs keep their window after 3 start-up cycles.
- The first run of a sweep took its step from a 2 ns guess of the period and had only 29
  steps a cycle, which read band 0 0.9 % low. The guess is now a lower bound (0.6 ns).
- With 160 to 240 µA from the DAC, band 0 ran at 667.6 MHz at ss, 1.71 V and −40 °C, because
  the bias current falls to two thirds there. The DAC range is now 25 % higher (see the note
  *Bias, fine-tune DAC and output buffer*, Design failures), and band 0 reaches 775.2 MHz
  there.
- The first sweep on the real DAC let each run last 7.5 expected periods and took the next
  estimate from rises 3 and 7. From the operating point the first OUT rise comes up to 0.5 ns
  late and the first period runs 20 % long, so band 1 at code 0 ended before the last rise
  that the measurement needs (tt, scratch run). The failed measurement left no estimate, and every later run at
  that code came out too short. Runs now last 0.5 ns plus 8 expected periods, and the next
  estimate is the run's last whole period, which even a short run has.
- Started with one edge in flight (every ring node set), band 0 crept by 2 % over its first
  six periods at tt, against 0.8 % from the operating point. The plates of the off band
  capacitors float, and from that start they took longer to reach their steady offset. The
  sweep starts from the operating point and skips 3 cycles.
- The floating plates of the off band capacitors pumped themselves for microseconds. In a
  1 us run at tt of the loop's deck with the logic held at band 6 and the ring injected (a
  scratch copy of the loop bench's probe, the reference as a pulse source), the plate of stage
  1's off bit 4 swung from −0.47 to +1.34 V in its first 20 ns and from −0.41 to +1.41 V at
  1 us: every cycle its low swing forward-biases the switch's drain junction, which pumps the
  plate up by nanoamps. Its mean rose from 423 to 495 mV over the microsecond, still 3 mV every
  80 ns at the end, and the replaced-cycle error of that held run rose from +21 to +63 ps, 1 ps
  every 8 cycles at the end. On the chip each band change would leave a drift of tens of
  microseconds that the integral path has to follow; in the loop bench it is the start of
  every transistor run. The next bank put the switch between the stage output and the
  capacitor, which stopped the swing but gave the ring a period memory at slow (below). The
  present bank keeps the switch at the far plate and holds an off plate at the stage output's
  level with a keeper (see Band bank).
  A first plate keeper was tried and not kept: a minimum ``pfet_01v8`` (0.42 µm / 0.15 µm) from
  each plate to the stage output, gated by its band bit, meant to tie an off unit's plate to OUT.
  With the keepers band 0 at ss, 1.71 V, −40 °C ran at 695.04 MHz (``signoff sim
  signoff/jarim.toml ring_top --corner slow`` on a scratch copy of commit afc86ef with the keepers
  added, schematic), against 775.59 MHz without them (``ring_top`` at slow in the clean-clone CI
  run at 4035192, schematic), under the 735 MHz of ``band_high_cold``. That run printed only
  the band top; the plates' swing with the keepers was not looked at. The present bank has the
  same keeper, and its starve copies of 9:4 and 7:4 carry band 0 over 735 MHz (see Starved
  stages and bias).
- The first band bank used a 1.2 µm × 1.2 µm ``cap_mim_m3_1`` unit (3.6 fF), below the
  2.00 µm minimum of the kit's Magic device procedure, so the layout script could not have
  drawn the bank as simulated. Drawn at 2 µm the same bank's first band step grew from 11.1 to
  27.5 % at tt and adjacent bands overlapped by 2.8 %. The next bank used 2.8 µm units behind
  their switches, and the present one 2.0 µm × 2.4 µm units seen in full, both against stages
  of over twice the current (see Band bank and Starved stages and bias), and
  ``tests/test_generator_limits.py`` holds every device to the generator's limits.
- A window that opens after the reference has risen holds OUT low until the next reference edge
  (design review, case 30). A multiplexer that enabled its OSC side from the arm latch's ARMB,
  armed only while REF and OSC were both low and the ring's edge had left the first stage, and
  handed OUT back to OSC through a four-inverter time-out when REF came over about 0.35 ns (tt)
  after the ring's own edge was built and measured, and is not kept.

  - On the ring bench's window runs at 12ac957 (schematic, N = 7 near 735 MHz, REF aligned to
    the ring and then 2 and 5 % early and late) it lost no edge at tt, slow, fast and ss,
    1.71 V, −40 °C, with no OUT period over 1.38 ring periods and REF 199.5, 101.9, 256.6 and
    92.8 ps after ARM in lock. The first latch lost edges in the same runs (OUT periods
    up to 7.7 ring periods at ss, 1.71 V, −40 °C with REF 2 and 5 % early).
  - Its faults on the way: a two-inverter time-out held REF only about 2 % late, a four-inverter
    one of 1 µm devices stretched OUT to 1.62 ring periods, gating the arm on S1 through a NOR
    armed after the ring's edge at ss, 1.71 V, −40 °C, and 0.42 µm devices in the failed-set
    pull-up left both sides off for 1.35 ns when REF rose in mid-set.
  - It cannot pull in a start more than about 2 % early or 3.5 % late of a reference period at
    N = 7, where the first latch held OUT until the reference came and so lined the ring up at
    once. Every transistor run of the loop and model benches starts the counter, and so the
    window, about 4 ns from a reference edge, because the logic releases the counter on a falling
    reference edge. With this window none of them injected (``signoff sim`` of the loop at slow
    and fast at 12ac957: the local fits read the zero-error code 240 and 2400 codes off), and the
    lock run's first 24 cycles ran free, sliding from 216 to 73 ps behind REF. Aligning the
    held-logic runs in the benches fixed the local fits at tt and slow but not the lock run, whose
    phase the logic sets. In the behavioural loop of the logic testbench the band step at
    0.7 times the fine gain landed 2.8 % slow and never relocked.

  A window of this kind needs the loop to acquire without injection first (a frequency
  detector on the TC count in acquisition, or a counter release aligned to the reference) and
  the model and benches to follow it, which the logic, model and loop work has to carry. Until
  then the ring core keeps the first latch.

  When the first latch was kept, the window runs were taken out of the ring bench, and the rows
  on lost edges and on the margin from ARM with them, although a row that fails stays in as a
  listed miss. The window runs are back, on the first latch and the present bank, with the rows
  ``missing_edges`` and ``window_arm`` (see Ring bench and Measured figures). The first latch
  loses 2, 3, 2 and 3 edges at tt, slow, fast and ss, 1.71 V, −40 °C, two of them with the
  reference 5 % early in every case and one with it 2 % early at slow and at ss, 1.71 V, −40 °C.
  Its open margin from ARM is 222.1, 110.9, 308.1 and 91.6 ps. ``missing_edges`` stays a listed
  miss in ``signoff/pending`` until the window is mended.
- At the slow corner the bank before the present one gave the ring a period memory that
  injection could not hold. Each unit sat behind its own switch between the stage output and
  the capacitor, whose other plate was VSS. An on switch charges its unit toward a threshold
  below VDD as a source follower, whose current dies away as the unit nears that level, so the charge a unit holds when the edge
  turns depends on how long the half period lasted. The clean-clone run at 379ddd6 (schematic)
  stopped the loop bench at slow in its local fit: at band 9, DAC 413 (700.21 MHz free-running)
  an injected run held REF edges early by 63 ps on average, and the period after each replaced
  edge moved about as far again in the same direction, so the moves alternated and grew until
  whole periods were lost (+1146.9 ps on the period after). The model bench's injected run at
  slow gave a slope of 1.44 ps a ps for the first period after the replaced edge, against 0.38
  at tt and 0.20 at fast. Stage 1's band units swung only from 0.20 to 0.89 V.

  Four changes were tried in hand runs of that injected deck (ss, 1.71 V, 125 °C, N = 7, the
  loop bench's netlist with the bank changed) and with ``ring_top`` (ss, 1.71 V, −40 °C) and
  ``ring_bottom`` (ff, 1.71 V, 125 °C) in ``signoff sim`` on copies of the tree. None is kept.

  - Units of 2.0 µm: band 9, DAC 413 ran at 696.7 MHz with moves alternating −72, −13, −43,
    −28, −34, −31 ps (about 0.6 a cycle), but band 31 rose to 439.2 MHz at ff, 1.71 V, 125 °C,
    over the 380 MHz limit.
  - Two 0.42 µm fingers a unit: band 3, DAC 300 ran at 696.5 MHz with the moves settled at
    −39 ps and a period after of −14 ps, and at DAC 340 (703.0 MHz) +37 and +5 ps, a slope near
    0.25; but the off drains lowered band 0 at ss, 1.71 V, −40 °C to 719.8 MHz, under 735.
  - One 0.63 µm finger a unit: band 0 gave 775.1 MHz at ss, 1.71 V, −40 °C (5.4 % over 735),
    and band 4 at 701.9 MHz settled at +21 ps with +3.4 ps after, but at 693.3 MHz the moves
    still alternated about 0.6 a cycle and at 684.6 MHz they flipped between −217 and +9 ps.
  - A pass gate (a 0.42 µm ``pfet_01v8_lvt`` beside each finger, its gate from an inverter on
    the band bit) slowed band 9, DAC 413 from 700.0 to 650.2 MHz; at band 7, DAC 413
    (720.0 MHz) the period after an early edge of −165 ps ran 420 ps over the free-running
    one, and the extra drains load band 0 further (band 0 not run).

  The memory came from the unit charging through a follower, which a smaller unit or a
  stronger finger only shortens, while the band top pays for every finger's drain. The present
  bank grounds the far plate through the switch instead (see Band bank), so an on unit is seen
  in full and charged afresh each half period. In the same injected deck at slow, the present
  bank at band 4, DAC 640 (701.4 MHz) settled within three cycles at a move of +16 ps with
  +1.1 ps on the period after, and at DAC 700 (710.0 MHz) at +128 ps with +12.7 ps, a slope of
  0.10; at band 3, DAC 140 (698.3 MHz) it settled at −19 ps with −6.2 ps. On the way there,
  hand runs of ``ring_top`` and ``ring_bottom`` (schematic, copies of the tree) gave 2.0 µm units
  with 0.42 µm / 1 µm keepers 693.6 MHz for band 0, the same units without keepers 787.4 MHz and
  with 0.15 µm keepers 747.5 MHz, and starve copies of 9:4 and 7:4 then 831.1 MHz for band 0 but
  370.3 MHz for band 31 at ff, 1.71 V, 125 °C. Units of 2.0 µm × 2.4 µm gave 829.9 and 321.5 MHz,
  the present bank. Two 2.0 µm units in series, for a smaller step, leave the node between them
  without a DC path, and the operating point did not converge.
