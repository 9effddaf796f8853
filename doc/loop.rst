Closed loop on transistors
==========================

The ``loop`` bench runs the whole loop with every analog block as transistors and the logic
co-simulated. ``analog/jarim_analog.spice`` holds the eight blocks, their estimated wire loads and
one kit ``sky130_fd_sc_hd__buf_2`` on every logic output. The bench deck
(``benches/loop_deck.py``) adds the supplies, the 150 fF clock-spine load, a reference with 60 ps
edges behind 50 ohm, the detector's input noise, and ``jarim_ctrl`` through d_cosim and Verilator
with ADC and DAC bridges. The buffers sit on a supply of their own, so the analog power excludes
them.

Sequence
--------

The bench runs at one corner, in this order. Every run is its own, made from the corner's header
and netlist that signoff hands the bench; nothing is read from another bench.

#. The lean band law (``benches/lean_ring.py``, 12 ring runs) and the detector bench run side by
   side. ``model/fit.py`` turns them into the model's parameters.
#. The band whose line reaches the lock frequency nearest mid-scale, and its code there, start
   three runs side by side: the noise budget (``model/budget.py``), a 300 ns probe of the ring
   injected at that code, whose mean NBIAS over its last 100 ns starts the DAC's filtered bias in
   the local fit, and the local fit.
#. Local fit. In the closed-loop deck with the logic held, the ring runs at two codes 64 LSB
   apart around the preset code, side by side: 8 reference cycles with injection on (GATE low),
   then 3 free-running. Each run records REFB, CLKOUT, OUT, OSC, PDCLK and PDDATA. The
   free-running periods give the band's line near the lock code, which replaces that band's line
   in the parameters. The first three periods after the replaced edge at OUT, less the
   free-running period and interpolated to a replaced-cycle error of zero, go into the parameters
   as ``injected_period_error_ps``, with their change with the edge's move. When the code of zero
   injected error lies more than 8 codes outside the pair, the pair is run again around it,
   because the error bends over the 150 ps that a pair spans.

   Over the last 4 injected cycles of each run the fit also takes the detector's pin skew (PDDATA
   less PDCLK for the edges it compares), the replaced-cycle error at OUT and at CLKOUT, and the
   ring's window delay. The window delay is the time from the OUT edge before the replaced one to
   the OSC edge that the multiplexer blocks, less the time from a free-running OUT edge to the
   next OSC edge in the run's free cycles. Along the line through the two codes, the error at
   which the skew reaches the detector bench's ``pd_skew_ps`` is the transistor loop's detector
   balance at OTW 0 (``transistor_balance_error_ps``, at CLKOUT). The window delay there
   (``window_delay_ps``) and CLKOUT's error less OUT's there (``outbuf_extra_ps``) go into the
   parameters as they are. The detector's offset then moves at every OTW by what the model's
   equations need to put its balance at OTW 0 and DBT 0 on the transistors'
   (``detector_offset_change_ps``, a late replaced edge positive). ``model_balance_before_ps`` is
   the balance of the model as it was, with its memory taken at CLKOUT and none of these terms,
   ``detector_balance_gap_ps`` the transistor balance less it, and ``model_balance_after_ps`` the
   model's balance with them (behavioural model note, Detector balance).
#. ``model/run.py`` runs the behavioural loop at N = 7 from that band and code through both
   calibration steps at the budget's detector timing noise (the fallback bench holds OTW at its
   preset of 0 and DBT at 0). The codes it settles at (band, integral accumulator, OTW, DBT)
   start the transistor runs as they are.
#. The lock run starts once on transistors from those codes, with the DAC's filtered bias at the
   probe's NBIAS, as one interactive ngspice session, and runs until it has settled (below). It
   measures 10 cycles and then steps the reference 50 ps late for 11 more cycles.
   ``start_error_ps`` states the start: the mean replaced-cycle error of trace cycles 8 to 11,
   once the ring has started and injection holds it.
#. Beside it, two step-one runs of 42 cycles start with OTW 32 codes above and 32 codes below
   the model's, each from the code at which the model, with that OTW held, settles on the local
   fit's band line.
#. ``meas.loopfig`` takes ``spo_ps``, ``spur_dbc`` and ``power_mw`` from the 10 measured
   cycles, and ``meas.trace`` reads the logic's trace for the correction after the step and step
   one.

The ``fallback`` bench runs the same steps with the calibration off and no step at every corner,
and prints the offset and the spur of its settled lock run.

Every ngspice log is searched for "Timestep too small", "simulation(s) aborted" and "Error", and
every waveform must reach its stop time. Either fails the bench.

Settled lock run
----------------

The specification asks for the closed loop on transistors to run from preset codes with a phase
error until it has settled. The lock run starts once from the model's band, code, OTW and DBT, and
no search on the transistor deck chooses the start.

The bench drives the run through an interactive ngspice session. It runs to trace cycle 33, then
one cycle at a time, and at each look applies the settle test of ``meas.trace`` to every 16-cycle
window from trace cycle 8 on, and to the 10 cycles after it:

* out of reset, lock asserted, one band, one DBT, no gated cycle and detector calls of both signs;
* the detector's duty within 3/16 of the duty that balances DBT, 0.5 + DBT/256;
* the duty of each half of the window within 3/8 of that balance, so that a drift the integral
  path can't follow, which carries the duty from one side to the other, fails;
* the code's trend over the window within 0.25 LSB.

The 10 cycles after the first window that passes, and whose 10 cycles after it pass the same test
as a window of their own, are measured, since the first window that passes a noisy test tends to
lie at its bound (``measured_settled`` prints that verdict again from the trace). The reference is a PULSE source,
and a quarter into the next cycle the session lengthens its delay by 50 ps, so every later edge
comes 50 ps late for 11 cycles, as the step of the batch decks' PWL reference does. A run whose
window has not closed by trace cycle 105, with its 10 cycles after it, prints ``settled = 0``, the cycles it ran
(``settle_cycles``) and how far its last window was from balance (``unsettled_duty_error``,
``unsettled_trend_lsb``), and no offset, spur or power, so those rows fail. A settled run prints
``settle_cycles`` as the trace cycles from the start to the end of its window.
``start_code_error_lsb`` is the mean code over the measured cycles less the code the run started
from, in DAC LSB.

The settle limit bounds the run's cost. At the tracking gain the integral path moves the code by
about 1/32 LSB a cycle, and a start far enough from the balance holds one detector sign until
loss of lock trips, after which the loop re-acquires at 4 LSB a sample for 256 cycles, far beyond
what a transistor run can afford. The settle test needs lock asserted, so such a run fails.

