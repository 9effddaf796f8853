Detector, DTC pair and reference buffer
=======================================

The reference edge and the ring's own edge meet in a bang-bang detector. The
buffered reference (REFB) goes to the multiplexer's INJ input and through the
reference-side DTC to the detector's CLK. OSC, the output of the third ring
stage, goes through the osc-side DTC to the detector's DATA. Both DTCs are the
same circuit. The offset tuning word sets one of them above code 0, so their
difference moves the detector's balance point in either direction. The blocks
are ``analog/pd.spice``, ``analog/dtc.spice`` and ``analog/refbuf.spice``.

::

    REF --> refbuf --> REFB --+--> INJ  (ring_core_mux) --> OUT
                              |
                              +--> dtc (CR6..CR0) --> PDCLK --> CLK
                                                                      pd --> Q, QB
    OSC ----------------------+--> dtc (CO6..CO0) --> PDDATA -> DATA
                              |
                              +--> OSC  (ring_core_mux)

    dtc:  IN --> NAND --> NAND --> starved inverter --> X --> restoring inverter --> OUT
                 (replica of the        (switch, mirror       7 switched MOS
                  multiplexer path)      local bias)          loads on X

    pd:   CLK  --> inv --> inv -------------------> clki (tail, precharge)
          DATA --> inv --> inv --> inv --> inv ---> StrongARM input
          self-biased inverter (vth) ------------> StrongARM reference input
          StrongARM outputs om, op --> NAND SR latch --> Q, QB

Detector
--------

The detector is a StrongARM latch followed by a NAND SR latch. Q = 1 means DATA
was already high at the rising CLK edge, so the ring edge came early. The SR
latch holds Q and QB from one rising CLK edge to the next, across the precharge
that follows the falling edge. The logic reads Q on the falling reference edge.

========  =====  =========================================================
Port      Dir    Function
========  =====  =========================================================
CLK       in     Reference-side DTC output, decision on its rising edge
DATA      in     Osc-side DTC output
Q         out    1 when DATA was high at the rising CLK edge (ring early)
QB        out    Complement of Q
========  =====  =========================================================

CLK reaches the latch's tail and precharge devices through two inverters.
DATA reaches the input device through four. The extra pair stands for the
latch's integration time, so the latch balances when DATA and CLK cross their
pin thresholds together. The first inverter is the same on both pins, so both
pins trip at the same level and load their DTCs equally.

The other input of the pair is the trip point of a self-biased inverter,
decoupled by 200 fF against kickback. Because DATA arrives buffered to full
swing, this reference sets the latch's timing rather than the DATA threshold.
We placed it near 1.05 V (regular NMOS, low-threshold PMOS) so the reference
side has enough overdrive for the integration time to track the inverter
delays over corners. The input pair is low-threshold for the same reason.

Sizing notes:

- Input pair 4/0.15 (lvt), tail 8/0.15. Latch devices 1/0.15 keep the output
  nodes light.
- Clock buffer second stage 8/16. It drives the tail and four precharge gates,
  and its size also sets the clock path delay that the DATA chain matches.
- DATA chain 1.5/3, 0.8/1.6, 0.8/1.6, 1/2.
- Reference 0.42/0.5 and 2/0.5, drawing 16 uA at tt.

Offset of the pair is small in time, because the input device sees a full-swing
buffered edge, where 10 mV is a fraction of a picosecond. The mismatch run below
includes it together with the mismatch of the buffers.

The longest latch decision over the cycles of the bench (CLK pin to one latch
output at mid-rail) is given as ``pd_resolve_ps`` in the results below. On the
earlier single-edge bench at tt the decision took 167 ps at 2 ps from balance
and 176 ps at 0.43 ps, a regeneration time constant near 6 ps. With about
4.8 ns left before the logic reads Q, the input window that leaves Q unsettled
is far below any timing noise.

DTC
---

Each DTC is an input replica of the multiplexer path, a starved inverter, a
node X with seven binary switched MOS loads, and a restoring inverter. Four
inversions make OUT follow IN. A rising IN turns on the switch, and X falls at
the rate set by the mirror current and the load. A falling IN resets X through
an unstarved PMOS, which must bring X back to VDD within the low phase of OSC
at ring rate, about 700 ps at 700 MHz.

- The replica is the multiplexer's enabled input NAND and its output NAND, at
  the same sizes, with their other inputs at VDD. The multiplexer decides when
  a ring edge or a reference edge reaches OUT at the NAND's input threshold,
  near mid-rail. The replica makes the DTC start at that same threshold, so an
  input edge of any slope moves the DTC's output and the multiplexer's output
  together, and the offset no longer depends on the ring's edge rate. It also
  gives the starved inverter a sharp edge, so the DTC's delay no longer depends
  on its input slope. The input load is 5.3 fF (charge over a full swing at
  tt, divided by VDD), against 7.3 fF before.

- Mirror 39/1 on the local bias (5 uA per um), 195 uA. The least load step
  is one minimum MOS capacitor, about 0.3 fF, and X swings about 0.8 V to the
  restoring inverter's trip, so 1 ps per LSB needs about 200 uA. The mean
  power is still only the CV^2f of X.
- The switch (4/0.15) sits between X and the mirror, with the mirror's source
  at VSS.
- The reset PMOS is 8/0.15. In a one-off deck (the DTC pair on ``bias``, IN a
  700 MHz square wave with 450 ps edges, X read just before each rising IN)
  it brings X back to 1.709 V of 1.71 V at code 127 at the slow corner and to
  1.89 V at the fast corner. 6 um reached 1.703 V at slow and 1.799 V at tt,
  the earlier 1 um only 1.14 V at tt.
- X carries ``Cw_x`` 15 fF. The 127 load gates sit at about 0.5 um pitch, so
  the metal along them is about 70 um long, 10 fF at 0.15 fF/um, and their
  poly contact heads add about 5 fF. The fixed capacitance on X sets the
  code-0 delay, not the LSB.
