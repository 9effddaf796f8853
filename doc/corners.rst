Corner crossings
================

The sign-off corners put slow transistors with a hot die, the low supply and high resistors
and capacitors, and fast transistors with a cold die, the high supply and low passives. Along
those two diagonals the beta multiplier's PTAT current and its resistor cancel to within 2 %,
and the capacitors slow down or speed up with the transistors. The specification's ranges also
allow the crossed cases below, where these pairs no longer move together. We run each analog
block's shortest bench once in every case, outside sign-off, with ``make crossings``.

==============  =======  =======  ======  ===========  =================================
Case            Process  VDD (V)  T (C)   Res and cap  What it moves
==============  =======  =======  ======  ===========  =================================
``ss_cold``     ss       1.71     -40     high         slow devices, low bias current
``ff_hot_low``  ff       1.71     125     low          fast devices, high bias current
``ss_rc_low``   ss       1.71     125     low          slow devices, high bias current
``ff_rc_high``  ff       1.89     -40     high         fast devices, low bias current
==============  =======  =======  ======  ===========  =================================

The first two cases keep the passives of the sign-off corner that shares their process. The
last two keep the supply and temperature of that corner and swap its passives.

Running the crossings
---------------------

``make crossings`` calls ``python3 benches/crossings.py``. For every case the script writes
``build/crossings/<case>/header.spice`` and ``cells.spice``. It runs the ring first, one case
after the other with its two DAC codes side by side, then the other benches two at a time, so
no more than two ngspice sessions run at once. Each bench runs in its own folder under the
case, where its decks and logs stay, and the figures go to ``build/crossings/table.md``.

- The header has the same lines as the sign-off header of a corner: the kit's combined model
  files for the process, the resistor and the capacitor corner, included one by one, then
  ``.option seed=1``, ``.temp`` and ``.param vdd``.
- ``cells.spice`` is generated from the cells listed in ``[library]`` of
  ``signoff/jarim.toml`` and the kit's ``sky130_fd_sc_hd__buf_2``. Comments are dropped, so it
  holds the same lines as the ``cells.spice`` that sign-off builds for a bench.
- Every ngspice session runs on one thread with ``ngbehavior=hsa`` and ``ng_nomodcheck``. The
  ring runs read the start-up file that the ring bench writes in its own folder, and the other
  benches read one with the settings that sign-off uses (``norefvalue`` and ``numdgt=10`` as
  well).
- A missing kit file or schematic, an ngspice error, an aborted transient, a ring run still too
  short after its repeat, a detector run that stops early, a failed measure that the bench does
  not expect and a missing or unparsed figure each fail the block.
  The other blocks still run, the table marks the block as failed and lists the error, and the
  script exits non-zero.

==================  ======================================================================
Block               Bench in the crossings
==================  ======================================================================
ring_core           The ring bench's decks and measurements (``benches/ring.py``) on a few
                    bands: bands 0, 1 and 31 at DAC codes 0 and 1023, then the two bands
                    either side of 735 MHz at each code, then the select-window runs at
                    N = 7 at the band and code nearest 735 MHz (REF in lock, and 2 and 5 %
                    early and late).
dtc, pd, refbuf     The detector bench (``benches/pdmux.py``) as it is, from a first band
                    near 700 MHz in each case (see Design failures).
counter             ``benches/counter.sp``
dac                 ``benches/dac.sp``
bias                ``benches/bias.sp``
outbuf              ``benches/outbuf.sp``
==================  ======================================================================

The ring runs give the band top and bottom, the select window and the overlap of bands 0 and 1.
They do not give the overlap of the other band pairs or the least fine span over all bands,
which the sign-off corners' sweeps show to lie at band 0 and, at tt and fast, at the step from
band 2 to band 3.

The bands either side of 735 MHz are read off a straight line of period against band through
bands 0 and 31. Over the first bands the period grows more slowly than that line, so at code 0
both chosen bands can run above 735 MHz (787.2 and 759.5 MHz at ``ff_hot_low``). The window
run takes the nearest of all measured runs, which was within 1 % of 735 MHz in every case but
``ss_cold``, where band 0 tops out at 775.4 MHz.

Results
-------

The ring, detector, DAC, bias and output buffer figures are from one ``make crossings`` run at
commit b415b83 (the rebuilt band bank and the arm latch with its time-out), on the schematic
with estimated wire loads, on a machine running other benches. Its counter runs failed on a
deck that still gave the multiplexer its earlier ports, so the counter figures are from
``python3 benches/crossings.py --block counter`` at 9e9fb14, whose ring core differs from
b415b83 only in the latch's failed-set pull-up. The complete tables are
``build/crossings/table.md`` of those runs.