``--start-offset-lsb`` starts the lock run that many LSB above the model's code. It is a bench
option for showing that the settled balance does not hang on where the run starts.

Lock, step and step one
-----------------------

``locked`` is 1 when the model's settling run ended locked, the lock run settled, the measured
cycles passed the settle test, and, over those 10 transistor cycles, every reference cycle holds exactly N output periods, the logic's lock flag stays
asserted, and the replaced cycle's period error stays within 30 ps, and when the logic corrects the
reference step with the right sign. The replaced cycle is the output period that ends on the first
output edge after a reference edge, and its error is that period less the mean of the other N − 1
periods of the same reference cycle.

The correction of the step is read from the logic. In the cycle of the first late reference edge
the detector must call the ring early, and two trace cycles later, the pipelined integral path's
lag, the printed code must have moved nearer to the step of an early call than to that of a call
of the other sign (``step_code_right``). At the tracking gain an early call moves the code by
(DBT - 128)/64 units of 1/64 LSB and the other call by (DBT + 128)/64, so at DBT 95 the right move
is -0.52 units, which the printed code may show as none, and the wrong one +3.48. An integral path
of reversed sign makes the wrong move, as the tests of ``meas.trace`` show.

``step_error_pct`` compares the replaced-cycle error of the step cycle and the 9 cycles after it,
less its mean over the 5 cycles before the step, with the model's step run. The figure is the
largest difference as a share of the model's peak.

``spo_stderr_ps`` is the standard error of ``spo_ps``, the sample standard deviation of the 10
replaced-cycle errors over the square root of 10.

Step one acts on transistors in the two runs beside the lock run, each started in step one with
DBT 0 and OTW 32 codes (about 35 ps at tt) off the model's, from the code that balances that OTW
in the model, as the integral path would have after the hold-off that follows a move. Each run is
an interactive session that looks at the trace every 4 cycles from trace cycle 24 and stops at
the look after its first OTW move, or at trace cycle 109. The logic gates only once the loop has
settled, so a start code that the model puts off the transistor balance costs cycles of slewing at
about 1/32 LSB a cycle before the first gate. ``step_one_right`` is 1 when the run started above
moves OTW down, the run started below moves it up, and each first move comes when the sum of its
post-gate signs reaches three and goes the way that sum says. The post-gate sample is the
detector's call in the cycle after a gated reference edge.

Detector noise
--------------

ngspice leaves device noise out of a transient, and a noiseless detector keeps its sign until the
ring has moved far enough to balance DBT. The transistor runs therefore carry the loop's random
timing error at the detector as a source in series with its DATA input, which the bench writes
into its own copy of the top level. Its size is the noise budget's ``detector_total_sigma_ps`` at
the corner (the detector's own noise, the reference buffer's twice, and the ring's jitter over N
periods, added in power) times the slew of the DATA edge that the budget measures, so that one
figure serves the model's runs, the transistor runs and the logic bench. It holds one normal
sample each reference cycle (fixed seed), changed 4.5 ns after each reference rise, away from the
detector's aperture. No random-jitter figure comes from these runs. At tt the budget gives
2.592 ps and 9.11 mV/ps, 23.6 mV rms at DATA (``detector_sigma_ps``, ``detector_noise_mv``).

Results
-------

The single start ran as ``signoff sim signoff/jarim.toml loop`` at tt, slow and fast on clones of
the tree that took the DAC bypass's dummy out and holds the settle test over the measured cycles
(schematic, model where named), and at fast once more with ``--start-offset-lsb 0.25`` (a clone
with that option on the ``loop`` bench). Four runs shared the 8 cores with other work, so their
``cpu_s`` is above a run alone.

==============================  ==============  ==============  ==============  ==============
Figure                          tt              slow            fast            fast, +0.25 LSB
==============================  ==============  ==============  ==============  ==============
detector_sigma_ps (model)       1.681           1.806           1.787           1.787
detector_balance_gap_ps         3.133           6.539           -1.050          -1.050
model OTW, DBT                  6, 36           6, 33           6, 51           6, 51
start code (LSB)                524.20          635.89          404.56          404.81
start_error_ps                  +3.45           +2.72           -1.80           -0.50
settled, settle_cycles          1, 24           1, 49           1, 65           1, 65
start_code_error_lsb            -0.03           -0.76           +0.82           +0.97
measured_settled                1               1               1               1
spo_signed_ps                   +3.189          +1.571          +2.398          +2.584
spo_stderr_ps                   0.445           0.165           0.128           0.240
spur_dbc                        -55.65          -58.23          -49.01          -48.64
power_mw                        3.011           2.788           3.360           3.360
bias_step_mv                    -0.0117         +0.0255         -0.0227         -0.0081
step_error_pct                  4.96            5.74            11.36           9.60
step_code_right                 1               1               1               1
step_one_right                  1               1               1               1
locked                          1               1               1               1
cpu_s                           1572            1678            1895            1898
==============================  ==============  ==============  ==============  ==============

Every lock run settled from the model's codes without a restart and met every loop row. The two
fast starts give the same verdicts, and their offsets differ by 0.186 ps against three times their
combined standard error, 0.82 ps. Step one moved OTW toward balance from both sides at every
corner, each first move on three post-gate signs of one kind, the slowest at slow from above in
trace cycle 78. The step moved the DAC's filtered bias by more than 0.02 mV at slow and fast
(``bias_step_move`` in ``signoff/pending``).

The ``fallback`` bench's transistor loop at tt, on the same start with OTW and DBT at 0, settled
59 cycles from the start (start error +9.79 ps, measured cycles passing the settle test) and gave
+10.695 ± 0.444 ps and -41.76 dBc in 1383 CPU s (``signoff sim signoff/jarim.toml fallback
--corner tt`` on a clone of the tree that added the model's cold start from the supply ramp,
schematic). On the tree that brought the local DTC bias it settled 66 cycles from the start (start error +7.78 ps) and gave
+10.794 ps and -42.55 dBc in 1140 CPU s (``signoff sim signoff/jarim.toml fallback --corner tt``,
schematic).

The first single-start runs, on the DAC with the bypass's dummy and the settle test over the
window alone (``signoff sim`` at tt and fast on the tree that brought the local DTC bias,
schematic), gave +5.065 and +1.665 ps, -50.24 and -52.18 dBc, 10.23 and 11.01 % and a filtered
bias move of 3 and 8 uV, locked at both corners.

