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
                    either side of 735 MHz at each code, then the injected select-window
                    run at N = 7 at the band and code nearest 735 MHz.
dtc, pd, refbuf     The detector bench (``benches/pdmux.py``) as it is, from a first band
                    near 700 MHz in each case (see Design failures).
counter             ``benches/counter.sp``
dac                 ``benches/dac.sp``
bias                ``benches/bias.sp``
outbuf              ``benches/outbuf.sp``
==================  ======================================================================

The ring runs take about 40 % of the CPU time of the 64-run sweep. They give the band top
and bottom, the select window and the overlap of bands 0 and 1, which have the largest band
step (10.9 % at tt). They do not give the overlap of the other band pairs or the least fine
span over all bands.

The bands either side of 735 MHz are read off a straight line of period against band through
bands 0 and 31. Over the first bands the period grows more slowly than that line, so at code 0
both chosen bands can run above 735 MHz (787.2 and 759.5 MHz at ``ff_hot_low``). The window
run takes the nearest of all measured runs, which was within 1 % of 735 MHz in every case but
``ss_cold``, where band 0 tops out at 775.4 MHz.

Results
-------

All figures are from one ``make crossings`` run at commit 5aff151 (arm latch in the
multiplexer, DAC cells that decode in their switches) on the schematic with estimated wire
loads, on a machine running two other benches (40 minutes of wall time, 69 CPU minutes). The
complete table is ``build/crossings/table.md`` of that run. An earlier run at 727f919, on the
older multiplexer and DAC cells, gave the same findings.

The rows below are those of the specification that the ring and detector benches carry.

===================  =======  =======  ==========  =========  ==========
Figure               Limit    ss_cold  ff_hot_low  ss_rc_low  ff_rc_high
===================  =======  =======  ==========  =========  ==========
fmin_mhz             <= 380   102.9    415.9       363.9      130.4
fmax_mhz             >= 735   775.9    1649.0      1293.0     1106.0
open_margin_ps       >= 0     250.2    418.2       357.1      393.2
close_margin_ps      >= 0     362.9    468.0       390.2      510.4
trim_ps (stretch)    >= 58.5  198.0    87.8        81.4       227.7
offset_ps (stretch)  <= 45    18.4     2.4         2.2        27.4
===================  =======  =======  ==========  =========  ==========

Every row holds except the band bottom at ``ff_hot_low`` (see Findings). The goal on the trim
range also holds across the crossings, because the weakest trim (81.4 ps at ``ss_rc_low``) is
3.0 times the largest untrimmed offset (27.4 ps at ``ff_rc_high``), against the 1.3 that the
specification asks for.

Ring core
~~~~~~~~~

======================================  =======  ==========  =========  ==========
Figure                                  ss_cold  ff_hot_low  ss_rc_low  ff_rc_high
======================================  =======  ==========  =========  ==========
Band 31 at code 0 (MHz)                 102.9    415.9       363.9      130.4
Band 0 at code 1023 (MHz)               775.9    1649.0      1293.0     1106.0
Overlap of bands 0 and 1 (%)            51.0     63.1        60.1       46.6
Fine span at band 0 (%)                 29.0     18.0        14.9       29.7
Fine span at band 31 (%)                39.2     31.1        26.6       41.4
Select window open margin, N = 7 (ps)   250.2    418.2       357.1      393.2
Select window close margin, N = 7 (ps)  362.9    468.0       390.2      510.4
Band and code of the window run         0, 1023  20, 1023    14, 1023   1, 0
Frequency of the window run (MHz)       775.9    734.2       742.8      729.2
Lowest mean ICTRL (V)                   0.839    1.028       0.862      1.181
CPU (s)                                 225      343         300        299
======================================  =======  ==========  =========  ==========

At ``ss_cold`` band 0 tops out at 775.9 MHz, so the window run is at that frequency rather
than at 735 MHz. The ``ring_top`` bench gave 775.66 MHz there in the clean-clone run at
d8464f0. The fine span shrinks where the bias current is high
(14.9 % at band 0 at ``ss_rc_low``), but bands 0 and 1 still overlap by 60 % there.

Detector, DTC pair and reference buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============================  =========  ==========  =========  ==========
Figure                         ss_cold    ff_hot_low  ss_rc_low  ff_rc_high
=============================  =========  ==========  =========  ==========
Untrimmed offset, signed (ps)  +18.40     +2.43       +2.16      +27.42
Trim, reference side (ps)      198.0      87.8        81.4       227.7
Trim, osc side (ps)            222.9      90.3        83.6       259.7
DTC LSB (ps)                   1.66       0.70        0.65       1.92
t_mux INJ / OSC (ps)           147 / 165  108 / 116   146 / 168  88 / 82
DTC delay, REFB / OSC (ps)     505 / 555  251 / 262   319 / 345  371 / 400
Detector skew at balance (ps)  13.8       1.0         1.5        7.5
Longest latch decision (ps)    268        166         251        143
code_balance_ps                0.00       0.00        0.00       0.00
Band and DAC code of the run   0, 560     18, 524     14, 637    3, 719
Ring frequency (MHz)           695.9      694.9       687.6      695.8
CPU (s)                        358        364         342        328
=============================  =========  ==========  =========  ==========

The DTC step follows the bias current, so the trim range and the LSB shrink to 55 to 60 % of
their typical size where the current is high (``ff_hot_low``, ``ss_rc_low``) and grow by a third
to a half where it is low. The offset stays positive in every case. At ``ff_rc_high`` it
reaches 27.4 ps, 15 codes of OTW, inside the 45 ps of the untrimmed-offset row.

