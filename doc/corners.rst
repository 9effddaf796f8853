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
                    either side of 735 MHz at each code, then one injected select-window run
                    at N = 7 at the band and code nearest 735 MHz, with REF at the ring's own
                    frequency over 7.
dtc, pd, refbuf     The detector bench (``benches/pdmux.py``) as it is, from a first band
                    near 700 MHz in each case (see Design failures).
counter             ``benches/counter.sp``
dac                 ``benches/dac.sp``
bias                ``benches/bias.sp``
outbuf              ``benches/outbuf.sp``
==================  ======================================================================

The ring runs give the band top and bottom, the select window and the overlap of bands 0 and 1.
They do not give the overlap of the other band pairs or the least fine span over all bands.
The sign-off corners' sweeps on this bank put the least fine span at band 0 and the largest band
step at code 0 from band 1 to band 2.

The bands either side of 735 MHz are read off a straight line of period against band through
bands 0 and 31. Over the first bands the period grows more slowly than that line, so both
chosen bands can run above 735 MHz (784.0 and 742.7 MHz at code 0 at ``ff_hot_low``). The
window run takes the nearest of all measured runs. That run was within 1.3 % of 735 MHz at
``ff_hot_low`` and ``ss_rc_low``, but 2.8 % below it at ``ss_cold`` and 3.4 % above it at
``ff_rc_high``, where the band steps near band 0 are 15 to 19 %.

Results
-------

The figures are from one ``python3 benches/crossings.py`` run of the working tree after commit
15293f6 with the rebuilt bottom-plate bank, on the schematic with estimated wire loads, on a
machine running other benches. Its cells are those committed at 6032ff0. Every bench passed
in every case, and the complete table is ``build/crossings/table.md`` of that run.

The rows below are those of the specification that the ring and detector benches carry. The
crossings measure the overlap of bands 0 and 1 only, so the overlap row covers that pair alone.

==============================  =======  =======  ==========  =========  ==========
Figure                          Limit    ss_cold  ff_hot_low  ss_rc_low  ff_rc_high
==============================  =======  =======  ==========  =========  ==========
fmin_mhz                        <= 380   86.8     322.1       278.6      110.7
fmax_mhz                        >= 735   830.1    1654.0      1271.0     1203.0
overlap_pct, bands 0 and 1      >= 10    37.2     50.3        47.3       32.7
open_margin_ps                  >= 0     297.0    376.2       335.2      370.9
close_margin_ps                 >= 0     402.7    439.8       363.4      470.6
trim_ps (stretch)               >= 58.5  198.0    87.8        81.4       227.6
offset_ps (stretch)             <= 45    15.8     0.4         0.8        27.8
==============================  =======  =======  ==========  =========  ==========

Every row holds in every case. The goal on the trim range also holds across the crossings,
because the weakest trim (81.4 ps at ``ss_rc_low``) is 2.9 times the largest untrimmed offset
(27.8 ps at ``ff_rc_high``), against the 1.3 that the specification asks for. The band rows at
ss, 1.71 V, −40 °C (``band_high_cold``) and ff, 1.71 V, 125 °C (``band_low_hot``) are rows of
the sign-off run now, on the ``ring_top`` and ``ring_bottom`` benches. The missing-edge and
arm-margin rows stay pending with the arm latch, so the crossings do not measure them.

Ring core
~~~~~~~~~

=========================================  =======  ==========  =========  ==========
Figure                                     ss_cold  ff_hot_low  ss_rc_low  ff_rc_high
=========================================  =======  ==========  =========  ==========
Band 31 at code 0 (MHz)                    86.8     322.1       278.6      110.7
Band 0 at code 1023 (MHz)                  830.1    1654.0      1271.0     1203.0
Overlap of bands 0 and 1 (%)               37.2     50.3        47.3       32.7
Fine span at band 0 (%)                    26.9     14.6        11.7       27.5
Fine span at band 31 (%)                   38.6     28.7        24.3       40.7
Open margin, REF less SEL (ps)             297.0    376.2       335.2      370.9
Close margin (ps)                          402.7    439.8       363.4      470.6
Band and code of the window run            1, 1023  9, 0        9, 1023    3, 1023
Frequency of the window run (MHz)          714.7    742.7       744.5      759.9
Lowest mean ICTRL (V)                      0.839    1.028       0.862      1.181
CPU (s)                                    72       112         120        126
=========================================  =======  ==========  =========  ==========