The earlier lock run, which restarted inside its bias run, ran as ``signoff sim signoff/jarim.toml loop`` at
tt, slow and fast on the working tree that became commit 1467686 (schematic, model where named),
and at fast once more with ``--start-offset-lsb 0.25`` (a scratch copy of the configuration with
that option on the ``loop`` bench). Four runs shared the 8 cores, so their ``cpu_s`` is above a
run alone.

==============================  ==============  ==============  ==============  ==============
Figure                          tt              slow            fast            fast, +0.25 LSB
==============================  ==============  ==============  ==============  ==============
detector_sigma_ps (model)       2.577           2.823           2.432           2.432
model OTW, DBT                  7, 70           2, 85           9, 31           9, 31
code at cycle 25 (LSB)          493.83          542.61          400.75          400.75
loop_bias_mv                    781.72          776.48          786.34          786.34
running_error_ps                +3.54           +4.81           +4.25           +4.25
detector_balance_ps             -1.45           +6.28           -2.98           -2.98
balance_error_ps                +0.49           +9.00           -2.23           -2.23
restart code (LSB)              492.25          545.19          397.70          397.95
settled, settle_cycles          1, 29           0, 56           1, 29           1, 31
start_code_error_lsb            -0.01                           +0.51           +0.55
spo_signed_ps                   +2.352                          -1.204          +1.695
spur_dbc                        -59.26                          -59.36          -51.76
power_mw                        2.532                           2.809           2.809
step_error_pct                  10.17                           20.05           14.49
step_code_right                 1                               1               1
step_one_right                  1               1               1               1
locked                          1               0               1               1
cpu_s                           1401            1334            1636            1651
==============================  ==============  ==============  ==============  ==============

At slow the detector called the ring slow in 34 of the 41 cycles after the restart while the
code rose from 545.19 to 546.70 LSB, and the logic dropped lock at trace cycle 91 and
re-acquired. With DBT at 85 the integral path raises the code by 0.052 LSB a cycle and lowers it
by 0.011, and a calibrated lock at large DBT drops itself on a run of the favoured sign (design
review, case 34), so a restart code about 2 LSB below the balance is more than the 56 cycles
after the restart can take up. The two fast runs agree in every verdict of the rows but the step
agreement, 20.05 % against 14.49 % at a limit of 20 %, and their offsets differ by 2.9 ps, not
within the 0.5 ps asked for: the replaced-cycle error of a settled cycle scatters by about 2 ps
rms under the detector noise and the DAC modulator's pattern, so the mean of 10 cycles moves by
about 1 ps between two runs whose noise draws fall on other cycles, and the step agreement takes
its largest difference over 10 cycles of the same scatter.

The clean-clone CI run at 1467686 gave the same loop figures to the digit. Its ``fallback`` bench
settled at tt 25 cycles after the restart and gave +11.30 ps and -42.46 dBc on transistors in 1319
CPU s; at slow and fast it printed the model's figures on the lean fit's band line, 2.47 ps and
-54.94 dBc, and 11.58 ps and -41.49 dBc.

Earlier forms of the restart, each a set of ``signoff sim`` runs on the working tree (schematic),
did no better at every corner. A single restart at cycle 31 from a 30-cycle bias run settled at
tt and fast but not at slow, where the restart moved the code by 2.7 LSB and the run dropped lock
at cycle 79, nor at fast from 0.25 LSB higher. A 60-cycle bias run with its second half aimed at
the model's offset and the model settled again on the scaled line settled at slow and at both fast
starts (offsets +5.52 and +4.30 ps) but not at tt, where the model's second run changed OTW and
DBT from 7 and 70 to 5 and 31 and the restart moved the code by 2.6 LSB. A code jump of a few LSB
at a restart sets off a slow transient of the filtered bias (0.1 mV over about 500 ns at tt, after
a jump of 2.6 LSB), which the integral path can't follow (design failures).

With the capacitor on the DAC's minimum-current cascode node (bias, DAC and output buffer note,
design failures) and the settle limit at trace cycle 88, the clean-clone CI run at f344312
(schematic, model where named) settled and locked at tt and slow.

==============================  ==================  ==================  ==================
Figure                          tt                  slow                fast
==============================  ==================  ==================  ==================
detector_sigma_ps (model)       2.577               2.823               2.432
loop_bias_mv                    781.78              776.36              786.38
running_error_ps (model)        +7.24 (-2.36)       +6.85 (+5.34)       +14.27 (-0.59)
model OTW, DBT                  7, 76               1, 35               9, 30
settled, settle_cycles          1, 24               1, 24               0, 88
start_code_error_lsb            +0.24               +0.21
spo_ps, spur_dbc                1.35, -59.03        8.72, -45.18
power_mw                        2.53                2.35
step_error_pct                  7.85                6.18
step_code_right                 1                   1
step_one_right                  1                   1                   0
locked                          1                   1                   0
cpu_s                           1712                1622                2143
==============================  ==================  ==================  ==================

At fast the detector called the ring early in 82 of the 84 cycles from cycle 4, while the replaced
cycle stayed between +3 and +8 ps with the filtered bias steady within 0.05 mV, so the model's
trim (OTW 9, DBT 30) leaves the transistor detector's balance several ps below the model's, more
than the integral path crosses in 88 cycles. The ``fallback`` bench's lock run at tt settled over
cycles 25 to 40 and gave +9.55 ps and -45.33 dBc; at slow and fast it printed the model's figures,
2.70 ps and -53.16 dBc, and 11.32 ps and -44.64 dBc.

Before the capacitor, in the clean-clone CI run at 374aabb (schematic, model where named) the lock run settled at slow
only. There the model's trim (OTW 2, DBT 85) left the transistor detector's balance at +13.4 ps,
and after the late step the detector called the ring early while the code moved by 0, because DBT
85 nearly cancels a single sign at the tracking gain, so ``locked`` read 0.

==============================  ==================  ==================  ==================
Figure                          tt                  slow                fast
==============================  ==================  ==================  ==================
detector_sigma_ps (model)       2.592               2.806               2.525
loop_bias_mv                    782.15              776.42              786.86
running_error_ps (model)        +16.78 (-3.17)      +6.78 (+4.96)       +32.35 (-0.39)
model OTW, DBT                  6, -72              2, 85               8, -12
settled, settle_cycles          0, 56               1, 24               0, 56
start_code_error_lsb                                +0.02
spo_ps, spur_dbc                                    13.44, -39.41
power_mw                                            2.35
step_error_pct                                      43.85
step_code_right                                     0
step_one_right                  1                   1                   0
locked                          0                   0                   0
cpu_s                           1624                1559                1885
==============================  ==================  ==================  ==================

