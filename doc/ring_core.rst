Ring core
=========

The ring core is the MDLL's oscillator. An edge-replacement multiplexer drives OUT, three
current-starved inverters follow, and the third one drives OSC, which returns to the
multiplexer's ring input. The counter and the output buffer hang on OUT, and the osc-side
DTC and the counter's close input hang on OSC. Every stage output carries a 5-bit binary
bank of ``cap_mim_m3_1`` capacitors for the band, and the DAC current at ICTRL sets the
starve current for fine tuning.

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
     VSS -- Mns (NG mirror)  +-- MIM (1, 2, 4, 8, 16 units) -- nfet switch -- VSS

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
  opens N periods later at the same place in the reference cycle.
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
has the same PMOS as its starve device, so it copies the DAC current 1:1. A quarter-size copy
feeds an NMOS diode (NG), and each stage's NMOS starve device (3 × 2 µm / 0.3 µm) is three
times that diode, so the NMOS side carries 3/4 of the DAC current.

- The diode and starve PMOS are lvt devices to leave the DAC its headroom (see Design
  failures). The mean ICTRL in the ring bench runs from 0.97 V (slow corner, code 1023) to
  1.18 V (fast corner, code 0), and falls to 0.84 V at ss, 1.71 V and −40 °C. With ICTRL
  0.2 V lower still, the DAC's current moves by less than 0.7 %.
- The starve devices use 0.5 µm (PMOS) and 0.3 µm (NMOS), longer than the minimum, because
  they set the current and so the flicker noise. The switching devices keep the minimum
  length for speed.
- The switching devices (6 µm PMOS, 3.5 µm lvt NMOS) are strong against the starve current.
  This keeps the starve devices in control of the edge and gives the fine span. Weaker
  switching devices made the ring faster but left only 15 to 19 % fine span at band 0.

Band bank
---------

The unit capacitor is a ``cap_mim_m3_1`` of 1.2 µm × 1.2 µm (3.6 fF at tt), and bit k is
2^k units in parallel. Each bit has an ``nfet_01v8`` switch of 0.42 µm fingers to VSS.

- The switches have 1, 1, 1, 2 and 4 fingers for bits 0 to 4 rather than a binary count.
  Binary switches would put three times the drain area on the bank, and an off bit still
  loads the stage through its MIM plate and that drain.
- Bits 2 to 4 therefore share one time constant, 34 ps at tt and 57 ps at the slow corner
  (on-resistance from an operating point of the switch). This is a fifth or less of a
  stage delay in the bands where those bits are on. It makes them a little lighter than
  binary, which shows as uneven steps near band 4 (7.0 % then 8.3 % at code 0, tt), but
  the bank stays monotonic.

Wire loads
----------

Estimated wire loads are capacitors named ``Cw_*``: 3 fF on OUT and OSC, 1 fF on S1 and S2,
2 fF on each stage output, 3 fF on NG and ICTRL, 2 fF on each band line and 0.5 to 1.5 fF on
the multiplexer's inner nets. The top level adds its own ICTRL and SEL wires.

Measured figures
----------------