Counter, DAC, bias and output buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========================================  ===========  ===========  ===========  ===========
Figure                                      ss_cold      ff_hot_low   ss_rc_low    ff_rc_high
==========================================  ===========  ===========  ===========  ===========
Counter t_set, 735 MHz (ps)                 177.5        103.4        133.2        107.0
Counter t_clear, 735 MHz (ps)               83.0         79.8         103.3        53.7
SEL rise, 20 to 80 % (ps)                   225.2        134.9        164.8        132.9
armb lead on the falling edge (ps)          289.2        400.4        297.4        446.5
Highest clock counting right, N = 4 (MHz)   1750         2750         1750         3000
Counter check failures                      0            0            0            0
DAC I_MIN (uA)                              133.3        298.8        319.0        134.9
DAC I_FS (uA)                               66.2         151.0        160.5        68.1
DAC worst step error (LSB)                  0.09         0.58         1.14         0.19
DAC smallest step (LSB)                     0.98         0.92         0.84         0.81
ICTRL at code 0 / 1023 (V)                  0.88 / 0.84  1.12 / 1.03  0.96 / 0.86  1.23 / 1.18
DAC settling to 1 % (us)                    3.7          2.1          2.2          3.6
Bias reference current (uA)                 13.5         30.2         32.7         13.3
Supply at which the bias reaches 90 % (V)   1.46         1.45         1.49         1.48
Output buffer delay (ps)                    277.5        215.6        285.5        171.9
Output buffer rise / fall, 10 to 90 % (ps)  94 / 66      78 / 71      91 / 81      63 / 45
CPU, counter / DAC (s)                      145 / 173    228 / 147    132 / 130    180 / 449
CPU, bias / buffer (s)                      1 / 2        1 / 2        1 / 2        1 / 2
==========================================  ===========  ===========  ===========  ===========

The counter passes every one of its checks in each case. Its slowest set (178 ps at
``ss_cold``) leaves 162 ps to the 340 ps that the select window allows at 735 MHz. The SEL
edges are faster than in the earlier run, because the arm latch's SEL devices are smaller than
the INJ NAND's that SEL drove before. The DAC
stays monotonic everywhere. Its worst step error reaches 1.14 LSB at ``ss_rc_low``, where the
units carry 1.6 times their typical current. The bias starts from the supply ramp in every
case. The CPU times of each bench are in the tables. The DAC takes longest at ``ff_rc_high``
(449 s), because the DC sweep steps gmin at every code there.

Findings
--------

**The ring can't reach 400 MHz at ff, 1.71 V, 125 C.** Band 31 at code 0 runs at 415.9 MHz,
above the 380 MHz of the band-low row and above the 400 MHz that N = 4 needs, so N = 4 can't
lock there. The beta multiplier gives 30.2 uA in this case, 1.5 times its typical current,
because its PTAT rise with temperature is no longer cancelled by a high resistor. The DAC
follows it to 298.8 uA at code 0, and the hot die slows the ring by less than the extra
current speeds it up. At the fast corner (ff, -40 C, low passives) the bias gives 20.2 uA and
band 31 runs at 279.4 MHz.

A fix has to lower the slowest frequency without losing the band top at ``ss_cold``
(775.4 MHz against 735 MHz). Three ways are open:

- Move DAC current from I_MIN to I_FS. We ran the ring bench's sweep decks outside the
  repository on a copy of each case's ``cells.spice`` whose DAC has I_MIN made of eight
  reference diodes instead of ten and the unit mirror at 7:4 instead of 5:4 (160 to 300 uA at
  tt). Band 31 at code 0 then ran at 354.0 MHz at ``ff_hot_low``, and band 0 at code 1023 kept
  its top at ``ss_cold`` (775.0 MHz). The fine span at band 0 there grew from 29 to 50 %.
- A bias current with a smaller temperature slope, as tried with a Vgs/R term (see the note
  *Bias, fine-tune DAC and output buffer*, Open points).
- A larger band bank, so that band 31 holds more capacitance.

Each of these changes the ring's tuning at every corner. The first widens the fine span and
raises the DAC's frequency step by a factor of 1.4, which moves the integral path's gain and
the model's crossover. The third also moves the band steps that the logic's band-step table
and the band bank fault patch are written for. None of them can be judged on the ring bench
alone, so the crossing is listed as open and not mended here.

Design failures
---------------

- **Detector bench too slow to start at ss, -40 C.** The detector bench takes its first band
  from its sign-off corner. Started with the slow corner's band 4 at ``ss_cold``, the ring ran
  at about 450 MHz and gave two OSC edges before the first reference edge, where the bench
  needs four to aim it, so the bench stopped. The crossings call the bench's measurement with
  a first band of their own for each case, the band near 700 MHz at mid-scale in the ring
  runs of the same case (0, 18, 14 and 3). The bench then moves its band and DAC code once,
  as it does at the sign-off corners.
- **Detector runs without the sign-off start-up file.** ngspice reads the start-up file of its
  working folder and otherwise the one that ``SPICE_USERINIT_DIR`` names. The detector bench
  runs in a folder without one, and a first full run left that variable unset, so its sessions
  ran without ``ngbehavior=hsa``. The untrimmed offset there read up to 2.1 ps lower (26.3
  against 28.4 ps at ``ff_rc_high``). The script now sets the variable for every bench, and
  the figures above come from the run after that change.

What was not run
----------------

- The ring's full 64-run sweep, so overlaps other than bands 0 and 1 and the least fine span
  over all bands are not measured in the crossed cases.
- Mismatch samples, the model, the noise budget and the closed loop on transistors.
- Any drawn or extracted netlist, because the ring core layout is not drawn yet.