- Loads are 127 unit devices (nfet 0.42/0.15, gate on X) in groups of
  1, 2, ..., 64 with C0 the least significant bit. A set bit grounds the
  source and drain of its group, so the channel is inverted over the whole
  swing of X. A clear bit holds them at VDD. Higher code gives more delay.
- Each group has its own inverter, with both devices growing with the group.
- Each DTC makes its own copy of NBIAS for the mirror's gate. An NMOS feed
  4/4 with its gate on NBIAS draws about 7 uA from a PMOS diode 8/4. A PMOS
  8/4 copies that current into an NMOS diode 4/4 on node nbf, which carries
  the mirror's gate and a 0.9 pF MOS capacitor. NBIAS, which the other DTC
  and the DAC share, sees only the feed's gate.
- The feed and the local diode have the same size, so nbf follows NBIAS. In
  a one-off operating-point deck (one DTC on ``bias``, IN low) nbf sits 1.6
  to 2.3 mV below NBIAS over the three corners, because the feed's drain is
  at 0.45 V and the diode's at 0.78 V, and the feed draws 6.8 to 7.2 uA. All four devices are 4 um long so that the
  copies in the two DTCs match, and the PMOS pair copies one to one.
- The mirror's gate gets a charge kick on every edge. The kick returns
  through the 0.9 pF within the same edge, and the part that the mirror's
  channel rectifies now settles on the local diode instead of NBIAS (design
  failures). The feed, the PMOS pair and the diode of each DTC add their
  mismatch to the difference between the two DTCs.

The bench's code steps give the DTC's transfer at ring rate on the osc side
and at 100 MHz on the reference side (``dtc_curve.csv``, results below).

Reference buffer
----------------

``refbuf`` is two inverters, 0.42/0.84 and 1/2. It drives INJ and the
reference-side DTC. The architecture sizes it to match the OSC edge, so that
slope-dependent delays cancel, but the ring's own OSC edge is 420 to 470 ps at
700 MHz (10 to 90 % of its swing) and changes with band, code and corner, which
no fixed buffer can follow. The DTCs' input replica removes the need: at tt the
REFB edge is 148 ps against 443 ps on OSC (results below).

Offset measurement
------------------

``benches/pdmux.py`` (command bench ``pdmux``) builds the path around the
three blocks and the real ring core, fed by the real ``bias`` and ``dac``:

- REF is a piecewise-linear source with 80 ps edges behind a kit ``buf_2``,
  then ``refbuf``. REFB carries ``Cw_refb`` 4 fF as at the top level. The
  reference runs at 100 MHz with a 5 ns high phase.
- OSC comes from ``ring_core`` itself, whose starve current comes from ``dac``
  and ``bias``. The band and DAC code bits, SEL and every DTC code bit come
  through a ``buf_2``. OSC also drives the osc-side DTC and an nfet 1/0.15
  standing for the counter's OSC input. OUT drives the first ring stage inside
  ``ring_core``, an inverter 1.42/2.34 for the counter's clock inputs and an
  inverter 1/2 for the output buffer.
- Both DTCs take NBIAS from ``bias``, which the DAC shares. Q carries an
  inverter input and 2 fF.

The multiplexer's window holds the ring still only while INJ is high. With INJ
low, an armed window passes INJ's low level and the time-out releases the ring
as soon as OSC rises, so the operating point would sit at mid-rail. REF is
therefore high at the operating point, with SEL high, which holds OUT high and
OSC low. REF falls at 1 ns and starts the ring through INJ, and SEL falls
450 ps later, after OUT has fallen and at least 0.4 ns before OSC first rises.
The ring then runs free. The bench fails if OUT is not high at the operating
point or falls before REFB does.

One reference cycle later the bench moves the band by its measured frequency,
and one cycle after that it sets the DAC code, so that the ring runs near
700 MHz (N = 7). The first band at each corner is the one nearest 700 MHz at
code 512, and the move assumes the step to the next band there.

======  ==========  ====================================  ====
Corner  First band  Bands around it at code 512 (MHz)     Step
======  ==========  ====================================  ====
tt      6           782.2, 719.5, 663.5 (bands 5 to 7)    8.5 %
slow    9           732.0, 693.7, 657.8 (bands 8 to 10)   5.5 %
fast    7           749.2, 685.5, 631.8 (bands 6 to 8)    9 %
======  ==========  ====================================  ====

These frequencies come from this bench's deck with the ring running free from
the start above, between 8 and 18 ns (schematic, run bands). A first band
given from outside the three corners takes a step of 8.5 %. The bench
measures the frequency over the next two reference cycles, which hold the
first injected edge, fails if it is outside 650 to 750 MHz, and prints the
band, the code and the frequency.

The compared cycles start with the third reference edge. The transient is one
ngspice session, paused 2.5 ns before each reference edge. At each pause the
bench predicts the ring's next rising OSC edge from its last periods, places
the reference edge against it, and drives a SEL window from 0.32 ring periods
before that edge to 0.2 periods after it, so every compared edge is injected
as in lock. The DTC codes change 7 ns before each reference edge, so the
osc-side DTC runs five ring cycles on its new code before the compared edge.

The window arms only with INJ and OSC both low and S1 high, and S1 rises
about 0.27 periods ahead of OSC. SEL therefore rises at the pin 50 to 61 ps
after S1 over the corners and samples run. ARM follows 106 ps (fast) to
200 ps (slow) after SEL and sets 114 to 222 ps ahead of the REFB edge. The
multiplexer's time-out hands OUT back to OSC 0.20 to 0.39 ns after OSC rises,
once OUT has risen from INJ, and SEL falls 0.41 to 0.47 ns after OSC rises, at
least 170 ps before OSC falls. In lock the counter closes SEL shortly after
OUT rises, near the time-out. OUT is high on both sides by then, so the order
does not move OUT's edge.

