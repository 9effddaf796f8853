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
                  multiplexer path)      from NBIAS)          loads on X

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

Each DTC is an input replica of the multiplexer path, a starved inverter, a
node X with seven binary switched MOS loads, and a restoring inverter. Four
inversions make OUT follow IN. A rising IN turns on the switch, and X falls at
the rate set by the mirror current and the load. A falling IN resets X at once
through an unstarved PMOS.

- The replica is the multiplexer's enabled input NAND and its output NAND, at
  the same sizes, with their other inputs at VDD. The multiplexer decides when
  a ring edge or a reference edge reaches OUT at the NAND's input threshold,
  near mid-rail. The replica makes the DTC start at that same threshold, so an
  input edge of any slope moves the DTC's output and the multiplexer's output
  together, and the offset no longer depends on the ring's edge rate. It also
  gives the starved inverter a sharp edge, so the DTC's delay no longer depends
  on its input slope. The input load is 5.3 fF (charge over a full swing at
  tt, divided by VDD), against 7.3 fF before.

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
reference-side DTC. The architecture sizes it to match the OSC edge, so that
slope-dependent delays cancel, but the ring's own OSC edge is 470 to 650 ps at
700 MHz (10 to 90 %) and changes with band, code and corner, which no fixed
buffer can follow. The DTCs' input replica removes the need: at tt the REFB
edge is 129 ps against 537 ps on OSC, and the offset stays near 3 ps.

Offset measurement
------------------

``benches/pdmux.py`` (command bench ``pdmux``) builds the path around the
three blocks and the multiplexer ``ring_core_mux``:

- REF is a pulse source with 80 ps edges behind a kit ``buf_2``, then
  ``refbuf``. REFB carries ``Cw_refb`` 4 fF as at the top level.
- OSC comes from the ring's last two stages (``ring_core_stage``) at band 4,
  which runs 700 MHz at tt, driven by a ``buf_2``, with a copy of the ring's
  starve mirror at the DAC's mid-scale current (200 uA) and the ring's wire
  loads. OSC also drives the multiplexer, the osc-side DTC and an nfet 1/0.15
  standing for the counter's OSC input.
- OUT is loaded by one ``ring_core_stage`` (first ring stage, band 4),
  an inverter 1.42/2.34 for the counter's clock inputs, an inverter 1/2 for
  the output buffer and ``Cw_out`` 3 fF.
- Both DTCs take NBIAS from ``bias``. Every code bit and SEL come through a
  ``buf_2``. Q carries an inverter input and 2 fF.

The offset is the period error of the replaced cycle at the detector's balance
point, as the closed loop sees it. A binary search of 14 steps over a 1.6 ns
window finds the REF delay at which Q flips (resolution 0.1 ps). With REF at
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

Schematic with estimated wire loads, on the DTC with its input replica and the
OSC edge from two ring stages: the clean-clone CI run at commit a831a52, which
gave the same figures as single-corner ``signoff sim signoff/jarim.toml pdmux
--corner C`` runs of the same files.

========================  ===========  =============  =============  ========  ==============  ==============  ========
Run                       Offset (ps)  Trim ref (ps)  Trim osc (ps)  LSB (ps)  t_mux INJ (ps)  t_mux OSC (ps)  OSC rise
========================  ===========  =============  =============  ========  ==============  ==============  ========
tt                        -3.47        144.8          140.8          1.13      112.8           121.7           537 ps
slow (ss, 1.71 V, 125 C)  -3.17        113.7          109.8          0.88      145.7           175.6           647 ps
fast (ff, 1.89 V, -40 C)  -2.95        151.7          152.6          1.20      88.5            79.7            468 ps
========================  ===========  =============  =============  ========  ==============  ==============  ========

Mismatch at tt, 10 samples (same run): offset magnitude 0.01 to 14.3 ps (signed -14.3 to +5.5 ps), trim 122.3
to 147.1 ps, LSB 0.97 to 1.18 ps. The weakest trim over corners and samples
(109.8 ps, slow) is 7.7 times the largest untrimmed offset (14.3 ps, mismatch
sample 2), against the specification's 1.3.

The crossings of the specification's ranges (ss at -40 C, ff at 1.71 V and
125 C) were run on the DTC before its input replica: offset -12.1 and +3.8 ps,
trim 190.7 and 74.8 ps. They have not been run on the present DTC.

The LSB follows the bias current, which the beta multiplier lowers in the cold
and raises in the heat. It spanned 0.59 to 1.50 ps over the crossings, so the
trim was 75 ps at its smallest (ff, 1.71 V, 125 C), still 6 times the largest
offset.

In single-corner runs the bench took 108 s (tt), 102 s (slow) and 166 s (fast) of wall time with
other runs beside it on the machine.

Open points
-----------

- The OSC edge comes from band 4 at every corner, where 700 MHz lies in band 2
  at the slow corner and band 6 at the fast corner. With the input replica the
  offset moved by 0.6 ps for OSC edges from 120 to 570 ps (tt, one-off runs of
  this bench with the stand-in stage's capacitor changed), so the band matters
  little.
- The crossings have not been run on the present DTC.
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
  -5.3 ps on the same three edges, and the bench takes OSC from two real ring
  stages.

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
