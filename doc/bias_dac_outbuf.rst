Bias, fine-tune DAC and output buffer
=====================================

Bias
----

``bias`` is a beta multiplier. The NBIAS diode (nfet_01v8 W=4 L=1) and a source-degenerated
copy of four times its width share the gate, and a pair of pfet_01v8 W=10 L=1 closes the loop.
The diode-connected pfet is the PBIAS diode. The degeneration resistor is a
``sky130_fd_pr__res_high_po_0p69`` with L=8.28, which sets 20 uA in each branch at the typical
corner. Both diodes therefore meet the shared bias convention directly (NBIAS at 5 uA/um,
PBIAS at 2 uA/um, both L=1).

The start-up path has three devices. A weak pfet (W=0.42 L=10) pulls node KICK high, and KICK
turns on an nfet that pulls PBIAS down, so current starts flowing. Once NBIAS rises, an nfet on
NBIAS pulls KICK to about 25 mV and the start-up nfet leaks less than 25 pA at every corner.
The pull-up costs about 1 uA.

The current is PTAT-like because the reference operates near weak inversion. The resistor corner
cancels most of this at the three signoff corners, so the spread there is under 2 %. At the
corner crossings the spread is much larger (see the table).

Figures from ``benches/bias.sp`` (schematic, plain ngspice, 10 us VDD ramp starting at 1 us, read
at 16 us). ``vdd_start_v`` is the supply at which the reference reaches 90 % of its final value.

================  ========  =========  =======  =======  ==========  ===========
corner            iref uA   iref_p uA  NBIAS V  PBIAS V  supply uA   vdd_start V
================  ========  =========  =======  =======  ==========  ===========
tt, 27 C, 1.80    19.98     20.10      0.781    0.556    41.2        1.46
ss, 125 C, 1.71   20.34     20.46      0.777    0.571    41.6        1.39
ff, -40 C, 1.89   20.23     20.34      0.785    0.578    42.2        1.52
ss, -40 C, 1.71   13.49     13.63      0.787    0.411    27.9        1.46
ff, 125 C, 1.71   30.17     30.40      0.793    0.536    61.6        1.45
================  ========  =========  =======  =======  ==========  ===========

A quasi-static DC sweep of VDD from 0 to 1.71 V (an infinitely slow ramp) also reaches the
operating point at all five corners. The bench takes under 1 s of CPU.

DAC
---

``dac`` sinks I = I_MIN + code/1023 * I_FS from ICTRL. It is segmented into 31 unary cells of
32 LSB for D9 to D5 and five binary cells for D4 to D0.

=========  =========  ==============================================================
port       direction  use
=========  =========  ==============================================================
VDD, VSS   supply     dump current returns to VDD
NBIAS      in         bias gate voltage, only gates are connected (no DC current)
D0 to D9   in         code, D9 is the MSB, driven by buf_2 cells
ICTRL      out        sinks I_MIN + code/1023 * I_FS, meant for 0.8 to 1.5 V
=========  =========  ==============================================================

- I_MIN is ten copies of the NBIAS diode (nfet W=4 L=1, m=10), so it follows the reference
  exactly (200 uA at tt). Its drain reaches ICTRL through an always-on nfet (W=4 L=0.15, gate
  at VDD), which acts as a cascode when ICTRL is high.
- The cell sources are built from one unit, nfet W=1 L=10 carrying 8 LSB (about 0.79 uA). A unary
  cell holds four units, and D4 and D3 hold two and one. Long units keep flicker and mismatch low.
- The units are biased from their own diode of 31 units. An nfet W=4 L=1 copy of NBIAS feeds
  20 uA into a pfet mirror of four and five fingers (W=2.5 L=1), so the unit diode carries 25 uA.
  We use 31 rather than 32 units because the feed and mirror lose about 2.5 % to channel-length
  modulation.

Both ends of the range are 25 % above what the ring needs at tt. The beta multiplier falls to
13.5 uA at ss, 1.71 V and -40 C, two thirds of its typical current, and the DAC follows it. With
the old range (160 to 240 uA at tt) band 0 then topped out at 667.6 MHz (see Design failures).
- D2 to D0 use units at a second gate voltage LOW_BIAS. Two units are mirrored through a pfet
  W=2 L=8 pair into a diode of sixteen units, so each unit there carries 1 LSB. D2, D1 and D0
  hold four, two and one of these units.