The rows below are those of the specification that the ring and detector benches carry.

=======================  =======  =======  ==========  =========  ==========
Figure                   Limit    ss_cold  ff_hot_low  ss_rc_low  ff_rc_high
=======================  =======  =======  ==========  =========  ==========
fmin_mhz                 <= 380   90.3     291.5       348.2      91.0
fmax_mhz                 >= 735   818.1    1668.0      1288.0     1184.0
missing_edges            0        0        0           0          0
open_margin_ps           >= 50    104.1    182.5       113.5      217.4
close_margin_ps          >= 0     209.9    194.3       134.3      332.3
trim_ps (stretch)        >= 58.5  197.9    87.9        81.3       227.9
offset_ps (stretch)      <= 45    14.0     3.4         0.0        23.8
=======================  =======  =======  ==========  =========  ==========

Every row holds in every case. The goal on the trim range also holds across the crossings,
because the weakest trim (81.3 ps at ``ss_rc_low``) is 3.4 times the largest untrimmed offset
(23.8 ps at ``ff_rc_high``), against the 1.3 that the specification asks for. The band rows at
ss, 1.71 V, −40 °C (``band_high_cold``) and ff, 1.71 V, 125 °C (``band_low_hot``) are rows of
the sign-off run now, on the ``ring_top`` and ``ring_bottom`` benches.

Ring core
~~~~~~~~~

======================================  =======  ==========  =========  ==========
Figure                                  ss_cold  ff_hot_low  ss_rc_low  ff_rc_high
======================================  =======  ==========  =========  ==========
Band 31 at code 0 (MHz)                 90.3     291.5       348.2      91.0
Band 0 at code 1023 (MHz)               818.1    1668.0      1288.0     1184.0
Overlap of bands 0 and 1 (%)            60.4     76.1        77.6       52.8
Fine span at band 0 (%)                 27.5     15.8        12.8       28.1
Fine span at band 31 (%)                42.7     34.3        23.1       45.7
Missing OUT edges                       0        0           0          0
Open margin, REF less ARM (ps)          104.1    182.5       113.5      217.4
Close margin (ps)                       209.9    194.3       134.3      332.3
Multiplexer INJ / OSC to OUT (ps)       169 / 181  127 / 131  165 / 183  104 / 97
Band and code of the window runs        1, 1023  13, 1023    12, 1023   1, 0
Frequency of the window runs (MHz)      747.9    833.4       803.9      796.7
Lowest mean ICTRL (V)                   0.839    1.028       0.862      1.181
CPU (s)                                 176      224         205        215
======================================  =======  ==========  =========  ==========

The window runs take the measured run nearest 735 MHz, which lies 2 to 13 % above it here,
because the crossings measure only a few bands. The fine span shrinks where the bias current is
high (12.8 % at band 0 at ``ss_rc_low``), but the bands near band 0 are only 2 to 3 % apart
there, so bands 0 and 1 still overlap by 78 %.

Detector, DTC pair and reference buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============================  =========  ==========  =========  ==========
Figure                         ss_cold    ff_hot_low  ss_rc_low  ff_rc_high
=============================  =========  ==========  =========  ==========
Untrimmed offset, signed (ps)  +13.97     +3.41       +0.03      +23.76
Trim, reference side (ps)      197.9      87.9        81.3       227.9
Trim, osc side (ps)            222.7      90.3        83.5       257.7
DTC LSB (ps)                   1.66       0.70        0.65       1.91
t_mux INJ / OSC (ps)           174 / 186  129 / 132   170 / 189  106 / 95
DTC delay, REFB / OSC (ps)     507 / 549  251 / 258   321 / 342  372 / 394
Detector skew at balance (ps)  16.3       0.0         2.7        10.1
Longest latch decision (ps)    234        179         237        140
ARM ahead of REFB (ps)         138        186         114        231
Band and DAC code of the run   1, 703     14, 495     14, 592    3, 577
Ring frequency (MHz)           695.4      699.8       694.1      701.6
CPU (s)                        120        126         131        129
=============================  =========  ==========  =========  ==========

The DTC step follows the bias current, so the trim range and the LSB shrink to 55 to 60 % of
their typical size where the current is high (``ff_hot_low``, ``ss_rc_low``) and grow by a third
to a half where it is low. The offset stays positive in every case. At ``ff_rc_high`` it
reaches 23.8 ps, 13 codes of OTW, inside the 45 ps of the untrimmed-offset row.