The tt, slow and fast figures are from the ``ring`` bench in the clean-clone run at d8464f0,
on the schematic with estimated wire loads, with the DAC at 200 to 300 µA at tt. The real
bias, DAC, counter, osc-side DTC and output buffer (150 fF) sit around the ring core. The ss,
1.71 V, −40 °C column comes from an earlier run of the same bench (``signoff sim
signoff/jarim.toml ring --corner slow --at temp=-40``), before the multiplexer's arm latch
and the present DAC cells, because sign-off now runs only the fastest setting there
(``ring_top``, 775.66 MHz at d8464f0).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 14

   * - Figure
     - tt
     - slow
     - fast
     - slow, −40 °C
   * - Lowest frequency, band 31 at code 0 (MHz)
     - 213.7
     - 178.0
     - 279.1
     - 102.9
   * - Highest frequency, band 0 at code 1023 (MHz)
     - 1234.5
     - 1101.6
     - 1412.5
     - 775.2
   * - Least overlap of adjacent bands (%)
     - 58.5
     - 45.7
     - 68.5
     - 51.0
   * - Least fine span over the bands (%)
     - 24.9
     - 20.7
     - 27.4
     - 29.2
   * - Largest band step, band 0 to 1 at code 0 (%)
     - 10.9
     - 12.3
     - 9.0
     - 15.0
   * - Lowest mean ICTRL, code 1023 (V)
     - 1.030
     - 0.966
     - 1.124
     - 0.839
   * - Multiplexer delay INJ to rising OUT (ps)
     - 105.3
     - 135.0
     - 84.1
     - 136.4
   * - Multiplexer delay OSC to rising OUT (ps)
     - 105.3
     - 135.1
     - 84.1
     - 136.4
   * - Select window open margin, N = 7 (ps)
     - 384.0
     - 327.8
     - 412.6
     - 254.8
   * - Select window close margin, N = 7 (ps)
     - 460.7
     - 397.3
     - 506.1
     - 343.5
   * - Band and code of the window run
     - 7, 1023
     - 2, 0
     - 11, 1023
     - 0, 1023
   * - Ring core supply near 700 MHz, with the ICTRL current (mW)
     - 0.852
     - 1.095
     - 1.319
     - 0.698
   * - Band and code of the power figure
     - 4, 0
     - 6, 1023
     - 12, 1023
     - 1, 1023
   * - Bench CPU time, ``cpu_s`` (s)
     - 877
     - 893
     - 1159
     - 1152

The band steps shrink to about 2.8 % toward band 31. The tuning curves at tt are in
``doc/ring_tuning_tt.png`` (``python3 benches/ring.py --plot DIR`` on the ``tuning.csv`` of
the tt run above). The bench runs only the two DAC ends, so each band is drawn as a straight
line between them.

.. image:: ring_tuning_tt.png

At ss, 1.71 V and −40 °C band 0 reaches 775.7 MHz, 5.5 % above the 735 MHz row
(``band_high_cold``). The schematic's slow-corner top of 1101.6 MHz leaves room for a drawn
ring at 0.8 of the schematic, but the cold case does not (620 MHz), so the layout will need
either more current or less capacitance at band 0 there.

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
(in the window run) the reference come through kit ``buf_2`` cells, as they do from the logic.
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
``ring_top`` bench needs for ``band_high_cold`` at ss, 1.71 V and −40 °C. In the clean-clone run
at d8464f0 it gave 775.66 MHz there in 24 CPU s, against 775.67 MHz from the whole sweep in 892
s in the clean-clone run at eb8e25d (schematic). The sweep prints ``fmin_mhz``, ``fmax_mhz``,
``overlap_pct``, ``fine_span_min_pct``, the ring core supply near 700 MHz (``ring_power_mw``)
and the lowest mean ICTRL of all runs (``ictrl_min_v``). The multiplexer paths come from a small
deck of their own. The window margins come from one injected run at N = 7 at the band and code
nearest 735 MHz, with the reference at that frequency divided by 7. A window counts only when it
passes one OUT rise and the reference is high at that edge. The bench prints its CPU time, all
sessions included, as ``cpu_s``. ``ring.log`` holds every run's frequency, power and ICTRL and
every ngspice log.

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
``benches/lean_ring.py`` runs band 0, the single-bit bands 1, 2, 4, 8 and 16, band 28 and
band 31 at DAC codes 0 and 1023. That is 16 transients in two sessions side by side, one for
each code, on the ring bench's deck and measurement. It writes the measured points to
``lean_runs.csv`` and every band at both codes, predicted, to ``lean_tuning.csv``, which
``model/fit.py --tuning`` reads like ``tuning.csv``.

At each code the period P of a band is the period of band 0 plus one increment for each bit
that the band sets. Bit k adds w\ :sub:`k` (1 − s\ :sub:`k` θ / P), where s\ :sub:`k` is the
bit's units over its switch fingers (1, 2, 4, 4 and 4 for bits 0 to 4). A bit's capacitor
charges through its switch, so it adds less than its full weight while the edges are fast.
The single-bit runs give the weights w\ :sub:`k` for a given θ, band 28 (bits 2 to 4, which
share one time constant) sets θ, and band 31 is left as the check (``lean_band31_error_pct``,
the code where it is worse). P is then the larger root of a quadratic. Plain sums of the
single-bit steps came out 4.4 % (code 0) and 6.3 % (code 1023) fast at band 31, which would
hide a bit weight off by a factor of 2, since halving bit 0 moves band 1 by only 5.2 %.

