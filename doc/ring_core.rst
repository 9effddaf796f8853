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
     VDD -- Mps (ICTRL mirror)        NINJ = NAND(INJ, SEL)     dummy NAND(INJ, SELB)
              |                       NOSC = NAND(OSC, SELB)    dummy NAND(OSC, SEL)
     IN --- Mp / Mn --- OUT           OUT  = NAND(NINJ, NOSC), two stacks in opposite order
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
     - Gate and drain of the starve diode. The DAC sinks 160 to 240 µA from it at tt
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
  failures). ICTRL stays between 1.01 V (slow corner, code 1023) and 1.21 V (fast corner,
  code 0) in the ring bench's operating points, above the DAC's 0.9 V.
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

All figures are from the ``ring`` bench in the clean-clone CI run at commit a831a52, on the
schematic with estimated wire loads, with the real DAC, bias, counter and output buffer
(150 fF) around the ring core and 5.3 fF on OSC for the osc-side DTC.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14

   * - Figure
     - tt
     - slow
     - fast
   * - Lowest frequency, band 31 at code 0 (MHz)
     - 179.3
     - 149.7
     - 232.1
   * - Highest frequency, band 0 at code 1023 (MHz)
     - 1089.3
     - 991.1
     - 1233.2
   * - Least overlap of adjacent bands (%)
     - 58.7
     - 47.2
     - 68.0
   * - Least fine span over the bands (%)
     - 26.5
     - 22.9
     - 28.7
   * - Multiplexer delay INJ to rising OUT (ps)
     - 105.3
     - 135.1
     - 84.1
   * - Multiplexer delay OSC to rising OUT (ps)
     - 105.3
     - 135.0
     - 84.1
   * - Select window open margin, N = 7 (ps)
     - 349.6
     - 331.0
     - 370.4
   * - Select window close margin, N = 7 (ps)
     - 459.9
     - 382.3
     - 526.3
   * - Band and code of the window run
     - 5, 1023
     - 3, 1023
     - 8, 1023
   * - Ring core supply near 700 MHz, with the ICTRL current (mW)
     - 0.71
     - 0.66
     - 1.10
   * - Band and code of the power figure
     - 2, 0
     - 1, 0
     - 9, 1023
   * - Bench CPU time (s), two sessions side by side
     - 607
     - 604
     - 818

The largest band step is 11.5 % (band 0 to 1 at code 0, tt, same run), and the steps shrink to about
2.5 % toward band 31. The tuning curves at tt are in ``doc/ring_tuning_tt.png``
(``python3 benches/ring.py --plot DIR`` on the ``tuning.csv`` of a tt run). The bench runs
only the two DAC ends, so each band is drawn as a straight line between them.

.. image:: ring_tuning_tt.png

The schematic reaches 991 MHz at the slow corner, above the 920 MHz that leaves room for a
drawn ring at 0.8 of the schematic (793 MHz against the 735 MHz row). The bench takes 10 to
14 minutes of CPU a corner on a shared machine, more than the 3 minutes in the bench table
of the architecture note.

Ring bench
----------

``benches/ring.py`` runs every band at both DAC ends, one transient each with trap
integration and at least 50 steps a cycle, and measures the frequency over one counter
period (7 cycles) after 3 start-up cycles. A run whose last period differs from the one a
counter period before by more than 1 % is repeated once, three times as long, and measured
over its last counter period. The two DAC ends run as two ngspice sessions side by side,
each from band 0 up. The band inputs and the counter's
inputs come through kit ``buf_2`` cells, OSC carries 5.3 fF for the osc-side DTC input
(its input replica of the multiplexer path, charge over a full swing at tt), and the
counter runs with GATE high and N = 7.

The real DAC costs four times the rest of the deck in every time step. The bench therefore
takes the DAC's output current and output capacitance (at 1 GHz) from operating points of
the real DAC and bias into the ring core, and sweeps the 64 runs with that equivalent. The
fastest and slowest runs are repeated with the real DAC and bias in the transient. They give
``fmin_mhz`` and ``fmax_mhz``, and the bench fails if either differs from the equivalent by
more than 0.5 %. The window margins come from one run with the real DAC at the band and code
nearest 735 MHz, with the reference at that frequency divided by 7 through a ``buf_2``, so
that the reference edge lines up with the ring's own edge. A window counts only when it
passes one OUT rise and the reference is high at that edge.

Each run takes its length and step from the period of the run before it. A run that ends
with too few cycles or too few steps a cycle, because its band was further away than
expected, is repeated with its own period. The bench writes ``tuning.csv`` (band, code,
MHz) for the model fit and ``ring.log`` with the operating points, the check of the
equivalent, the repeated runs and every ngspice log.

Planted fault
-------------

``tests/faults/band_cap_weight.patch`` gives bit 3 of the bank 16 units instead of 8, so
band 8 lands below band 15. On a copy with the patch the tt run of the ring bench gives
``overlap_pct`` = −31.0 % and fails ``band_overlap``, against 60.1 % for the design.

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
- The first sweep found OUT stuck low. The counter's keeper held SEL high from the
  operating point, so the multiplexer waited for a reference that the bench did not send.
  The bench now pulses RSTB low for 0.3 ns at the start of every run.
- A plain current source in place of the DAC ran 1.1 % slow at band 0 against the real DAC.
  The DAC's 36 to 46 fF at ICTRL filters the ripple that the starve devices couple into
  it. The equivalent now carries that capacitance and agrees within 0.3 %.
- The first ring bench runs put a 2 fF guess on OSC for the osc-side DTC. Its input takes
  7.3 fF (charge over a full swing at tt), which moved band 0 at tt from 1129 to 1067 MHz
  and at the slow corner from 1025 to 972 MHz. The bench carried the 7.3 fF until the DTC
  gained its input replica of the multiplexer path, whose input takes 5.3 fF.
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