The first bands of the detector bench come from one ring sweep session of each case at DAC
code 512 over bands 0 to 23 (0 to 11 at ``ff_rc_high``), of the same tree as the run above.

=========================================  =======  ==========  =========  ==========
Figure, DAC code 512                       ss_cold  ff_hot_low  ss_rc_low  ff_rc_high
=========================================  =======  ==========  =========  ==========
Band nearest 700 MHz                       0        13          9          3
Its frequency (MHz)                        748.1    686.9       692.2      666.7
Step to the next band there (%)            17.4     4.8         5.4        15.1
Step from band 0 to band 1 (%)             17.4     7.3         6.3        19.0
Largest step over the bands run (%)        17.4     8.7         7.8        19.0
=========================================  =======  ==========  =========  ==========

Each unit of the bottom-plate bank is seen in full, so the step from band 0 to band 1 is 17 to
19 % where the bias current is low (``ss_cold``, ``ff_rc_high``) and 6 to 7 % where it is high.
Bands 0 and 1 overlap by 33 to 50 %, down from 53 to 78 % on the bank before, and still well
above the 10 % of the overlap row. The fine span shrinks where the bias current is high
(11.7 % at band 0 at ``ss_rc_low``), but the band steps shrink with it. Where the current is
high the largest step is the one from band 3 to band 4.

Detector, DTC pair and reference buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============================  =========  ==========  =========  ==========
Figure                         ss_cold    ff_hot_low  ss_rc_low  ff_rc_high
=============================  =========  ==========  =========  ==========
Untrimmed offset, signed (ps)  +15.79     +0.42       +0.82      +27.77
Trim, reference side (ps)      198.0      87.8        81.4       227.6
Trim, osc side (ps)            222.1      90.4        83.5       259.5
DTC LSB (ps)                   1.65       0.70        0.65       1.92
t_mux INJ / OSC (ps)           173 / 187  128 / 136   169 / 188  106 / 101
DTC delay, REFB / OSC (ps)     505 / 549  251 / 262   319 / 341  371 / 402
OSC rise, 10 to 90 % (ps)      330        398         373        445
Detector skew at balance (ps)  15.0       2.9         2.0        7.4
Longest latch decision (ps)    237        173         232        148
ARM ahead of REFB (ps)         113        176         103        225
Band and DAC code of the run   1, 879     13, 588     9, 567     2, 201
Ring frequency (MHz)           690.9      696.8       695.6      699.7
CPU (s)                        162        141         147        123
=============================  =========  ==========  =========  ==========

The DTC step follows the bias current. Where the current is high (``ff_hot_low``,
``ss_rc_low``) the trim range shrinks to 54 to 58 % of the 151.0 ps that the detector note gives
at tt, and where it is low it grows by a third to a half. The LSB follows. The offset stays
positive in every case. At ``ff_rc_high`` it reaches 27.8 ps, 14.5 DTC LSB, inside the 45 ps of
the untrimmed-offset row. Against the run on the bank before, which ran other bands and codes,
the offset rose by 4.0 ps at ``ff_rc_high``, 1.8 ps at ``ss_cold`` and 0.8 ps at ``ss_rc_low``,
and fell by 3.0 ps at ``ff_hot_low``.

The detector bench moves the band by its default step of 8.5 % when it is given a first band of
its own. That is about half the band step at ``ss_cold`` and ``ff_rc_high``, so there the bench
moved from band 0 to band 1 and from band 3 to band 2, and the DAC code then brought the ring to
690.9 and 699.7 MHz, inside the bench's 650 to 750 MHz.