Both runs below were made at tt on the schematic with estimated wire loads, at 1cae924 with
the ring bench's result sharing removed. The whole sweep is ``signoff sim signoff/jarim.toml
ring --corner tt`` (185 CPU s with the multiplexer and window runs). The lean runs are a
``signoff sim`` of a bench that runs ``python3 benches/lean_ring.py`` (46.9 CPU s, 24 s of
wall time, no run repeated). Both are kept in ``tests/cases``.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Figure
     - code 0
     - code 1023
   * - θ (ps)
     - 57.0
     - 60.1
   * - Ratio of each bit's weight to the one below
     - 2.01 to 2.08
     - 2.02 to 2.08
   * - Band 31, law against its lean run (%)
     - −0.33
     - −0.26
   * - Worst band, law against the whole sweep (%)
     - 0.69 (band 14)
     - 0.93 (band 12)

The lean run's own band 31 sits 0.40 % and 0.22 % above the whole sweep's, inside the 0.4 %
to which a figure averaged over one counter period repeats. The tests hold the lean law
within 1.0 % of the whole sweep at every band and code, and a single-bit run with its step
doubled or halved, or two adjacent single-bit runs swapped, gives 5.2 % or more somewhere
or leaves band 28 out of the law's reach.

Planted fault
-------------

``tests/faults/band_cap_weight.patch`` gives bit 3 of the bank 16 units instead of 8, so
bands 7 and 8 (7 and 16 units) leave a gap from 524 to 558 MHz at tt. On a copy with the patch,
``signoff sim signoff/jarim.toml ring --corner tt`` gives ``overlap_pct`` = −22.2 % and
misses ``band_overlap``, against 58.5 % for the design. Only the tt run was made with the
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
- The floating plates of the off band capacitors pump themselves for microseconds (open). In a
  1 us run at tt of the loop's deck with the logic held at band 6 and the ring injected (a
  scratch copy of the loop bench's probe, the reference as a pulse source), the plate of stage
  1's off bit 4 swung from −0.47 to +1.34 V in its first 20 ns and from −0.41 to +1.41 V at
  1 us: every cycle its low swing forward-biases the switch's drain junction, which pumps the
  plate up by nanoamps. Its mean rose from 423 to 495 mV over the microsecond, still 3 mV every
  80 ns at the end, and the replaced-cycle error of that held run rose from +21 to +63 ps, 1 ps
  every 8 cycles at the end. On the chip each band change would leave a drift of tens of
  microseconds that the integral path has to follow; in the loop bench it is the start of
  every transistor run. The plate needs a DC path that holds it inside the rails, for example a
  high-resistance path to its own stage output, sized against the unit's reactance; that comes
  with the bank rebuilt on the kit generator's units (``band_bank_generator``, and
  ``band_bank_plate_bias`` in ``signoff/pending``). Until then the loop bench restarts its lock
  run inside the bias run (*Closed loop on transistors*, Sequence), so the plates are as the
  running loop has left them.
  A first plate keeper was tried and not kept: a minimum ``pfet_01v8`` (0.42 µm / 0.15 µm) from
  each plate to the stage output, gated by its band bit, meant to tie an off unit's plate to OUT.
  With the keepers band 0 at ss, 1.71 V, −40 °C ran at 695.04 MHz (``signoff sim
  signoff/jarim.toml ring_top --corner slow`` on a scratch copy of commit afc86ef with the keepers
  added, schematic), against 775.59 MHz without them (``ring_top`` at slow in the clean-clone CI
  run at 4035192, schematic), under the 735 MHz of ``band_high_cold``. That run printed only
  the band top; the plates' swing with the keepers was not looked at. The keepers' load has to
  come out of the re-planned bank.