The ``fallback`` bench's lock run at tt settled over cycles 15 to 30 and gave +14.25 ps and
-39.96 dBc in 1120 CPU s. At slow and fast it printed the model's settled fallback figures,
2.79 ps and -54.64 dBc, and 12.04 ps and -43.74 dBc, in 608 and 815 CPU s.

The settled form also ran as ``signoff sim signoff/jarim.toml loop`` at tt and fast (schematic, the
working tree that became commit 374aabb), and at fast once more with ``--start-offset-lsb 0.25``
(a scratch copy of the configuration with that option on the ``loop`` bench). No lock run settled
by trace cycle 56, so none printed an offset, a spur, a power or a step agreement.

==============================  ==================  ==================  ==================
Figure                          tt                  fast                fast, +0.25 LSB
==============================  ==================  ==================  ==================
detector_sigma_ps               2.592               2.525               2.525
detector_noise_mv               23.63               26.12               26.12
loop_bias_mv                    782.15              786.86              786.86
running_error_ps (model)        +16.78 (-3.17)      +32.35 (-0.39)      +32.35 (-0.39)
lock run start code, OTW, DBT   480.81, 6, -72      390.47, 8, -12      390.72, 8, -12
settled                         0                   0                   0
duty error, last 16 cycles      +0.469              +0.547              +0.547
code trend, last 16 cycles      -0.41 LSB           -0.55 LSB           -0.55 LSB
step_one_right                  1                   0 (40 to 48 above)  0 (40 to 48 above)
locked                          0                   0                   0
cpu_s                           1334                1548                1578
==============================  ==================  ==================  ==================

The two fast runs agree in every verdict. In every lock run the detector called the ring early in
nearly every cycle from cycle 11 at tt and cycle 4 at fast, while the replaced cycle drifted up by
16 ps at tt (-7 to +9 ps over cycles 4 to 43) and 17 ps at fast (+9 to +26 ps) at a code that the
integral path moved by about half an LSB the other way, with the DAC's filtered bias still rising,
by 0.12 mV at tt and 0.39 mV at fast, above the value that the 60-cycle run had left it at
(design failures, the DAC's filtered bias). The same runs at tt with the filtered bias started from the held-logic
probe, and without the line's correction, drifted by 24 ps over 42 cycles. At fast step one
started 32 codes above the model's OTW moved OTW up, as case 38 of the design review describes.

Before the settled form, in the clean-clone CI run at d8464f0, with the arm latch in the multiplexer and the period
memory's slope in the model, the bench gave offsets of 2.36, 2.08 and 9.51 ps, spurs of -54.05,
-46.50 and -38.69 dBc, step agreements of 8.60, 8.60 and 19.20 %, and lock 1 and step one 1 at tt,
slow and fast, in 2854, 2485 and 3726 CPU s. The model's settling run ended at 5.9, 7.4 and 4.3
ps. Both step-one runs moved OTW by 8 codes toward balance at every corner, from post-gate samples
of 0, 0, 0, 0 (0, 0, 0, 1 at fast) above balance and 1, 1, 1, 1 (1, 1, 1, 0 at slow) below. The
same figures came from ``signoff sim signoff/jarim.toml loop`` at each corner at 28d7a42, which
has the same benches and blocks. The fallback bench at tt gave +1.48 ps and -54.88 dBc in 400 CPU
s. Run without ``--corners`` in scratch ``signoff sim signoff/jarim.toml fallback`` runs at
5aff151, the fallback bench gave +14.54 ps and -47.02 dBc at slow and +12.28 ps and -37.06 dBc at
fast, in 1652 and 2502 CPU s with its own ring sweep and detector runs.

In the clean-clone CI run at eb8e25d, before the latch, the bench gave offsets of 6.11, 6.27 and
26.32 ps, step agreements of 26.02, 31.82 and 32.60 %, and lock and step one 1, 1 and 0, and the
model's settling run ended at +19.7, +4.2 and +24.2 ps.

The two-run form ran as ``signoff sim signoff/jarim.toml loop --corner tt``, ``--corner slow``
and ``--corner fast`` (and ``fallback --corner tt``) on the schematic with estimated wire loads,
on the blocks and logic of this revision, with the machine running other benches beside them.
The tt and slow runs used the detector's .noise deck with a single 1 mV sweep, which gives the
same input noise to five digits at tt but did not converge at fast. In the clean-clone CI run at
727f919, with the coarse and fine sweep, the same bench gave offsets of 3.96, 3.94 and 27.81 ps,
spurs of -46.70, -51.75 and -35.73 dBc, step agreements of 23.42, 35.19 and 19.48 % and lock 1, 1
and 0 at tt, slow and fast, in 2969, 2852 and 3815 CPU s with the ring sweep and the detector run
shared. The figures at tt and slow moved from the ``signoff sim`` runs. Those runs differ from
the CI run in the last digits of the detector noise, which scales the seeded noise samples, and
in the ring sweep, which the CI run took from the ring bench's own netlist, and a single detector
call more or less in 10 cycles moves these figures. README gives the clean-clone figures.

==============================  ==================  ==================  ==================
Figure                          tt                  slow                fast
==============================  ==================  ==================  ==================
model's start (band, code)      6, 471.67           5, 509.25           9, 388.94
model OTW, DBT                  9, 2                -6, -8              28, 74
model's settling run offset     +5.64 ps            +11.88 ps           +26.70 ps
start_code_error_lsb            +0.11               +0.06               +0.25
detector duty, cycles 8 to 17   0.10 (0.51 at DBT)  0.00 (0.47 at DBT)  0.30 (0.79 at DBT)
offset, signed (ps)             -3.66               +3.95               -27.81
spur (dBc)                      -46.09              -51.93              -35.73
power_mw                        2.540               2.360               2.816
step_error_pct                  18.15               31.60               19.48
step_code_right                 1                   1                   1
step_one_right                  1 (41 to 33,        1 (26 to 18,        1 (60 to 52,
                                -23 to -15)         -38 to -30)         -4 to 4)
locked                          1                   1                   0
wall time, cpu_s                27.2 min, 4039 s    29.2 min, 4312 s    40.9 min, 5539 s
==============================  ==================  ==================  ==================

In every run the detector calls mostly one way in the measured cycles and the integral path
moves the code by 1/4 to 2/5 LSB over the 10 cycles, so the transistor loop is still moving from
the model's codes toward its own balance. The offset is the mean replaced-cycle error over those
cycles. At slow the cycle after the step reads -14.8 ps on transistors against +1.0 ps in the
model, which misses the 20 % bar of the step agreement. At fast the model's own calibration ends
+26.7 ps off with DBT at 74, the transistor cycles from its codes measure -27.8 ps, and the
replaced cycle of 3 of the 10 cycles is off by more than 30 ps, so the lock test fails. The
detector bench measures +10.9 ps of untrimmed offset at fast, so the trim covers it; why the
model's calibration ends so far off at fast has not been found yet.

The ``fallback`` bench at tt gave an offset of +2.88 ps and a spur of -39.85 dBc over its 10
cycles (detector duty 0.00 against 0.50), from the model's fallback codes (band 6, code 475.59,
model offset +4.75 ps), in 19.7 minutes and 2354 CPU s. It runs at tt only. In the clean-clone
CI run at 727f919 it gave +2.71 ps and -39.83 dBc in 1005 CPU s with the shared results.