- Every cell steers its source either to ICTRL or to a dump path into VDD, so the current
  drawn from the bias never changes. A binary cell has one nfet switch (W=0.42 L=0.15) each way.
- NBIAS enters through an RC low-pass filter (``res_xhigh_po_0p35`` L=9, about 66 kOhm,
  and a 5 pF ``cap_mim_m3_1``), which puts the pole near 480 kHz.
- A start-up bypass shorts the filter's resistor (nfet W=2 L=0.15) until a timer has
  charged. The timer is a 0.8 pF MIM capacitor fed by about 1.7 uA, copied from NBIAS through
  an nfet W=1 L=4 and a pfet mirror, so it starts when the bias does. An inverter on its plate
  drives the switch, which opens 0.4 to 1 us after the supply step. The plate falls with VDD
  through the copy's drain junction. At the operating point the plate sits at VDD, so a deck
  started from the operating point sees the filter alone.

D9 and D8 give the row thermometer ROW1 to ROW3, and D7 to D5 give the column thermometer COL1
to COL7, each line with its complement. Cell 8r+c is on when ROW(r+1) is high, or when ROW(r)
and COL(c) are both high. ROW0 and COL0 are tied to VDD and ROW4 to VSS. The unary cells hold no
gates, because their steering switches do the decoding. A row above implies the row below, so a
cell is on for LOW and (HIGH or COLUMN), with LOW = ROW(r) and HIGH = ROW(r+1):

- The output path is the LOW switch (W=0.42 L=0.15) over HIGH and COLUMN in parallel
  (W=1.68 each). LOW is the only switch in saturation, so the source sees the same drain
  voltage whichever switch below conducts, and the wide pair keeps its drop to a few mV.
- The dump path is HIGHB over LOWB and COLUMNB in parallel (W=0.84 each), the complement.

A unary cell has seven transistors instead of the eleven of a cell with its own AOI21 and
inverter, and the DAC 326 instead of 450. The ring sweep deck of bands 0 and 1 at tt took 28.2
CPU s against 35.9 with the earlier cells, and 38.8 against 46.2 without ``bypass`` (schematic,
scratch runs of that deck on 2026-12-21, side by side on one machine), with the same periods to
0.01 %. The binary cells keep two inverters,
because the delta-sigma modulator toggles them every reference cycle.

Figures from ``benches/dac.sp`` (schematic, plain ngspice, one run a corner beside that
corner's signoff header, on the unary cells of commit efb7c70, run on 2026-12-21; the headers
of the crossed corners come from ``benches/crossings.py``). The bench uses the ``bias`` block, so it measures the whole chain.
Codes come from a DC sweep, and every bit passes a kit buf_2. The load is the starve mirror
input of ``ring_core``, a diode-connected pfet_01v8_lvt of four W=10 L=0.5 devices. The
compliance columns move ICTRL by -0.2 V and +0.4 V with a series source. ``dnl_max_lsb`` is
the worst step error over all 1023 steps, with the LSB taken from the end points. The bench
writes the transfer to ``dac.csv`` (code, current in uA). The ff, -40 C run is the slowest,
because the DC sweep needs gmin stepping at every code there.

================  ========  ========  ======  ========  =========  ============  ============
corner            I_MIN uA  I_FS uA   DNL     min step  ICTRL V    I_MIN at low  I_MIN at
                                      LSB     LSB       code 0     ICTRL (V)     high ICTRL
================  ========  ========  ======  ========  =========  ============  ============
tt, 27 C, 1.80    199.4     100.7     0.080   0.92      1.10       198.9 (0.83)  199.8 (1.50)
ss, 125 C, 1.71   201.4     102.4     0.125   0.98      1.04       200.9 (0.77)  201.8 (1.44)
ff, -40 C, 1.89   203.7     102.4     0.136   0.86      1.18       203.1 (0.92)  204.4 (1.58)
ss, -40 C, 1.71   133.3     66.2      0.090   0.98      0.88       132.6 (0.64)  133.6 (1.28)
ff, 125 C, 1.71   298.8     151.0     0.580   0.92      1.12       298.0 (0.83)  299.8 (1.52)
================  ========  ========  ======  ========  =========  ============  ============