Counter, DAC, bias and output buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========================================  ===========  ===========  ===========  ===========
Figure                                      ss_cold      ff_hot_low   ss_rc_low    ff_rc_high
==========================================  ===========  ===========  ===========  ===========
Counter t_set, 735 MHz (ps)                 177.5        103.4        133.2        107.0
Counter t_clear, 735 MHz (ps)               83.0         79.8         103.3        53.7
SEL rise, 20 to 80 % (ps)                   225.2        134.9        164.8        132.9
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
CPU, counter / DAC (s)                      61 / 57      71 / 54      50 / 42      70 / 158
==========================================  ===========  ===========  ===========  ===========

The counter passes every one of its checks in each case. Its slowest set (177.5 ps at
``ss_cold``) leaves 162.5 ps to the 340 ps that the select window allows at 735 MHz. The
counter bench loads SEL with the first multiplexer again, and its set times equal those of the
run at 5aff151 that the counter note gives, 19 to 30 ps slower than with the arm latch. The DAC
stays monotonic everywhere, and its worst step error reaches 1.14 LSB at ``ss_rc_low``, where
the units carry 1.6 times their typical current. The bias starts from the supply ramp in every
case. The DAC, bias and output buffer figures equal those of the run on the bank before, as
none of their decks holds the ring core.

Findings
--------

**The bottom-plate bank keeps both band ends.** Band 31 at code 0 runs at 322.1 MHz at
``ff_hot_low``, 57.9 MHz under the 380 MHz of the band-low row (291.5 MHz on the bank before),
and band 0 at full code runs at 830.1 MHz at ``ss_cold``, 95.1 MHz above 735 MHz (818.1 MHz on
the bank before). The starve copies of 9:4 and 7:4 of ICTRL carry the top against the switches'
drains and the keepers. The bias current's temperature slope is unchanged, so the fine span at
band 0 still shrinks where the current is high, to 11.7 % at ``ss_rc_low``.

Design failures
---------------

- **Detector bench too slow to start at ss, -40 C.** The detector bench takes its first band
  from its sign-off corner. On an earlier bank, started with the slow corner's band 4 at
  ``ss_cold``, the ring ran at about 450 MHz and gave two OSC edges before the first reference
  edge, where the bench needs four to aim it, so the bench stopped. On this bank the slow
  corner's band is 4 again, and at ``ss_cold`` it runs at 424.1 MHz at code 512. The crossings
  call the bench's measurement with a first band of their own for each case, the band nearest
  700 MHz at code 512 in the ring runs of the same case (0, 13, 9 and 3 on the bottom-plate
  bank). The bench then moves its band and DAC code once, as it does at the sign-off corners.
- **Detector runs without the sign-off start-up file.** ngspice reads the start-up file of its
  working folder and otherwise the one that ``SPICE_USERINIT_DIR`` names. The detector bench
  runs in a folder without one, and a first full run left that variable unset, so its sessions
  ran without ``ngbehavior=hsa``. The untrimmed offset there read up to 2.1 ps lower (26.3
  against 28.4 ps at ``ff_rc_high``). The script now sets the variable for every bench.
- **Counter bench on the earlier multiplexer ports.** The counter bench loads SEL with the
  ring's multiplexer, and after the multiplexer gained its S1 input the deck still gave it six
  ports, so every counter run at b415b83 stopped with "incomplete or empty netlist". The deck
  then drove S1 from an inverter on its CLK, and it went back to six ports with the first
  multiplexer.

What was not run
----------------

- The ring's full 64-run sweep, so overlaps other than bands 0 and 1 and the least fine span
  over all bands are not measured in the crossed cases.
- Select-window runs with the reference early or late, so missing OUT edges are not counted.
- Mismatch samples, the model, the noise budget and the closed loop on transistors.
- Any drawn or extracted netlist, because the ring core layout is not drawn yet.
