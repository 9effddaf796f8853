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

    dtc:  IN --> starved inverter --> X --> restoring inverter --> OUT
                 (switch, mirror from NBIAS)   7 switched MOS loads on X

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

The longest latch decision seen in a search (CLK pin to one latch output at
mid-rail, at 0.12 ps from balance) was 194 ps at tt and 295 ps at the slow
corner. In the tt search the decision took 167 ps at 2 ps from balance and
176 ps at 0.43 ps, a regeneration time constant near 6 ps. With about 4.8 ns
left before the logic reads Q, the input window that leaves Q unsettled is
far below any timing noise.

DTC
---

Each DTC is a starved inverter, a node X with seven binary switched MOS loads,
and a restoring inverter. Two inversions make OUT follow IN. A rising IN turns
on the switch, and X falls at the rate set by the mirror current and the load.
A falling IN resets X at once through an unstarved PMOS.

- Mirror 39/1 from NBIAS (5 uA per um), 195 uA. The least load step is one
  minimum MOS capacitor, about 0.3 fF, and X swings about 0.8 V to the
  restoring inverter's trip, so 1 ps per LSB needs about 200 uA. The mean
  power is still only the CV^2f of X.
- The switch (4/0.15) sits between X and the mirror, with the mirror's source
  at VSS.
- Loads are 127 unit devices (nfet 0.42/0.15, gate on X) in groups of
  1, 2, ..., 64 with C0 the least significant bit. A set bit grounds the
  source and drain of its group, so the channel is inverted over the whole
  swing of X. A clear bit holds them at VDD. Higher code gives more delay.
- Each group has its own inverter, with both devices growing with the group.
- NBIAS reaches the mirror through a 20 um ``res_high_po_0p35`` (about
  18 kOhm) and a 0.9 pF MOS capacitor. The mirror's gate gets a charge kick
  on every edge, and the filter keeps it off NBIAS, which the other DTC and the
  DAC share. The kick returns within the same edge, so the mean current is not
  moved.