The CPU times above include the ring sweep and the detector run (about 1100 s), which a whole
sign-off run of that time made once a corner and shared between benches. Benches now share no
results.

In the clean-clone run at commit 528a81a the bench still used the full form: 40 cycles for the
settle test, 20 measured cycles and 11 after the step, at tt only. It settled over trace cycles 4
to 19 by its test, measured -16.72 ps and -40.23 dBc, a step agreement of 32.13 %, took 48.5
minutes of wall time and 4834 CPU s, and the fallback bench did not settle in 3122 CPU s.

The runs below are ``signoff sim signoff/jarim.toml loop --corner tt`` on the schematic with
estimated wire loads, with this bench on the blocks, logic and model of commit a35c6fa. The model
of that commit has no period memory, so in these runs the local fit drew the band line through the
injected ring's effective frequency, N over the reference period less the injected replaced-cycle
error, in place of the free-running one. Run A fitted at codes 505 and 569 only, run B added the
second pair (442 and 506), and run C is run B with the DTC's 8 um reset device and the DAC's 25 %
higher range.

=============================  ==========  ==========  ==========
Figure                         run A       run B       run C
=============================  ==========  ==========  ==========
model's start code (LSB)       474.83      466.86      472.84
model OTW, DBT                 -3, 33      -3, 21      -3, 126
start_code_error_lsb           -0.95       -1.09       +16.33
settle test by cycle 40        no          no          no
offset, signed (ps)            (+15.64)    (+0.99)     (+21.89)
spur (dBc)                     (-34.5)     (-43.0)     (-31.7)
power_mw                       2.265       2.265       2.538
step_error_pct                 14.43       20.27       38.08
step_code_right                1           1           1
step_one_right                 0           0           0
locked                         0           0           0
detector_noise_uv              371.5       371.5       371.5
wall time (min)                35.0        33.9        26.6
cpu_s                          3221        3737        3414
=============================  ==========  ==========  ==========

Offsets and spurs in parentheses come from the bench log: a run that has not settled prints
neither. The machine ran up to about ten other ngspice sessions beside these runs. The transistor
part (71 cycles of the lock run beside the two step-one runs of 44) took 17 to 29 minutes of the
wall time. The ``fallback`` bench and the slow and fast corners did not run in that form.

``doc/loop_lock_tt.png`` shows the replaced-cycle error and the lock flag of run B's lock run
(``python3 benches/plot_loop.py`` on its ``transistor_cal/waveform.txt``). The error stays within
a few picoseconds of zero while the detector calls the ring early in every cycle, and the late
reference step shows at cycle 60.

Simulation settings
-------------------

* Trap integration with a maximum step of 25 ps (57 steps an output cycle at 700 MHz), and a PWL
  source whose corners force a point every 10 ps within 300 ps of each reference rising edge.
* ``bypass=1``, which skips the evaluation of devices whose terminals have not moved. It took a
  quarter off the device load time, because most of the DAC's 31 unary cells sit still.
* ``klu`` in every transient.
* Runs that do not wait for each other go side by side, each as its own single-threaded ngspice:
  the lean ring runs and the detector bench, the noise budget beside the NBIAS probe and the two
  codes of the local fit, and the lock run with the two step-one runs. The bench holds at most
  four.
* The lock run is an interactive session (``ngspice -p``), stopped at each look at the trace by
  ``stop when time``, and given its step as a new reference waveform (``alter @vref[pwl]``). The
  co-simulated logic flushes each trace line, so the bench reads it before the session moves on.
* ``xtrtol=7``. XSPICE cuts the truncation tolerance to 1 when bridges are present, which
  doubled the number of time points. The logic reads the detector and TC 5 ns away from any edge,
  so the analog default serves.

Design failures
---------------

The first window that passed the settle test lay at its bound.
  In ``signoff sim`` runs of the loop at tt and slow on the tree before the settle test covered
  the measured cycles (schematic), the window passed over trace cycles 47..62 at tt and 34..49 at
  slow, but the detector then called one way in all 10 measured cycles (duty 0.000 against 0.414
  at tt, 1.000 against 0.434 at slow) while the code moved 0.26 and 0.36 LSB. At tt the
  replaced-cycle error sat between +1 and +4 ps from cycle 10 on while the code rose 1.2 LSB at the
  tracking gain, so the loop was still slewing toward a balance near +5 ps, and a 16-cycle window
  at a detector noise of 1.7 ps can't tell that from a settled loop. The test now also holds over
  the 10 cycles after the window, and the session looks every cycle, so that the measured cycles
  are the ones that passed it.

Step one at slow did not move from above.
  In the clean-clone CI run at 9a2584f the run started 32 codes above the model's OTW never moved
  OTW in its 50 cycles. It started from the code at which the model with that OTW settles, which
  lay more than 1.7 LSB above the transistor balance, so the detector called one way while the
  integral path slewed at 1/32 LSB a cycle, and the logic, which gates only on a settled loop,
  never gated. On the DAC with the bypass's dummy the same run lost lock after 55 equal calls and
  re-acquired at the high gain (``signoff sim`` at slow, schematic). Each step-one run now stops
  at its first OTW move or at trace cycle 109, and on the present DAC the run from above moved in
  trace cycle 78 (Results).