ICTRL at full scale is 1.03, 0.97 and 1.12 V at tt, ss and ff, 0.84 V at ss, -40 C and 1.03 V
at ff, 125 C. I_FS moves by at most 0.7 % over the compliance range at every corner, and
I_MIN by at most 0.6 %. The worst step at ff, 125 C (1.58 LSB) is wider than elsewhere, but
the transfer stays monotonic at every corner. The DAC draws 625 uW at tt with the ICTRL
current included (602 uW at ss and 669 uW at ff), and the bias adds 74 uW. The mismatch run
(tt, kit mismatch models, seed 1: I_MIN = 148.7 uA, I_FS = 77.2 uA, worst step error
0.62 LSB, smallest step 0.85 LSB) was made with the earlier range of 160 to 240 uA and the
earlier unary cells, and has not been repeated since.

Noise at mid-scale, from ``.noise`` on the current in the load (bias included), and the time
from the end of a 100 ns supply step until the mid-scale current is within 1 % of its final
value (``settle_99_us``). These come from ``benches/dac.sp`` with the start-up bypass (plain
ngspice on the kit's headers of each corner, the bias, DAC and buf_2 netlists of the tree that
took the bypass's dummy out, schematic, 2026-12-23).

================  ===============  ==============  ===============  ===============  ==========
corner            10 kHz-50 MHz    1 MHz-50 MHz    at 1 MHz         at 10 MHz        settle us
================  ===============  ==============  ===============  ===============  ==========
tt, 27 C, 1.80    284 nA rms       93 nA rms       74 pA/rtHz       11.9 pA/rtHz     0.55
ss, 125 C, 1.71   243 nA rms       86 nA rms       57 pA/rtHz       11.8 pA/rtHz     0.93
ff, -40 C, 1.89   328 nA rms       108 nA rms      98 pA/rtHz       12.7 pA/rtHz     0.37
ss, -40 C, 1.71   219 nA rms       71 nA rms       49 pA/rtHz       9.7 pA/rtHz      0.79
ff, 125 C, 1.71   356 nA rms       124 nA rms      108 pA/rtHz      14.6 pA/rtHz     0.90
================  ===============  ==============  ===============  ===============  ==========

With 160 to 240 uA, the I_MIN devices contributed about 55 nA and the bias block about 46 nA
(filtered) of the 80 nA total between 1 and 50 MHz at tt (root sum of squares, from the
per-device ``.noise`` output). The 25 % higher range raises the total to 93 nA, which is
7 % less in relative terms, because the DAC current grew more than its noise. The next step
would be source degeneration of I_MIN with a matching local diode.

The filter slows the power-up. Without the bypass the same bench took 2.1 to 3.7 us to settle
(2.83 us at tt), and without the filter 0.36 us at tt. The pole is a compromise between noise and
settling. With the earlier range, the same bench at tt with L=18 (about 240 kHz) brought the noise
down to 70 nA, but the settling took 5.1 us. With L=4.5 the settling took 1.7 us, but the noise
rose to 100 nA. With the bypass the noise and the DC transfer are those of the filter alone (at
tt every figure of the bench agrees to 0.1 % or better, and the DAC draws 2.6 uW more for the
timer), and the settling follows the bias generator itself. When the switch opens, the filtered
node is left up to 0.8 mV below NBIAS (ss, 125 C), which the filter then takes up with its own
0.33 us time constant. The sequencer has to wait out the settling column before the band search
starts.

Output buffer
-------------

``outbuf`` contains four inverters with a fanout of about three. The sizes (nfet/pfet W, L=0.15)
are 0.42/1.05, 1.2/3, 4/10 and 12/30. The pfet is 2.5 times the nfet because the rise edge at the
slow corner sets the last stage. The first stage adds 1.9 fF to the ring's OUT node.

Figures from ``benches/outbuf.sp`` (schematic). A 700 MHz pulse passes an inverter sized like the
ring multiplexer output, so IN carries ring-like edges (54 to 74 ps, 10-90 %). IN also sees 8 fF
for the other ring loads, and OUT drives 150 fF. Edges are 10-90 %. Power is the average
buffer supply current over five cycles times VDD.

================  ======  ========  ========  ========  ======  =====
corner            tpd ps  trise ps  tfall ps  power uW  Cin fF  CPU s
================  ======  ========  ========  ========  ======  =====
tt, 27 C, 1.80    220     75.8      61.5      645       1.85    2.7
ss, 125 C, 1.71   285     91.1      81.1      593       1.86    2.5
ff, -40 C, 1.89   173     62.8      44.8      701       1.86    1.4
ss, -40 C, 1.71   277     94.0      65.6      573       1.71    2.0
ff, 125 C, 1.71   216     78.1      70.7      603       1.96    2.4
================  ======  ========  ========  ========  ======  =====

Design failures
---------------

- The first LOW_BIAS feed was an nfet copy of NBIAS whose drain went to the LOW_BIAS diode. An
  nfet can only sink current, so LOW_BIAS stayed at 0 V and D0 to D2 added nothing (the transfer
  had 7 LSB gaps every 8 codes). We now feed the diode through a pfet mirror.
- At first the units were mirrored straight from NBIAS. Because the units are L=10 and the
  reference diode is L=1, I_FS came out at 75.2, 80.5 and 89.3 uA at ss, tt and ff. A local diode
  made of the same units fixed this (80.5 to 81.9 uA).
- A first unit feed of nfet W=2 L=1 carried 5.5 % less than half the W=4 reference because of
  the narrow-width effect. The feed now uses the same W=4 L=1 device as the reference.
- Without a filter, over 95 % of the DAC output noise from 1 to 50 MHz came from the bias block
  (449 nA rms at tt). The mirrors multiply that noise by up to eight. The NBIAS RC filter brought
  it down to 80 nA rms, and the cost is the power-up settling given above.
- The first unary cell without gates put a single HIGH switch (W=0.42) beside a series LOW and
  COLUMN pair (W=0.84 each). The worst step error rose from 0.03 to 0.51 LSB at tt, at the row
  boundaries 256, 512 and 768. The conducting switch runs in saturation as a cascode, so the
  source's drain sat about 25 mV higher on the pair than on the single switch, and at a row
  boundary every cell of the row below moves from one path to the other. With LOW alone in
  saturation over a wide HIGH and COLUMN pair the error is 0.08 LSB.
- With the kit mismatch models on, the first LOW_BIAS branch (pfet W=1 L=4 mirror, one unit feeding
  eight) left a worst step error of 0.91 LSB. A pfet W=2 L=8 mirror and a 2-to-16 feed reduced it
  to 0.70 LSB, or 0.62 LSB in the final circuit. The unit multiplicity is passed as ``mult`` as
  well as ``m``, so the mismatch model gives an m=4 cell the spread of four averaged units.
- In the start-up circuit, a pull-up of pfet W=0.42 L=20 stopped the ss run with a BSIM4
  parameter error (Pclm negative in that size bin). L=10 works at every corner.
- The first buffer had pfets twice the nfet width and a last stage of 11.3/22.7. It rose in 110 ps
  at the slow corner. Changing to a 2.5 pfet ratio and a 12/30 last stage brought the rise to 91 ps.
- **Band top at ss, 1.71 V, -40 C.** The beta multiplier gives 13.5 uA there, so the DAC sank
  159.7 uA at code 1023, band 0 ran at 667.6 MHz with its real loads, and N = 7 could not lock.
  With 243.5 uA the same deck ran at 863 MHz, so the current was the cause. We raised both ends
  of the DAC range by 25 % (ten reference diodes for I_MIN, a 5:4 pfet mirror into the unit
  diode). The DAC now gives 199.5 uA at code 1023 there, and the ring bench gives 775.2 MHz
  at band 0 (``signoff sim signoff/jarim.toml ring --corner slow --at temp=-40``, schematic).
  ICTRL falls to 0.839 V in that run. With ICTRL 0.2 V lower still (0.64 V), I_MIN and I_FS
  move by less than 0.7 % in the DAC bench at the same corner.
- A pfet_01v8 W=20 L=0.5 diode load puts ICTRL at 0.42 to 0.49 V at tt, far below the 0.9 to
  1.5 V range the DAC is meant for. The DAC still works there (worst step error 0.075 LSB), but
  I_MIN drops to 154.9 uA and I_FS to 77.9 uA. The ring core uses a pfet_01v8_lvt diode,
  which holds ICTRL at 1.0 to 1.2 V, and the bench uses that device.

- **Filtered bias pumped by the ring.** In a 1 us held-logic run of the loop deck at tt (band 6, code 483, OTW 6, injection on,
  filtered bias started at 781.90 mV, schematic, plain ngspice on the header and cells of the
  loop bench in the clean-clone run at 374aabb), NBIAS_QUIET rose 0.43 mV above NBIAS and the
  replaced cycle drifted from -1.8 to +28.6 ps, which kept the transistor loop from settling
  (closed-loop note, design failures). MIN_TAIL carried 1.7 mV of ripple at ring rate under its
  cascode. With XN_min's gate driven from an ideal copy of NBIAS_QUIET, a diagnosis and not a
  design, NBIAS_QUIET stayed within 0.02 mV of NBIAS and the replaced cycle moved from -5.8 to
  -2.0 ps, and the same copy on the unit feed changed nothing. A cascode four times as wide cut
  the ripple only to 1.25 mV and left the pumping. A 1.6 pF MIM capacitor from MIN_TAIL to VSS
  (``XC_tail``, two 20 x 20 um units) cuts the ripple to 0.17 mV, and in the same run NBIAS_QUIET
  stays within 0.08 mV of NBIAS and the replaced cycle moves from -7.9 to -2.1 ps. It changes no
  DC current.

- **Filter settling at power-up.** The NBIAS filter took 2.1 to 3.7 us to bring the mid-scale
  current within 1 % after a supply step, and the sequencer started the band search on the
  first clock after reset, so the first search steps counted a ring 10 to 60 % slow (design
  review, case 35). A first bypass switch of nfet W=0.42 left the filtered node 4 to 80 mV behind
  NBIAS while it was on at ss, 125 C and ss, -40 C, and the settling was still 1.1 to 2.4 us. With
  a W=2 switch it is 0.37 to 0.93 us at the five corners of the table.
- **Operating point with the bypass's dummy.** The first bypass had a half-size dummy, drain and
  source both on the filtered node and its gate driven in antiphase, to take back the switch's
  channel charge. In decks that hold a ring node with ``.ic`` at ff, 1.89 V, -40 C, the operating
  point then converged through gmin stepping to a false point with the filtered node at 6 mV, the
  bypass inverters at mid-rail and ICTRL at 0.29 V. The ring then ran from a bias that took
  microseconds to recover, and one lean ring run of the loop bench at fast lasted over 40 CPU
  minutes (``signoff sim`` of the loop at fast on a clone of the tree before this change,
  schematic). Without the dummy the same deck converges to the filtered node at NBIAS
  (784.8 mV) and ICTRL at 1.124 V (a plain ngspice operating point on that deck). The switch's
  channel charge, about 2.6 fC, moves the 5 pF filter by about 0.3 mV, so the dummy was taken out
  rather than redrawn, which also removes its gate leakage into the filter. The settling went from
  0.87 to 0.93 us at ss, 125 C and from 0.88 to 0.90 us at ff, 125 C, 1.71 V. Without the dummy the
  ring bench's single setting at ss, 1.71 V, -40 C then met a false point of the same kind
  (ICTRL at 0.23 V, the filtered node at 11 mV) in the clean-clone CI run at 2976613, so the
  false point is not the dummy's alone. That deck now takes its operating point by source
  stepping with a 10 GOhm shunt on every node, as the loop decks do, and gave 829.6 MHz. The
  bypass's own part in the operating point has not been traced further.

Open points
-----------

- Outside the signoff corners the reference current follows temperature. It is 13.5 uA at
  ss, -40 C and 30.2 uA at ff, 125 C, and I_MIN and I_FS scale with it. The ring bench checks
  the band top at ss, 1.71 V, -40 C as a row of its own (``band_high_cold``).
- We tried adding a Vgs/R core (nfet Vgs across a high_po resistor, with an lvt pfet mirror
  for headroom) to the sum. With 36 % PTAT and 64 % Vgs/R current, the tt current stays within
  1 % from -40 to 125 C. However, the Vgs/R current follows process and resistor corner, so the
  signoff corners would spread from 0.86 (ss, 125 C) to 1.16 (ff, -40 C) of tt instead of
  within 2 %. The ss, 125 C corner sets the top of the ring range, so we kept the beta
  multiplier alone. These figures come from scratch runs of the two cores and a weighted sum,
  not from a built circuit. The DTC pair shares NBIAS, so a new bias core would also move the
  DTC step at the signoff corners, which a wider DAC range leaves alone.
- In the mismatch run, I_MIN comes out 7 % low. Most of this is the offset of the beta
  multiplier pair, which the band search has to absorb.