Counter, DAC, bias and output buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========================================  ===========  ===========  ===========  ===========
Figure                                      ss_cold      ff_hot_low   ss_rc_low    ff_rc_high
==========================================  ===========  ===========  ===========  ===========
Counter t_set, 735 MHz (ps)                 147.2        84.0         113.5        85.7
Counter t_clear, 735 MHz (ps)               76.3         69.3         91.1         46.3
SEL rise, 20 to 80 % (ps)                   167.1        98.3         122.6        96.1
Highest clock counting right, N = 4 (MHz)   1750         2750         1750         3000
Counter check failures                      0            0            0            0
DAC I_MIN (uA)                              133.3        298.8        319.0        134.9
DAC I_FS (uA)                               66.2         151.0        160.5        68.1
DAC worst step error (LSB)                  0.09         0.58         1.14         0.19
DAC smallest step (LSB)                     0.98         0.92         0.84         0.81
ICTRL at code 0 / 1023 (V)                  0.88 / 0.84  1.12 / 1.03  0.96 / 0.86  1.23 / 1.18
DAC settling to 1 % (us)                    3.7          2.1          2.1          3.6
Bias reference current (uA)                 13.5         30.2         32.7         13.3
Supply at which the bias reaches 90 % (V)   1.46         1.45         1.49         1.48
Output buffer delay (ps)                    277.5        215.6        285.5        171.9
Output buffer rise / fall, 10 to 90 % (ps)  94 / 66      78 / 71      91 / 81      63 / 45
CPU, counter / DAC (s)                      59 / 49      74 / 37      66 / 46      82 / 166
==========================================  ===========  ===========  ===========  ===========

The counter passes every one of its checks in each case. Its slowest set (147 ps at
``ss_cold``) leaves 193 ps to the 340 ps that the select window allows at 735 MHz. The DAC
stays monotonic everywhere, and its worst step error reaches 1.14 LSB at ``ss_rc_low``, where
the units carry 1.6 times their typical current. The bias starts from the supply ramp in every
case.

Findings
--------

**The band bottom at ff, 1.71 V, 125 C is met with the rebuilt bank.** With the first bank band
31 at code 0 ran at 415.9 MHz there (run at 5aff151), above the 380 MHz of the band-low row and
the 400 MHz that N = 4 needs. The beta multiplier gives 30.2 uA there, 1.5 times its typical
current. The rebuilt bank's larger units against stages of twice the current bring band 31 to
291.5 MHz, and the band top at ``ss_cold`` rises from 775.4 to 818.1 MHz (``ring_top`` gives
813.2 MHz at 12ac957). The bias current's temperature slope is unchanged, so the fine span at
band 0 still shrinks where the current is high.

Design failures
---------------

- **Detector bench too slow to start at ss, -40 C.** The detector bench takes its first band
  from its sign-off corner. Started with the slow corner's band 4 at ``ss_cold``, the ring ran
  at about 450 MHz and gave two OSC edges before the first reference edge, where the bench
  needs four to aim it, so the bench stopped. The crossings call the bench's measurement with
  a first band of their own for each case, the band near 700 MHz at mid-scale in the ring
  runs of the same case (0, 14, 14 and 3 on the rebuilt bank, with the band step near 700 MHz
  of each case). The bench then moves its band and DAC code once, as it does at the sign-off
  corners.
- **Detector runs without the sign-off start-up file.** ngspice reads the start-up file of its
  working folder and otherwise the one that ``SPICE_USERINIT_DIR`` names. The detector bench
  runs in a folder without one, and a first full run left that variable unset, so its sessions
  ran without ``ngbehavior=hsa``. The untrimmed offset there read up to 2.1 ps lower (26.3
  against 28.4 ps at ``ff_rc_high``). The script now sets the variable for every bench, and
  the figures above come from the run after that change.

- **Counter bench on the earlier multiplexer ports.** The counter bench loads SEL with the
  ring's multiplexer, and after the multiplexer gained its S1 input the deck still gave it six
  ports, so every counter run at b415b83 stopped with "incomplete or empty netlist". The deck
  now drives S1 from an inverter on its CLK, as the first ring stage does from OUT.

What was not run
----------------

- The ring's full 64-run sweep, so overlaps other than bands 0 and 1 and the least fine span
  over all bands are not measured in the crossed cases.
- Mismatch samples, the model, the noise budget and the closed loop on transistors.
- Any drawn or extracted netlist, because the ring core layout is not drawn yet.