Every transistor run drifted away from its start for microseconds.
  A run that starts from the operating point, or that jumps the DAC code, drifted by several ps
  of replaced-cycle error over hundreds of ns, faster than the integral path's 0.04 to 0.08 ps a
  cycle. The plates of the off band capacitors floated and pumped themselves through the switches'
  drain junctions for microseconds, which the bottom-plate bank ended (ring core note, design
  failures). The larger cause was the DTCs. Each DTC's starve mirror rectified its edge kicks, and
  the mean charge left through its 18 kOhm filter into NBIAS, which the DAC's 66 kOhm and 5 pF
  filter followed with its 0.33 us time constant. In a held-logic scratch run at tt (the injected
  deck of the local fit at band 5, 450 ns, a 50 ps reference step at cycle 25) the filtered bias
  rose 0.7 mV over 40 cycles and the replaced-cycle error drifted from +111 to +147 ps. In a
  1.2 us run of the same deck whose reference stopped at 320 ns, NBIAS fell by 1.5 mV when it
  stopped. With the DTCs on a bias of their own the same
  run held the filtered bias within 3 uV and the error within 1 ps. Each DTC now has its own local
  bias (detector note, design failures), and the same run on it held the filtered bias within
  0.03 mV and the error within about 2 ps over 40 cycles, the step included. In the lock run at
  tt on that DTC the filtered bias ended 7 uV from the probe's NBIAS. The bias run and the
  restarts that stood in for a settled bias are gone, and the lock run starts once (Sequence).

The transistor detector's balance was not the model's.
  The model compared the injected edge with the ring's free-running edge at the detector bench's
  offset, and measured the ring's own OUT. On transistors the loop's detector balanced several ps
  away. At slow, on the DTC with its own local bias, the bias run of the bench as it then stood
  called the ring late in every cycle over replaced-cycle errors of -2.5 to +5.7 ps, where the
  model put its balance near +1 ps, and the bench stopped with no detector balance. At tt the gap
  was about 2 ps. A scratch sweep at slow (the local fit's injected deck at band 4 and code 633,
  with the reference period stepped by 1 ps a cycle) showed Q flip with the detector's pins
  +7.38 ps apart, the detector bench's ``pd_skew_ps``, where the replaced-cycle error at CLKOUT
  read about +6.9 ps against the detector bench's +0.06 ps of ``offset_signed_ps``. Three parts
  add up to the gap.

  * The replaced edge at OUT lay +1 to +2 ps after the ring's own edge (OSC plus its 184.4 ps to
    OUT). The DTC and multiplexer delays in the loop agree with the detector bench within 1 to
    3 ps.
  * While the select window is open, the ring's own OSC edge, which the detector compares, comes
    2.6 to 3.1 ps late, so the ring's period before the replaced edge reads that much longer than
    the others. In a gated cycle GATE holds SEL low and the window does not open, so step one's
    post-gate sample does not see it.
  * The output buffer delays the replaced edge more than the others, so the replaced cycle reads
    about 2.2 ps longer at CLKOUT than at OUT. This touches the measurement only.

  The local fit now measures the three parts at every corner (Sequence) and hands them to the
  model: the window delay as a detector term of injected cycles only, the buffer's part as a term
  of the model's output measurement, and the rest as a move of the detector offset at every OTW.
  The period memory is now taken at OUT, because at CLKOUT its first period carried part of the
  buffer's term. The model's balance comes from its equations. Fallback runs of the model on the
  parameters of the slow run below, OTW and DBT held at 0, settled at +0.27 ps before and +6.67 ps
  after, against +0.37 and +6.73 ps from the equations.

  With the change, ``signoff sim signoff/jarim.toml loop`` at slow and tt (schematic, commit
  7163411 with this change in a copy of the tree whose logic library was built from it) settled
  and locked at both corners.

  ===============================  ==============  ==============
  Figure                           slow            tt
  ===============================  ==============  ==============
  transistor_balance_error_ps      +6.729          +11.403
  model_balance_before_ps          +0.365          +7.944
  detector_balance_gap_ps          +6.364          +3.459
  window_delay_ps                  +2.897          +1.898
  outbuf_extra_ps                  +2.287          +1.375
  detector_offset_change_ps        +1.568          +0.402
  model OTW, DBT, model_spo_ps     6, 32, 1.476    6, 37, 4.512
  start_error_ps                   +2.79           +4.13
  settled, settle_cycles           1, 50           1, 24
  spo_signed_ps, spur_dbc          +2.757, -62.03  +3.458, -53.25
  power_mw                         2.789           3.011
  step_error_pct                   2.78            5.63
  step_code_right, step_one_right  1, 1            1, 1
  locked                           1               1
  cpu_s                            1520            1454
  ===============================  ==============  ==============

  The model's equations put the balance at its settled OTW and DBT at +1.59 ps at slow and
  +4.77 ps at tt. At slow the lock run called the ring early in 43 of the 52 cycles from trace
  cycle 8, over errors of +0.8 to +4.3 ps, so the transistor balance lies near the low end of
  that range. At tt its calls against its errors put the balance at +3.96 ps. The tt run's first
  pair of codes (536 and 600) lay more than 8 codes from zero injected error, so its fit ran at
  492 and 556, whose errors of -68 and +75 ps straddle the balance.

The DAC's filtered bias drifted through the settled lock run.
  The first settled runs started the DAC's filtered bias (``nbias_quiet``) at the mean NBIAS of
  a 40 ns free-running probe, 782.80 mV at tt. NBIAS itself takes about 200 ns to settle from the
  operating point, to about 782.1 mV with the ring injected, and in the running loop the filtered
  bias is pumped above NBIAS by the loop's own switching (to about 782.3 mV at code 483 and OTW 9).
  At about 40 ps of replaced-cycle error a millivolt (two held-logic runs 0.2 mV apart), the
  replaced cycle drifted by 10 to 25 ps over 25 to 45 cycles, far faster than the integral path
  follows, and the detector held one sign until loss of lock. The local fit, run with the same
  start, left the model's codes 10 to 20 ps off. The probe now runs 300 ns injected, and the lock run
  restarts inside its own 48-cycle bias run (Sequence). The pumping came from the DAC's
  minimum-current device, whose gate rectified the ring's ripple under its cascode. A 1.6 pF
  capacitor on its cascode node now shunts the ripple, and in a 1 us held-logic run the
  filtered bias stays within 0.08 mV of NBIAS (bias, DAC and output buffer note, design
  failures). The running loop still differed from the held-logic runs by 7 to 15 ps of
  replaced-cycle error, from the DTCs' kicks on NBIAS (above).