A one-off code sweep of the reference-side DTC at tt (ngspice deck outside the
project's benches, DTC driven by ``refbuf`` and loaded by ``pd``) gave 1.05 ps
per LSB over 133 ps, a monotonic transfer, DNL from -0.45 to +0.12 LSB and an
INL bow of 4.7 LSB.

Reference buffer
----------------

``refbuf`` is two inverters, 0.42/0.84 and 1/2. It drives INJ and the
reference-side DTC with an edge close to the OSC edge, so both DTCs and both
multiplexer inputs see similar slopes and their slope-dependent delays cancel.
At tt the REFB edge is 125 ps (10 to 90 %) against 120 ps on OSC.

Offset measurement
------------------

``benches/pdmux.py`` (command bench ``pdmux``) builds the path around the
three blocks and the multiplexer ``ring_core_mux``:

- REF is a pulse source with 80 ps edges behind a kit ``buf_2``, then
  ``refbuf``. REFB carries ``Cw_refb`` 4 fF as at the top level.
- OSC comes from a starved inverter shaped like a ring stage, driven by a
  ``buf_2``, with a copy of the ring's starve mirror at the DAC's mid-scale
  current (200 uA), a 2 um x 2 um MIM capacitor for the band bank and
  ``Cw_osc`` 3 fF. It is sized for a 120 ps edge at tt. OSC also drives the
  multiplexer, the osc-side DTC and an nfet 1/0.15 standing for the counter's
  OSC input.
- OUT is loaded by one ``ring_core_stage`` (first ring stage, lowest band),
  an inverter 1.42/2.34 for the counter's clock inputs, an inverter 1/2 for
  the output buffer and ``Cw_out`` 3 fF.
- Both DTCs take NBIAS from ``bias``. Every code bit and SEL come through a
  ``buf_2``. Q carries an inverter input and 2 fF.

The offset is the period error of the replaced cycle at the detector's balance
point, as the closed loop sees it. A binary search of 13 steps over a 1 ns
window finds the REF delay at which Q flips (resolution 0.12 ps). With REF at
that delay, the bench takes OUT's rising edge once with SEL high (through INJ)
and once with SEL low (through OSC, from the same OSC edge). The offset is the
first minus the second, so a positive value means the replaced edge comes
late. The trim on each side is the shift of the balance point from code 0 to
code 127 on that DTC, with the other at code 0. A reference-side code moves the
balance, and the replaced edge with it, earlier by about one LSB a code, so a
positive offset is removed by a positive OTW.

=================  ======================================================
Figure             Meaning
=================  ======================================================
offset_ps          Magnitude of the untrimmed offset, both codes at 0
offset_signed_ps   The same with its sign
trim_ref_ps        Balance shift, reference-side DTC from code 0 to 127
trim_osc_ps        Balance shift, osc-side DTC from code 0 to 127
trim_ps            The smaller of the two
dtc_lsb_ps         Mean of the two trims over 127 codes
t_mux_inj_ps       REFB to OUT, SEL high, at mid-rail
t_mux_osc_ps       OSC to OUT, SEL low, at mid-rail
t_dtc_ref_ps       REFB to PDCLK at balance
t_dtc_osc_ps       OSC to PDDATA at balance
pd_skew_ps         PDDATA minus PDCLK crossing at balance
rise_refb_ps       REFB rise, 10 to 90 %
rise_osc_ps        OSC rise, 10 to 90 %
pd_resolve_ps      Longest latch decision time seen in the searches
=================  ======================================================

Every transient starts from the operating point with one edge on each side.
A DTC run over four reference cycles at 100 MHz (tt, outside the benches) gave
the fourth delay within 0.2 ps of the first at code 0 and within 0.9 ps at code
127, so the bias filter has settled and single edges stand for steady running.
All runs are one ngspice process, single thread, with the sources altered
between transients. The transient step is 10 ps. On an earlier sizing at tt, a run at 2 ps moved
the offset by 0.3 ps and the trims by at most 1.1 ps, at four times the CPU
time.

Results
-------

Schematic with estimated wire loads, ``signoff sim signoff/jarim.toml pdmux
--corner C --samples 0``. The crossings were run with the same script on
headers changed only in temperature and supply.

========================  ===========  =============  =============  ========  ==============  ==============
Run                       Offset (ps)  Trim ref (ps)  Trim osc (ps)  LSB (ps)  t_mux INJ (ps)  t_mux OSC (ps)
========================  ===========  =============  =============  ========  ==============  ==============
tt                        +0.08        139.5          137.8          1.09      113.5           112.6
slow (ss, 1.71 V, 125 C)  -4.98        109.4          109.4          0.86      146.6           144.0
fast (ff, 1.89 V, -40 C)  +0.19        151.4          151.0          1.19      88.6            89.1
ss, 1.71 V, -40 C         -12.14       190.7          191.0          1.50
ff, 1.71 V, 125 C         +3.80        75.3           74.8           0.59
========================  ===========  =============  =============  ========  ==============  ==============

Mismatch at tt, 10 samples (``signoff sim signoff/jarim.toml pdmux --corner
tt``): offset magnitude 0.99 to 11.6 ps (signed -11.6 to +6.0 ps), trim 126.6
to 145.3 ps, LSB 1.01 to 1.16 ps. The weakest trim over corners and samples
(109.4 ps, slow) is 9.4 times the largest untrimmed offset (11.6 ps, mismatch
sample 1), against the specification's 1.3.

The bench takes 38 to 49 s of CPU at tt (signoff included), 38 s at the slow
corner and 65 s at the fast corner.

The LSB follows the bias current, which the beta multiplier lowers in the cold
and raises in the heat. It spans 0.59 to 1.50 ps over the crossings, so the
trim is 75 ps at its smallest (ff, 1.71 V, 125 C), still 6 times the largest
offset.

Open points
-----------

- The OSC edge is a stand-in. The ring's own stage (``ring_core_stage``) at
  band 0 and 200 uA gave a 425 ps edge into these loads, far from the 60 to
  120 ps that the ring is meant to have at 700 MHz. Once the ring is sized, the
  bench should take its edge from ``ring_core_stage`` at the band that runs
  700 MHz at each corner.
- Noise of the DTCs, the detector and the reference buffer is not estimated
  here.

Design failures
---------------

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
- **Bench too slow.** A 1 ps maximum step cost 9 s a transient and 7 min a
  bench run. A 10 ps print step lets the truncation-error control place the
  points, 0.7 s a transient.