In every compared cycle the bench checks that ARM rose once between SEL's rise
and the REFB edge and stayed high until that edge, so that the reference edge
took OUT. A cycle that does not arm, arms twice or times out before REFB stops
the bench. It prints the least time from S1's rise to SEL's rise
(``sel_after_s1_ps``) and from ARM's rise to REFB's rise (``arm_ahead_ps``)
over the compared cycles.

The balance is kept as the skew between the detector's data and clock, timed
at the outputs of its two first inverters (``datab`` minus ``clkb``, falling).
Those nodes see the DTC's edge as the latch does but lie ahead of the latch's
kickback, which moved the latch's own input by up to 13 ps with the reference
edge's position. Each code-0 cycle's decision bounds the balance (Q = 1 puts
it above that cycle's skew), and the next edge is aimed at the middle of the
bounds. The first bounds are 24 ps either side of the skew at which the
detector's pins cross together.

The first cycle's reference edge is placed where the pins would cross
together, from the delays of the reference buffer and the reference-side DTC
on the free reference edge 10 ns before and of the osc-side DTC on a ring edge
before that. This put REFB 6 to 25 ps from OSC in the first cycle at the three
corners, as in lock. The first cycle only sets the bounds. Its decision does
not narrow them, because the balance still creeps by about 1 ps over the first
cycles (open points), and at tt a first decision inside the bounds
contradicted the later ones.

The run fails if two decisions contradict each other or if the balance stays
at a bound. The code steps take the balance skew to be the same at every code.
Code cycles are aimed at the same balance but do not move the bounds, and
``code_balance_ps`` shows how far their decisions disagree with it.

=============  ======  ===========================================
Cycle          Codes   Use
=============  ======  ===========================================
first          0, 0    first bounds
code           c, c    code step c = 1, 2, 4, 8, 16, 32, 64, 127
zero           0, 0    reference for the code steps around it
inject         0, 0    last cycle, offset and path delays
=============  ======  ===========================================

The cycles run first, zero, 1, 2, zero, 4, 8, zero, 16, 32, zero, 64, 127,
inject.
A code cycle sets both DTCs to the same code, and its step on each side is its
delay (REFB to ``clkb``, OSC to ``datab``) minus the code-0 delay, which is
interpolated between the code-0 cycles on either side to remove the slow
drift described under open points.

The offset is the period error of the replaced cycle at which the detector
balances on this bench, with its own REFB, OSC and OUT paths. It is not the
balance of the closed loop: the loop bench's injected runs on the whole analog
top level put that at 11.12, 6.82 and 13.14 ps at tt, slow and fast
(``transistor_balance_error_ps`` of ``signoff sim signoff/jarim.toml loop`` at
each corner on clones of aefcaf8, schematic), against this bench's figures
in the README's results. In the inject cycle, the bench takes the reference edge's
lead on OSC at which the skew would equal the balance, adds REFB to OUT (window
armed) and subtracts OSC to OUT on the ring edge before (window closed). A positive
value means the replaced edge comes late. A reference-side code delays the
detector's clock, moves the balance and the replaced edge earlier by about one
LSB a code, so a positive offset is removed by a positive OTW.

The bench also writes ``dtc_curve.csv`` (``otw,offset_signed_ps``) in its run
folder, the offset at OTW = 0, ±1, ±2, ±4, ..., ±64 and ±127. A positive OTW
sets the reference-side code and subtracts its step, a negative OTW sets the
osc-side code and adds its step. The single-bit codes make a DTC with its load
bits wired in reverse order stand out.

A mismatch sample runs a short plan, because the sample rows judge only
``offset_ps`` and ``trim_ps``. When signoff sets ``SIGNOFF_SEED`` (the sample
number, 1 or more), the cycles run first, zero, zero, zero, 127, inject, and
the run ends after 8 reference cycles instead of 16. The ring setup, the cycle
timing, the balance search and the code-127 step on both sides are those of
the full plan, and the inject cycle still follows code 127. The first cycle's
decision never narrows the bounds, so the short plan has four useful code-0
decisions against five. A sample writes no ``dtc_curve.csv`` and prints the
other figures from its own cycles. A corner run has no seed and always runs
the full plan, and a seed that is not a whole number of 1 or more stops the
bench.

=================  ======================================================
Figure             Meaning
=================  ======================================================
offset_ps          Magnitude of the untrimmed offset, both codes at 0
offset_signed_ps   The same with its sign
trim_ref_ps        Step of the reference-side DTC from code 0 to 127
trim_osc_ps        Step of the osc-side DTC from code 0 to 127, at ring rate
trim_ps            The smaller of the two
dtc_lsb_ps         Mean of the two trims over 127 codes
t_mux_inj_ps       REFB to OUT, window armed, at mid-rail
t_mux_osc_ps       OSC to OUT, window closed, at mid-rail
t_dtc_ref_ps       REFB to PDCLK in the inject cycle
t_dtc_osc_ps       OSC to PDDATA in the inject cycle
pd_skew_ps         PDDATA minus PDCLK crossing at balance
rise_refb_ps       REFB rise, 10 to 90 % of its swing
rise_osc_ps        OSC rise, 10 to 90 % of its swing
pd_resolve_ps      Longest latch decision over the cycles
code_balance_ps    Least move of the balance that a code cycle's decision
                   shows against the code-0 bounds, 0 when all agree
sel_after_s1_ps    Least time from S1's rise to SEL's rise, at mid-rail
arm_ahead_ps       Least time from ARM's rise to REFB's rise, at mid-rail
f_osc_mhz          Ring frequency once band and code are set
ring_band          Band of the run
ring_dac_code      DAC code of the run
cpu_s              CPU time of the bench's ngspice session
=================  ======================================================

The transient step is 10 ps with trap integration and the KLU solver. A
maximum step of 25 ps moved the osc-side DTC's delay by 2 to 3 ps, and
breakpoints spaced 10 ps apart around the compared edges cost more than a
uniform 10 ps step, because ngspice shortens the step after each breakpoint.

Results
-------

The DTCs now have their local bias, on the ring core with the bottom-plate
band bank of 6032ff0 and the first arm latch. We ran the bench on the
schematic with estimated wire loads on the tree at 95addbe with the local
bias, with ``signoff sim signoff/jarim.toml pdmux --corner C -j 3`` at each
corner, each with its 10 mismatch samples on the short plan (runs tt,
slow_samples and fast_samples). Slow and fast ran once more with
``--samples 0 -j 1`` (runs slow and fast) and gave the same figures apart from
the CPU time. At most three runs went at once, on a shared machine. Every
compared cycle armed before its reference edge.

========================  ===========  =============  =============  ========  ==============  ==============  =============  ==========  ==========
Run                       Offset (ps)  Trim ref (ps)  Trim osc (ps)  LSB (ps)  t_mux INJ (ps)  t_mux OSC (ps)  OSC rise (ps)  Band, code  Ring (MHz)
========================  ===========  =============  =============  ========  ==============  ==============  =============  ==========  ==========
tt                        +7.40        156.35         167.10         1.27      132.9           142.2           382            5, 526      699.6
slow (ss, 1.71 V, 125 C)  +0.06        130.96         138.45         1.06      168.1           187.4           380            4, 624      695.1
fast (ff, 1.89 V, -40 C)  +13.35       163.98         178.74         1.35      106.6           102.5           399            7, 402      699.7
========================  ===========  =============  =============  ========  ==============  ==============  =============  ==========  ==========

========================  ============  ===============  =================  ==============  =================  ==============  ==============  ==============  =======
Run                       pd_skew (ps)  pd_resolve (ps)  code_balance (ps)  REFB rise (ps)  SEL after S1 (ps)  ARM ahead (ps)  t_dtc REF (ps)  t_dtc OSC (ps)  CPU (s)
========================  ============  ===============  =================  ==============  =================  ==============  ==============  ==============  =======
tt                        +4.83         198              0.55               140             85.0               177.2           327.2           348.7           90
slow (ss, 1.71 V, 125 C)  +7.38         242              0.00               172             101.6              104.5           351.5           378.2           86
fast (ff, 1.89 V, -40 C)  +2.75         138              0.00               120             80.5               213.0           303.2           315.2           95
========================  ============  ===============  =================  ==============  =================  ==============  ==============  ==============  =======

The CPU column is that of runs slow and fast, which ran side by side. In runs
slow_samples and fast_samples the same corners took 100 and 106 CPU s. At tt
one code cycle (code 64) decided 0.55 ps outside the final code-0 bounds.

Over the 10 mismatch samples of each corner:

======  ==================  ==================  ============  ============  =================  ==============  ===========  =======
Corner  Offset (ps)         Weaker trim (ps)    LSB (ps)      pd_skew (ps)  SEL after S1 (ps)  ARM ahead (ps)  Bounds (ps)  CPU (s)
======  ==================  ==================  ============  ============  =================  ==============  ===========  =======
tt      +0.01 to +11.78     146.90 to 185.65    1.18 to 1.49  3.6 to 8.8    66.3 to 99.0       160.3 to 182.5  1.4 to 5.1   47 to 52
slow    -3.54 to +8.40      123.23 to 153.55    0.99 to 1.22  1.5 to 8.1    81.4 to 116.0      87.2 to 116.0   1.8 to 5.2   46 to 54
fast    -2.29 to +21.60     153.19 to 198.22    1.23 to 1.61  4.0 to 15.2   61.3 to 94.8       200.6 to 220.3  4.5 to 7.1   49 to 56
======  ==================  ==================  ============  ============  =================  ==============  ===========  =======

The bounds column gives the width of the balance bounds that the sample's
code-0 decisions left. At the corners the five decisions left 0.8, 2.5 and
3.7 ps at tt, slow and fast.

The bench's four rows (stretch rows) hold at every corner and sample.

=========================  ================  ==========  ===============
Row                        Limit             Worst       Where
=========================  ================  ==========  ===============
trim_range                 at least 58.5 ps  130.96 ps   slow
trim_range_mismatch        at least 58.5 ps  123.23 ps   slow, sample 10
offset_untrimmed           at most 45 ps     13.35 ps    fast
offset_untrimmed_mismatch  at most 45 ps     21.60 ps    fast, sample 6
=========================  ================  ==========  ===============

The weakest trim over corners and samples (123.23 ps, slow, sample 10) is
5.7 times the largest untrimmed offset (21.60 ps, fast, sample 6), against
the specification's 1.3. On the DTC with the NBIAS filter (below) the same
figures were 116.38 and 22.33 ps, a factor of 5.2.

Against that DTC the trims rose by 3.3 to 4.5 %, with nbf about 2 mV below
NBIAS. Both DTC delays grew by 2.2 to 5.0 ps, the untrimmed offset moved by
+2.27, +0.19 and +0.44 ps at tt, slow and fast, and the multiplexer paths
moved by 0.12 ps or less. Over the samples the standard deviation of the
weaker trim grew from 9.5, 7.3 and 10.8 ps to 11.5, 8.8 and 13.4 ps at tt,
slow and fast, as each DTC's local copy adds its mismatch to that DTC's
current. That of the signed offset went from 4.7, 6.8 and 4.3 ps to 4.5, 4.3
and 7.7 ps, which ten samples do not tell apart from the earlier spread.

The offset against OTW (dtc_curve.csv of runs tt, slow and fast) moves by one
step a code on either side, and every single bit sits in its binary place,
at 1.79 to 2.07 times the bit below. At tt the single bits add up to
154.7 ps against 156.3 ps at code 127 on the reference side and to 164.8
against 167.1 ps on the osc side.

====  =======  =========  =========
OTW   tt (ps)  slow (ps)  fast (ps)
====  =======  =========  =========
-127  +174.50  +138.51    +192.08
-64   +90.48   +66.97     +102.27
-32   +48.78   +32.40     +58.00
-16   +27.85   +15.76     +35.42
-8    +17.68   +7.71      +24.46
-4    +12.71   +4.04      +18.96
-2    +10.25   +2.17      +16.39
-1    +8.86    +1.20      +15.04
0     +7.40    +0.06      +13.35
+1    +6.11    -0.93      +11.99
+2    +4.88    -1.91      +10.68
+4    +2.54    -3.78      +8.13
+8    -2.06    -7.27      +3.04
+16   -11.86   -14.98     -7.34
+32   -31.53   -30.76     -28.10
+64   -70.99   -63.82     -69.39
+127  -148.95  -130.90    -150.63
====  =======  =========  =========

DTC with the NBIAS filter
~~~~~~~~~~~~~~~~~~~~~~~~~

Before the local bias, each DTC took NBIAS to its mirror through an 18 kOhm
resistor onto the 0.9 pF MOS capacitor. On that DTC and the same ring core
we ran the bench on the schematic with estimated wire loads, with
``signoff sim signoff/jarim.toml pdmux --corner C`` on copies of the tree at
6032ff0, each with its 10 mismatch samples on the short plan, on a shared
machine. Every compared cycle armed before its reference edge.

========================  ===========  =============  =============  ========  ==============  ==============  =============  ==========  ==========
Run                       Offset (ps)  Trim ref (ps)  Trim osc (ps)  LSB (ps)  t_mux INJ (ps)  t_mux OSC (ps)  OSC rise (ps)  Band, code  Ring (MHz)
========================  ===========  =============  =============  ========  ==============  ==============  =============  ==========  ==========
tt                        +5.14        151.07         161.81         1.23      132.8           142.2           380            5, 525      699.9
slow (ss, 1.71 V, 125 C)  -0.12        126.49         134.09         1.03      168.2           187.4           380            4, 624      695.3
fast (ff, 1.89 V, -40 C)  +12.91       158.39         171.00         1.30      106.6           102.6           397            7, 401      700.2
========================  ===========  =============  =============  ========  ==============  ==============  =============  ==========  ==========

========================  ============  ===============  =================  ==============  =================  ==============  =======
Run                       pd_skew (ps)  pd_resolve (ps)  code_balance (ps)  REFB rise (ps)  SEL after S1 (ps)  ARM ahead (ps)  CPU (s)
========================  ============  ===============  =================  ==============  =================  ==============  =======
tt                        +6.56         197              0.00               140             85.1               175.7           208
slow (ss, 1.71 V, 125 C)  +7.39         246              0.00               171             101.7              103.6           207
fast (ff, 1.89 V, -40 C)  +2.87         134              0.00               121             80.7               211.5           224
========================  ============  ===============  =================  ==============  =================  ==============  =======

Over the 10 mismatch samples the untrimmed offset ran from 2.10 to 11.86 ps at
tt, 0.68 to 10.77 ps at slow and 7.57 to 22.33 ps at fast, and the weaker
trim from 138.66 to 172.37, 116.38 to 142.90 and 144.52 to 182.02 ps. The
weakest trim over corners and samples (116.38 ps, slow) is 5.2 times the
largest untrimmed offset (22.33 ps, fast), against the specification's 1.3.

With the earlier bank the OSC rise at slow was taken over its own swing,
because OSC swung only from 0.22 to 1.63 V at 700 MHz. On this bank stage 1
swung from -0.03 to 1.75 V at slow near 700 MHz (Ring core note, Band bank).

The offset against OTW (dtc_curve.csv of runs tt, slow and fast) moves by one
step a code on either side.

====  =======  =========  =========
OTW   tt (ps)  slow (ps)  fast (ps)
====  =======  =========  =========
-127  +166.95  +133.97    +183.91
-64   +85.70   +64.79     +98.40
-32   +45.06   +31.20     +55.72
-16   +24.77   +14.95     +34.11
-8    +14.79   +7.31      +23.57
-4    +10.17   +3.71      +18.36
-2    +7.90    +1.90      +15.74
-1    +6.64    +0.86      +14.46
0     +5.14    -0.12      +12.91
1     +3.96    -1.09      +11.62
2     +2.78    -1.99      +10.35
4     +0.45    -3.75      +7.84
8     -4.04    -7.18      +2.93
16    -13.46   -14.63     -7.15
32    -32.47   -29.93     -27.11
64    -70.72   -61.86     -67.28
127   -145.93  -126.61    -145.48
====  =======  =========  =========

Ring core with 2.8 um units
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring core then had the 2.8 um band units and the window that arms on S1,
with its time-out. On it we ran the bench on the schematic with estimated wire
loads: runs tt, slow and fast with ``signoff sim signoff/jarim.toml pdmux
--corner C --samples 0``, and run tt_samples with ``signoff sim
signoff/jarim.toml pdmux --corner tt --samples 2 -j 2``, on a shared machine.
Every compared cycle armed before its reference edge.

========================  ===========  =============  =============  ========  ==============  ==============  =============  ==========  ==========
Run                       Offset (ps)  Trim ref (ps)  Trim osc (ps)  LSB (ps)  t_mux INJ (ps)  t_mux OSC (ps)  OSC rise (ps)  Band, code  Ring (MHz)
========================  ===========  =============  =============  ========  ==============  ==============  =============  ==========  ==========
tt                        +5.74        151.02         161.76         1.23      133.6           139.7           443            6, 413      699.6
slow (ss, 1.71 V, 125 C)  +2.25        126.51         134.07         1.03      168.9           193.3           472            9, 546      698.2
fast (ff, 1.89 V, -40 C)  +11.19       158.40         171.11         1.30      107.1           96.9            421            7, 590      702.0
========================  ===========  =============  =============  ========  ==============  ==============  =============  ==========  ==========

========================  ============  ===============  =================  ==============  =================  ==============  =======
Run                       pd_skew (ps)  pd_resolve (ps)  code_balance (ps)  REFB rise (ps)  SEL after S1 (ps)  ARM ahead (ps)  CPU (s)
========================  ============  ===============  =================  ==============  =================  ==============  =======
tt                        +5.72         193              0.00               148             51.1               186.0           103
slow (ss, 1.71 V, 125 C)  +4.73         270              1.17               180             58.7               113.8           100
fast (ff, 1.89 V, -40 C)  +4.43         136              0.00               128             50.3               222.4           104
========================  ============  ===============  =================  ==============  =================  ==============  =======

The nominal run of tt_samples gave the same figures as run tt. Its two
mismatch samples ran the short plan.

====  ===========  =============  =============  ========  =================  ==============  ==========  =======
Seed  Offset (ps)  Trim ref (ps)  Trim osc (ps)  LSB (ps)  SEL after S1 (ps)  ARM ahead (ps)  Band, code  CPU (s)
====  ===========  =============  =============  ========  =================  ==============  ==========  =======
1     +1.21        153.54         164.39         1.25      60.8               187.3           6, 468      54
2     +1.00        165.29         173.86         1.34      50.4               179.7           5, 500      62
====  ===========  =============  =============  ========  =================  ==============  ==========  =======

The weakest trim (126.51 ps, slow) is 11.3 times the largest untrimmed offset
(11.19 ps, fast), against the specification's 1.3. Two samples say little
about the mismatch spread, and the 10-sample run has not been repeated on this
ring core.

Against the earlier ring core (tables below) the trims moved by 0.2 ps or
less and the offsets by 0.3 to 2.2 ps. Both multiplexer paths are slower,
INJ to OUT by 19 to 24 ps and OSC to OUT by 14 to 26 ps. The rise figures are
now taken over each edge's own swing, because OSC at slow swings only from
0.22 to 1.63 V at 700 MHz and never crosses 10 % of VDD. On run tt the rail
levels would give 137 ps on REFB and 471 ps on OSC, against 148 and 443 ps.

The offset against OTW (dtc_curve.csv of runs tt, slow and fast) moves by one
step a code on either side, and every single bit sits in its binary place. At
tt the single bits add up to 149.5 ps against 151.0 ps at code 127 on the
reference side and to 159.0 against 161.8 ps on the osc side.

====  =======  =========  =========
OTW   tt (ps)  slow (ps)  fast (ps)
====  =======  =========  =========
-127  +167.50  +136.32    +182.30
-64   +86.48   +67.05     +96.66
-32   +45.71   +33.50     +54.08
-16   +25.43   +17.38     +32.54
-8    +15.46   +9.63      +21.88
-4    +10.77   +6.14      +16.52
-2    +8.28    +4.32      +14.09
-1    +7.06    +3.30      +12.91
0     +5.74    +2.25      +11.19
+1    +4.55    +1.29      +9.99
+2    +3.37    +0.38      +8.60
+4    +1.04    -1.44      +5.99
+8    -3.45    -4.77      +1.22
+16   -12.91   -12.29     -8.79
+32   -31.85   -27.57     -28.83
+64   -70.10   -59.55     -68.96
+127  -145.28  -124.26    -147.21
====  =======  =========  =========

Earlier ring core
~~~~~~~~~~~~~~~~~

The figures below come from the ring core with 1.2 um band units and the
earlier arm latch, and from a bench that started the ring with a rising
reference edge and SEL high at the operating point.

In the clean-clone CI run at d8464f0, with the arm latch in the ring core's
multiplexer, the corners gave untrimmed offsets of 5.44, 2.77 and 12.23 ps and
trims on the weaker side of 151.0, 126.5 and 158.3 ps at tt, slow and fast.
The 10 mismatch samples at tt ran the short plan below and gave offsets of
1.42 to 19.11 ps and trims of 141.1 to 173.0 ps in 194 to 212 CPU s each, so
the weakest trim (126.5 ps, slow) is 6.6 times the largest offset (19.11 ps,
sample 6). In the clean-clone run at eb8e25d, before the latch, the corners
gave 6.90, 1.10 and 12.34 ps and the samples 0.66 to 15.15 ps. The tables
below come from the earlier DAC cells.

Schematic with estimated wire loads, on the DTC with the 8 um reset and the
bench described above. The slow and fast corners come from ``signoff sim
signoff/jarim.toml pdmux --corner slow,fast --samples 0 -j 2``, tt and its 10
mismatch samples from ``signoff sim signoff/jarim.toml pdmux --corner tt -j 2``,
both on a machine running ten to twelve other processes on its eight cores.

========================  ===========  =============  =============  ========  ==============  ==============  =============  ==========  ==========
Run                       Offset (ps)  Trim ref (ps)  Trim osc (ps)  LSB (ps)  t_mux INJ (ps)  t_mux OSC (ps)  OSC rise (ps)  Band, code  Ring (MHz)
========================  ===========  =============  =============  ========  ==============  ==============  =============  ==========  ==========
tt                        +5.35        151.0          162.2          1.23      112.2           122.6           415            6, 511      698.8
slow (ss, 1.71 V, 125 C)  +4.48        126.5          134.4          1.03      144.7           167.3           444            5, 546      699.5
fast (ff, 1.89 V, -40 C)  +10.89       158.2          172.0          1.30      88.2            82.7            432            9, 428      696.2
========================  ===========  =============  =============  ========  ==============  ==============  =============  ==========  ==========

========================  ============  ===============  =================  ==============  =======
Run                       pd_skew (ps)  pd_resolve (ps)  code_balance (ps)  REFB rise (ps)  CPU (s)
========================  ============  ===============  =================  ==============  =======
tt                        +6.80         185              0.00               128             363
slow (ss, 1.71 V, 125 C)  +2.97         283              0.00               155             354
fast (ff, 1.89 V, -40 C)  +4.38         138              0.14               110             362
========================  ============  ===============  =================  ==============  =======

Mismatch at tt, 10 samples (same tt run): signed offset -7.04 to +15.04 ps,
trim on the weaker side 140.9 to 175.2 ps, LSB 1.14 to 1.43 ps,
code_balance_ps 0.00 to 0.93 ps, CPU 332 to 441 s. The weakest trim over
corners and samples (126.5 ps, slow) is 8.4 times the largest untrimmed offset
(15.0 ps, mismatch sample 5), against the specification's 1.3.

Those samples ran the full plan. The short plan was checked against it on the
first two samples at tt, on the DAC now in ``analog/dac.spice`` (schematic,
``signoff sim signoff/jarim.toml pdmux --corner tt --samples 2 -j 3``, run
pl_base with the full plan and run pl_short with the short one). The nominal
tt run of both gave the same figures, and so did fast, run once with each
version of the bench (runs pl_fast_old and pl_fast).

====  =====  ===========  =============  =============  ============  =======
Seed  Plan   Offset (ps)  Trim ref (ps)  Trim osc (ps)  Bounds (ps)   CPU (s)
====  =====  ===========  =============  =============  ============  =======
1     full   +1.08        154.92         166.10         2.9           321
1     short  +2.94        153.86         163.38         1.7           242
2     full   +8.24        163.61         177.07         4.2           319
2     short  +5.60        162.66         173.67         6.2           234
====  =====  ===========  =============  =============  ============  =======

The trim on the weaker side moved by about 1 ps and the offset by 1.9 and
2.6 ps. The short plan reads its inject cycle 80 ns earlier, where the osc-side
code-0 delay less the reference side's is 1.1 and 1.6 ps smaller than in the
full plan because of the creep (open points). The same creep puts the osc-side
trim about 3 ps lower. The rest of the offset change comes from the balance
bounds. At seed 2 the inject cycle landed outside the bounds after code 127
and did not narrow them. Against the 45 ps limit and the goal's factor of 1.3
these differences are small. The CPU column comes from runs at different
machine loads. Run side by side on sample 1 (bench started alone on that
sample's header, runs pair_old_s1 and pair_new_s1), the full plan took 398 s
and the short plan 213 s.

At the corners the untrimmed offset comes out positive, where the single-edge
bench on the 1 um reset gave -3.47, -3.17 and -2.95 ps. The osc-side trim is 5
to 9 % above the reference side over corners and samples, which the open
points trace to the creep of the osc-side current.

The crossings of the specification's ranges ran through ``make crossings``
(``doc/corners.rst``) with this bench's measurement on the DTC with the NBIAS
filter and the ring core of 6032ff0: the trim stays between 81.4 and 227.6 ps
and the untrimmed offset between 0.4 and 27.8 ps in the four crossed cases, so
trim over offset stays above 2.9. They have not been run on the local bias.

Open points
-----------

- **Osc-side delay creeps at ring rate.** Between discharges the mirror sits
  in triode with its drain at VSS. At ring rate it spends more of each cycle
  in saturation, and the charge of its channel lifts its gate when the ring
  starts. With the local bias that charge stays on the DTC's own node nbf and
  no longer reaches NBIAS. A scratch copy of this bench at tt that also wrote
  NBIAS, the DAC's filtered bias and both nbf nodes gave the same figures as
  run tt. NBIAS and the filtered bias held their operating point within 1 uV
  over the whole run, where the same copy on the DTC with the NBIAS filter
  lifted NBIAS by up to 1.8 mV in a reference cycle's mean and the filtered
  bias by 0.27 mV, still rising at the end. The osc-side nbf rose by 6.2 mV
  in the mean of the first reference cycle after the ring started and came
  back within 0.5 mV of its operating point after about 50 ns.
- The osc-side code-0 delay still rises over the compared cycles, by 5.1, 3.4
  and 5.3 ps from the first cycle to the inject cycle at tt, slow and fast,
  against 0.9, 0.6 and 1.1 ps on the reference side (runs tt, slow and fast).
  With the NBIAS filter it rose by 6.1, 4.0 and 7.4 ps and the reference side
  by 1.8, 1.2 and 2.4 ps, so the difference between the two sides, which
  enters the offset, creeps about as before. In the scratch copy at tt the
  osc-side nbf held within 0.3 mV just before each compared code-0 edge from
  71 ns on, and X was back at VDD, while the osc-side delay still rose by
  2.6 ps. That part of the creep does not come from the bias, and these runs
  do not show where it comes from. The bench removes the drift from the code
  steps by interpolation, but its cycles end about 165 ns after the start, so
  it does not give the settled osc-side trim. The osc-side trim comes out 6
  to 9 % above the reference side at the corners and 2.5 to 12 % over the
  samples (results).
- **Balance found to about 2 ps.** Five code-0 decisions leave bounds 0.8 to
  3.7 ps wide at the corners, and the four of a mismatch sample 1.4 to
  7.1 ps (results). Two runs of the same circuit at slow, which differed only
  in where the edges landed, gave bounds 3 ps apart and offsets of 1.05 and
  4.39 ps. At tt, sample 1, the full and short plans left bounds of -41.97 to
  -39.03 ps and -44.36 to -42.64 ps, which do not overlap. The latch decides
  within a few ps of its clock edge, where the 10 ps step leaves its
  effective balance uncertain at that level.
- **CPU time.** With the local bias the corners took 86 to 106 CPU s and the
  mismatch samples 46 to 56 CPU s, with up to three runs at once on a shared
  machine. Earlier runs took 332 to 441 CPU s with ten to twelve other
  processes on the eight cores. The aim is 3 minutes. The earlier deck had
  4505 equations, of which the DAC brought 2460. The first 38 ns, with the
  band and code steps, cost about 110 CPU s then (run pl_base), so the short
  plan of a mismatch sample takes a little over half the time of the full
  plan.
- **OSC does not reach the rails at slow.** At ss, 1.71 V and 125 C, OSC
  swings from 0.22 to 1.63 V at 700 MHz (band 9, free ring at code 512, run
  bands) and S1 from 0.12 to 1.70 V (run slow). At tt OSC swings from 0.07 to
  1.78 V and at fast from 0.04 to 1.88 V. The DTC's input replica and the
  counter's OSC input see the smaller swing. The offset and trims at slow
  show no problem, but this bench does not look further.
- The bench starts from a fixed band, with the band step measured there, at
  each of its three corners. Outside them (the crossed cases of
  ``doc/corners.rst``) the first band must be given from outside, and the
  move assumes a step of 8.5 %, while the steps near 700 MHz run from 5.5 to
  9 % over the three corners. The crossed cases' first bands were chosen on
  the earlier ring core.
- The select window was not run at ss, 1.71 V and -40 C, where the arm is
  slowest, nor over the 10 mismatch samples.
- Noise of the DTCs, the detector and the reference buffer is not estimated
  here.

Design failures
---------------

- **Offset followed the ring's edge rate.** The first closed loop at tt
  settled with its replaced cycle 35 ps short while this bench gave +0.08 ps.
  The bench drove OSC with a 120 ps edge; the ring's own OSC edge is about
  540 ps. The DTC's switch fired near the NMOS threshold and the multiplexer's
  NAND near mid-rail, so a slow OSC edge reached the detector early against
  the multiplexer. One-off runs of this bench with a slower stand-in edge gave
  +0.08, +14.9 and +42.3 ps for OSC edges of 120, 280 and 576 ps. The DTC now
  starts with a replica of the multiplexer path, which gave -5.8, -5.2 and
  -5.3 ps on the same three edges, and the bench now takes OSC from the
  running ring.
- **Trim lost at ring rate.** The 1 um reset PMOS recharged X to only 1.36 V
  at code 0 and 1.10 V at code 127 in the 700 ps low phase of OSC (review of
  the first closed loop, finding 15). In a 700 MHz OSC train the osc-side trim
  fell from 140.9 to 26.8 ps, while this bench, which then started every
  transient from the operating point with one edge on each side, still gave
  140.8 ps. In the one-off deck of the DTC section the 1 um device gave
  138.4 ps on the first edge and 10.4 ps on every later one (tt). The reset
  PMOS is now 8 um in both DTCs, X's wire load was raised from 2 to 15 fF, and
  the bench drives OSC from the real ring for several cycles before each
  compared edge.
- **Steered mirror current made the DTC too slow.** To stop the slow creep of
  the osc-side current (open points), a one-off deck kept the mirror in
  saturation by steering its current to VDD through source followers between
  discharges, and stopped the discharge once OUT had risen. With the mirror's
  drain no longer at VSS when the switch closed, X lost the charge sharing
  that starts its fall, the code-0 delay grew from 273 to 540 ps at tt, and at
  code 127 OUT had not risen when IN fell at 700 MHz. We kept the plain switch.
- **The DTCs' edge kicks drifted the DAC's filtered bias.** Each DTC took its
  mirror's gate from NBIAS through 18 kOhm onto the 0.9 pF. The starve
  mirror's channel rectified the kicks of its edges, and their mean charge
  left through the 18 kOhm into NBIAS. The DAC's 66 kOhm and 5 pF filter
  followed it with its 0.33 us time constant. NBIAS rose by about 1.5 mV, and
  in a held-logic scratch run at tt the ring's replaced-cycle error moved by
  36 ps over 36 reference cycles. Each DTC now has its own local bias (DTC
  section). The same scratch run then held the filtered bias within about
  0.02 mV and the error within about 1 ps over 40 cycles, a 50 ps reference
  step included.

- **DTC output lifted above VDD.** The first DTC had the mirror between X and
  the switch. When IN rose, the mirror's source fell from 0.63 V, its channel
  formed, and the drain share of the channel charge lifted X to 2.5 V, so X
  never reached the restoring inverter's trip within the run. We moved the
  switch next to X and put the mirror's source at VSS, so its channel stays
  formed between edges.
- **Detector too slow at a 0.75 V reference.** A self-biased inverter of
  regular devices settles near 0.75 V whatever its ratio, because the PMOS
  threshold is near 1 V. With a regular input pair the latch then took over
  400 ps to decide with DATA low, and Q was 1 for every REF delay in the
  window. Low-threshold devices in the pair and in the reference fixed it.
- **Detector aperture of 140 ps.** With DATA straight at the input and CLK
  through two inverters, the latch balanced with DATA 140 ps after CLK, and the
  first full run gave an offset of -147 ps. A matching two-inverter chain on
  DATA left 40 ps, four inverters left -6 ps. A slower long-channel inverter
  in a two-inverter chain also reached zero, but moved the balance by 73 ps for
  0.15 um of length, so we kept plain inverters.
- **Balance moved 48 ps at ss and -40 C.** With the reference at mid-rail the
  latch's integration time doubled at ss and -40 C while the inverters slowed
  by 15 %, and the offset there reached -41 ps. Raising the reference to about
  1.05 V and retuning the clock buffer brought the spread of pd_skew over the
  five conditions from 54 ps to 18 ps.
- **DTC upper bits too heavy.** With minimum pull-ups in the bit drivers, a
  clear bit's source and drain drooped with X and its load shrank, so the MSB
  step was 5.6 LSB. The pull-ups now grow with the bit, and the largest step
  is 1.12 LSB.
- **Bench too slow.** On the earlier single-edge bench a 1 ps maximum step
  cost 9 s a transient and 7 min a bench run, and a 10 ps step 0.7 s a
  transient. ngspice caps the time step at the print step when no maximum is
  given, so the 10 ps step is a fixed step.