A settle window straddled a drift.
  In the first settled run at tt the settle test passed over cycles 9 to 24 with a duty of 0.375
  against 0.289, made of six early calls and ten late ones, while the replaced cycle drifted from
  +3 to -10 ps, and the 10 measured cycles then read a duty of 0.000. Each half of the window must
  now lie within 3/8 of the balance as well.

The session's mark was taken from ngspice's echo of the command.
  The interactive session first accepted any line that ended in its mark, which matched the
  prompt line echoing the command, so the next command read the mark that was still on its way
  and returned before the run had moved. The mark must now stand alone on its line, as in the
  detector bench's session.

The measured cycles began inside the ring's start.
  The first fallback run of the two-run form measured from trace cycle 4 and printed an offset of
  +582 ps and a spur of -18.9 dBc: the replaced cycle was off by -712, +4404 and +1417 ps at REF
  edges 2 to 4 while the ring, started from rest, pulled in, and REF cycle 3 held 6 output periods.
  From REF edge 5 on it stayed within 10 ps. The measured cycles now start at trace cycle 8.

The bench's judging step failed on its first real run.
  ``meas.trace.window_state`` returns a tuple, and the new judging code read it as an object, so
  the lock and fallback runs at tt ended with an error after their transistor runs. No test ran
  that code. The judging now sits in ``judge``, which ``tests/test_loop_bench.py`` runs on a
  synthetic trace.

The detector's .noise deck stalled and then failed at fast.
  Its trip-point sweep in 1 mV steps over the whole supply needed gmin stepping at nearly every
  point at ff, 1.89 V and -40 C, took 12 minutes for one input, and its failed dynamic gmin steps
  failed the bench's operating-point check. The deck now sweeps in 10 mV steps and then in 0.5 mV
  steps within 20 mV of the coarse trip point (trip point and noise at tt agree with the old sweep
  to five digits, 7 s at fast), and accepts a failed method that a later one completes.

The step check read the code one cycle early.
  The check of the correction after the late reference step took the code change in the cycle
  after the detector's sample, as the integral path worked before ``pd_q`` was registered. In the
  clean-clone run at tt the detector called the ring early after the step, and the code fell by
  3/64 LSB one cycle later than the check looked, so ``locked`` printed 0. ``meas.trace`` now reads
  the change two cycles after the sample (``INTEGRAL_LAG``), and the lock figure recomputed from
  that run's saved trace and waveform is 1.

The transistor loop did not settle from the model's codes.
  In the first run of this sequence (``signoff sim signoff/jarim.toml loop --corner tt``,
  schematic) the local fit ran at codes 505 and 569, where the injected replaced-cycle error was
  +77 and +237 ps, and extrapolated it linearly to zero at code 474. The first period after the
  replaced edge grows with that error (+29 ps at +103 ps of error, -5 ps at -32 ps, at codes 554
  and 490 of a scratch run), so the error falls faster than the line near the lock code. The
  transistor ring started 12 ps fast, the detector called it early in every cycle from cycle 4 on,
  and the integral path at tracking gain (1.5 code units of 64 a cycle with DBT 33) had moved it
  1.4 LSB of the 5 needed by cycle 70. The settle test never passed, so the run printed no offset
  or spur and was not locked. A lock code outside the two codes is now measured again with a pair
  around it.

The detector called the ring early in every cycle.
  In runs A and B (Results) the detector's Q stayed high from trace cycle 4 to the end, while the
  replaced-cycle error of run B stayed between -5 and +6 ps, and OTW 32 codes either side of the
  model's did not change it. The integral path slewed the ring down at 1.5 code units a cycle, so
  the settle test never passed. The detector bench, with a single DTC edge, gives -3.5 ps
  untrimmed, but the osc-side DTC of those blocks recharges its node x only partly in the 700 ps
  low phase of OSC and loses most of its trim at ring rate (design review, finding 15), so the
  in-loop balance lay outside what the model predicts. In run C, with the DTC's 8 um reset device, the detector
  follows OTW (below).

Step one moved OTW up from both sides.
  In run A both step-one runs, at OTW 13 and -19 around the model's -3, gave four post-gate
  samples of 1 and moved OTW up by 8. The post-gate sample carries twice the period error less the
  offset, and the 12 ps period error of the unsettled ring outweighed 16 codes of OTW. The runs
  now start 32 codes either side. In run B, at 29 and -35, both still moved up, because the
  detector called the ring early in every cycle (above).

Step one moved OTW away from balance on transistors (open).
  In run C the run started 32 codes above the model's OTW gave four post-gate samples of 1 and
  moved OTW from 29 to 37, and the run started 32 codes below gave four samples of 0 and moved it
  from -35 to -43. The detector called both runs the same way in every cycle, so the DTC pair now
  moves the balance, but the logic steps OTW the way that moves the detector further off. Either
  the post-gate sign of the logic or the DTC side that OTW drives is reversed against the
  transistors. In the same run the model's step two had ended at DBT 126,
  the lock run lost lock at cycle 39 and its accumulator settled 16 LSB above the model's.
  The runs started at the code that balances the model's own OTW, so a 32-code shift (about 40 ps)
  was still to be absorbed by the integral path, which at tracking gain moves about 1/32 LSB (about
  0.06 ps) a cycle. The post-gate sample then carried the unabsorbed shift and called the ring the
  way the new OTW pushes it, so each run stepped OTW further out. In the product a decision comes
  only after the hold-off in which the integral path absorbs the previous move. Each step-one run
  now starts from the code at which the model settles with that OTW held.

The first loop run hit the bench's 60-minute limit.
  With the XSPICE truncation tolerance of 1 and a 10 ps step everywhere, the loop needed about
  19 ms a time point and about 45 CPU minutes a microsecond at tt. We set ``xtrtol=7``, keep
  10 ps only near the reference edges, turn on ``bypass`` and shorten the settling part.

The ring drifted 0.3 % slow during the first lock run.
  The bridges from the logic give 0 at the operating point, so the run started at band 0 and code
  0 and the codes jumped just after it. The jump kicked the DAC's filtered bias, which recovered
  over about a microsecond, and the replaced-cycle error drifted from -10 to -38 ps over 60
  reference cycles (tt), faster than the integral path tracks, so loss of lock fired at cycle 57.
  Each logic node now holds its start level through the operating point and the first 2 ns, until
  the co-simulated logic drives it.

The ring kept drifting after the start codes were fixed.
  Switching in the ring and the osc-side DTC lifts NBIAS by about 1 mV (tt), and the DAC's
  filtered copy (about 66 kOhm into the gate area of its sources) follows it with a time constant
  near a microsecond. Started from the operating point, the free-running frequency at one code
  read 710.3 or 711.9 MHz depending on how the ring was started. The filtered node now starts at
  the running value of NBIAS taken from a probe run, which the specification allows as a preset
  voltage.

The offset followed the ring's edge rate.
  The osc-side DTC fired near the NMOS threshold of its switch and the multiplexer near
  mid-rail, so the ring's slow OSC edge reached the detector early against the multiplexer
  (detector note, "Offset followed the ring's edge rate"). Each DTC now starts with a replica
  of the multiplexer path, and the detector bench takes OSC from two real ring stages.

The fast corner found a false operating point.
  With the ring held at one wavefront, dynamic gmin stepping failed at the fast corner and true
  gmin stepping ended on a point with every logic buffer at mid-rail, VDD drawing 250 mA and
  NBIAS at 954 mV instead of 785 mV. Both decks now find the operating point by source stepping
  with a 10 GOhm shunt on every node, which at tt and slow gives the same point within 10 uV, and
  a log that reports a failed stepping method stops the bench.

The ring came up at twice its frequency at the fast corner.
  Released from its metastable operating point with only OSC held low, the ring started with
  several edges in flight and ran near 1.4 GHz in band 6, where one edge gives about 710 MHz. The
  ring now starts with one wavefront: the stage outputs alternate and OUT disagrees with OSC at
  the multiplexer.

The model's start code was 83 LSB off on transistors.
  The model's straight band line gave 700.0 MHz at code 439.6 in band 4, where the transistor
  ring ran at 682.7 MHz (tt). An offset that large takes the integral path at tracking gain more
  than a thousand cycles. The model's band line is now corrected near the lock code from the
  transistor ring itself (local fit, above).

The transistor offset was the start-code search's target.
  An earlier form of this bench moved the start code on the transistor ring until the injected
  replaced-cycle error equalled the model's settled offset, and the integral path, at most 0.042
  LSB a cycle, could not move the loop far from there in 18 or 108 cycles. The printed offset was
  therefore the search's target. The search is gone. The transistor loop starts from the model's
  codes, finds its own balance, and is measured only after the settle test.

An aborted transient was measured.
  With a ``.control`` block, ``ngspice -b`` exits 0 after "Timestep too small" and
  "simulation(s) aborted", and the bench looked for "Error" only before the transient. A lock run
  that stopped at 1011 ns was measured with its settling cycles in the window. The bench now fails
  on those messages anywhere in the log and on a waveform that ends before its stop time.

The detector and the model counted the offset with opposite signs.
  The bench takes a late replaced edge as positive, the model a late own edge. ``model/fit.py``
  negates the bench's figure, and a test holds the conversion.

The model's step response had no dip after the step.
  The local fit handed the model the three periods after the replaced edge at the lock code, but
  not how they change with the edge's move, so the model's memory stayed the same in the step
  cycle. On transistors a later replaced edge lengthens the next period by about a quarter of the
  move (+0.252 ps a ps at tt, codes 446 and 510 of the run below), so the 6 ring periods after the
  step are longer and the next replaced cycle comes short. In a tt run of this bench on commit
  e15ce3d (``signoff sim``, schematic) the cycle after the step read -9.8 ps on transistors against
  -1.1 ps in the model. The local fit now also takes the move at the lock code and the slope of
  each period with the move from its two codes, as the model bench does from its own injected
  run, and hands them to the model. The model rerun from that run's parameters with the slope gave
  -10.3 ps in that cycle. With the arm latch in the multiplexer (ring core notes, design failures)
  and the slope, ``signoff sim signoff/jarim.toml loop`` at 28d7a42 (schematic and model) gave 8.60
  % at tt, 8.60 % at slow and 19.20 % at fast, against 11.76, 22.47 and 18.98 % in the same runs of
  100b2ac with the latch added and without the slope. From the fourth cycle after the step the
  transistor cycles at fast stay 2 to 9 ps above their mean before the step while the model's cycles
  return to it, which is most of what is left at fast. That slow part is not in the model yet. It is not
  the ring's own: a scratch run (schematic, the header and cells of that tt run) of the deck with
  the logic held at that run's codes (band 6, DAC 472, OTW 9) and injection on, stepped at cycle 8,
  read -18.6 ps in the cycle after the step and then -4.3 to -7.0 ps in the next ten, against -7.5
  to -11.6 ps in the four cycles before it, while the ring was still settling from its start. The
  drift therefore comes with the closed loop, where the code rose by 0.4 LSB over those cycles,
  which alone would lengthen the replaced cycle.
- Open: on the bottom-plate bank of 6032ff0 the lock run at tt and the bias runs at slow and in
  fallback at tt no longer settle (``signoff sim`` runs on clones of 9e3f55b, schematic; fast
  settled in 24 cycles and met every loop row, with 1.785 ps, −61.97 dBc and 19.09 %). The
  budget's timing noise at the detector fell from 2.1 to 4.0 ps to 1.7 to 1.8 ps with this bank, so the
  calls no longer straddle a balance a few ps away. At tt the lock run restarted at code 501.27,
  4.4 LSB above the end of the bias run, where the injected runs' slope of 2.24 ps a code puts
  the error at the balance, yet the error stayed near −1 ps and every call from trace cycle 55
  said late until the logic dropped lock at trace cycle 95. A code jump does not reach the error
  within a part of 24 cycles, because the DAC's filtered bias follows it with its 0.33 µs time
  constant, and the running ring drifts by itself: a held-logic run at tt (the bench's
  ``free_bias`` deck run to 300 ns) moved its replaced-cycle error from +107 to +145 ps over 28
  injected cycles while the filtered bias rose 0.4 mV. The integral path follows about 0.09 ps
  a cycle with one-sided calls. In fallback at tt the second part, aimed at the model's offset,
  ran at −8.1 to −1.8 ps after a first part at +2.4 to +8.2 ps, and at slow at −7.3 to −0.7 ps
  after −2.9 to +5.5 ps, every call late in both. Aiming the second part three sigmas past the
  first part's errors was tried and is not kept: it moved those errors to +3.8 to +7.3 and +1.7
  to +8.2 ps, still with every call late, and it is one more start that the bench finds on the
  transistor deck. The loop has to reach its balance from its own start, with a bias-ready wait
  before the search (design review, case 35) and a loop that follows the bias while it settles,
  which the logic work has to carry (``loop_bench_start`` in ``signoff/pending``).
