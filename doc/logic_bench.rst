Logic testbench
===============

The logic testbench runs ``jarim_ctrl`` with its loops closed around a behavioural ring, counter and
detector taken from the model's equations and fitted to the tt block benches. The RTL is the same file
set that is synthesised. The testbench is ``tb/logic_bench.sv`` (module ``logic_bench``, with the reset
test ``logic_reset`` in the same file) and the loop model is ``tb/loop_model.sv``. Both run in Icarus
Verilog (``iverilog -g2012``). The command bench ``benches/logic.py`` builds and runs them and prints
``failures``, ``reset_unknowns`` and ``cpu_s``, which the ``logic_bench`` and ``logic_reset`` rows of the
specification judge at tt. Every case has fixed seeds and every limit is a count of reference cycles.

Loop model
----------

The model is event driven, with times in ns at a resolution of 1 fs. REF rises every 10 ns and the logic
clock is its inverse, so the logic acts 5 ns after each REF rising edge, as on the chip.

Ring
  A phase integrator. The next rising edge of OUT is scheduled one period after the last, plus a
  Gaussian period jitter, which the bench sets to zero (see the noise below). When the logic changes the
  band or the DAC code, on its clock edge, the time left to the pending edges is rescaled to the new
  period. The frequency of band ``b`` at DAC code ``D`` is the straight line of the ring bench,
  :math:`f = m_b + k\,s_b\,(D/1023 - 1/2)`, where :math:`m_b` is the band's mid-scale frequency,
  :math:`s_b` its measured span and :math:`k` the fine-gain factor of the case (1 unless stated). A case
  can also scale the whole ring (ring speed), let it drift, or pin it to one frequency.

Counter and multiplexer
  The counter of ``analog/counter.spice`` in behaviour. It counts OUT rising edges down from N to 1,
  TC is high for the last count, RSTB low sets the state to 7 and holds TC and SEL low, and the modulus
  is the logic's ``n`` taken at each reload. SEL opens at the OUT falling edge of the last count unless
  GATE is high. The multiplexer follows the ring core's arm latch:

  - While SEL is high the OSC side is off, and OUT rises with the first reference edge that reaches it
    through the injection path after SEL opened. A window that opens while the reference is high waits
    for the next rising edge, since the latch sets only while INJ is low.
  - If the own edge comes first, OUT waits for the reference. If the reference comes first, it replaces
    the edge and SEL closes once OSC has risen. The ring runs on from the replaced edge either way.

  OUT therefore waits for the reference however far it lies from the own edge, and the injection pulls
  the phase at any lag, as the Verilog-A ring of the model does. The model counts an OUT period longer
  than 1.5 ring periods (the longer of the periods at its two edges, ``LOST_EDGE_PERIODS``) as a lost
  edge, which the circuit must never make. A ring keeps every edge only while its own edge lies within
  half a ring period of the reference, within 1/(2N) of N x 100 MHz (7.1 % at N = 7). A faster ring waits
  too long, and a slower one opens its window after the reference and waits for the next.

Detector and DTC pair
  The StrongARM latch samples OSC at the reference edge. Referred to OUT, the sample is taken at
  REF + :math:`t_{mux,inj}` + :math:`t_{LSB}` (``dtc_ref`` − ``dtc_osc``) − :math:`\delta` + noise,
  where :math:`\delta` is the detector-DTC-multiplexer offset, and ``pd_q`` is the OSC level there,
  held until the next decision. The post-gate sample then sees twice the period error less the offset
  without any special handling. The noise is a seeded Gaussian timing error, drawn once a decision.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Band lines, 32 bands
     - 173.4 to 1293.1 MHz, least span 22.4 %
     - ring bench at tt, ``tuning.csv``
   * - Offset :math:`\delta` at OTW = 0
     - +5.14 ps
     - pdmux bench at tt, ``offset_signed_ps`` (the fit file holds it with the model's sign, −5.14 ps)
   * - Injection path :math:`t_{mux,inj}`
     - 132.8 ps
     - pdmux bench at tt
   * - OSC path :math:`t_{mux,osc}`
     - 142.2 ps
     - pdmux bench at tt
   * - DTC LSB :math:`t_{LSB}`
     - 1.232 ps
     - pdmux bench at tt
   * - Detector timing noise
     - 0.60 ps rms a decision
     - the detector's own noise and the reference buffer's twice, from the noise budget's tt runs
   * - Ring period jitter
     - 0.9471 ps rms a period at N = 7, times √(7/N) at N
     - the rest of the noise budget's ``detector_total_sigma_ps`` at tt, 2.5766 ps over N periods

The parameters come from ``tests/cases/logic_model_tt.json``, written by ``model/fit.py`` as it stood
at commit a35c6fa from the outputs of ``signoff sim signoff/jarim.toml ring --corner tt`` and ``...
pdmux --corner tt`` (schematic with estimated wire loads, run on the working tree after commit 15293f6
with the rebuilt bank), which are kept beside it. That version of the fit does not read the detector
bench's ``dtc_curve.csv``, which the bench does not use. ``tests/cases/logic_model_tt.txt`` gives the
command. ``benches/logic.py`` hands the needed keys to the model as a plain text file, and the model
stops with an error if any key is missing.

The timing noise of an injected cycle is the noise budget's figure at tt, from ``signoff sim
signoff/jarim.toml model --corner tt`` on the working tree (schematic), with the model fitted to the lean
band law of ``benches/lean_ring.py``. At commit 1cae924, with the model fitted to the ring bench's full
sweep, the same figure was 2.4564 ps and, before the capacitor on the DAC's minimum-current cascode node,
2.5922 ps. The bench holds 2.5766 ps, the figure of the clean-clone run at f344312.

The budget adds the detector's own noise, the reference buffer's twice and the ring's jitter over N = 7
periods in power. We split the figure the same way. In the budget's tt runs on the rebuilt bank the
detector's own noise and the reference buffer's took 0.59 to 0.63 ps of it, so the bench draws 0.60 ps
once a decision at the detector and gives the ring the rest, 2.5057 ps over seven periods, as jitter of
its own edges. White period jitter builds up to the same ring jitter over a reference cycle at every N,
so a ring period carries 0.9471 × √(7/N) ps and every injected cycle sees 2.5766 ps at every N.

A post-gate sample then needs no special handling. Its own edge has run 2N periods since the last
replaced edge and carries twice the ring's jitter in power, 3.59 ps in all, 1.39 times an injected
cycle's. In a scratch run of the closed loop with step one held from deciding (a copy of the RTL that
never moves OTW, 30000 cycles at N = 5 and 0.65 times the ring speed and at N = 7, OTW at and three codes
either side of the offset's code), the replaced cycle scattered by 2.56 to 2.61 ps rms in injected cycles
and 3.66 to 3.73 ps in post-gate cycles, with the loop's own wander, and the post-gate mean stayed within
0.08 ps of twice the injected mean. The one simplification left is that the budget's split at N = 7
stands for every N and every corner.

The bench's earlier setting, 0.3 ps a ring period and 0.7 ps at the detector (1.06 ps at N = 7), was about
0.41 of the budget's figure.

Cases
-----

Each case is a named group of checks. A failed check prints ``FAIL case: check`` and adds one to
``failures``. The cold start, sweep, offset, fallback and reset-phase cases also fail on any cycle with
an unknown output, and every case fails on a lost OUT edge in the loop model.

The calibration checks of the calibration cases also count in ``calibration_failures``, and their
``FAIL`` lines end in ``(calibration)``. These cases are the cold starts at N = 4 to 7, the offsets of
±5, ±20 and ±45 ps and the offset beyond the trim. Their calibration checks are all but the band search,
the unknown outputs and the lost edges, so the figure stays apart from the lost edges of Findings.

A preset start stands for a loop in lock. A ring started at a random phase would have its first window
hold OUT for the reference, by up to a reference cycle. When the counter leaves reset after a preset
start, the model therefore holds the ring once, by less than a reference cycle, so that the first
window's own edge falls on its injected edge. That hold is left out of the lost-edge count. Cold starts
get no such help.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - Checks
   * - Cold start, N = 4 to 7, fitted offset
     - One band search with GATE high and no injection throughout. The band kept is the one whose
       mid-scale frequency is nearest N x 100 MHz, within two counts. Locked and calibrated within
       2000 reference cycles (20 us) of the reset release and still so 300 cycles later, lock never
       lost after it was first taken, OTW within two codes of the offset, never at ±127. The case line
       gives the cycles of step one, OTW's error in codes and DBT
   * - Ring speed 0.65 to 1.45 of tt, in steps of 0.05 at N = 7 and 0.1 at N = 4 to 6 (44 runs)
     - As the cold start
   * - TC asynchronous, 12 runs at ring speeds from 0.83 to 1.18 and starting phases 0.03 to 1.02 of a
       ring period, N = 4 to 7
     - Search ends within six steps, GATE high throughout, nearest band kept within two counts
   * - Offset beyond the trim (1.3 x 127 LSB, 203.4 ps), N = 7, OTW_PRESET = 10
     - cal_fail set once and held, locked in fallback within 6000 cycles at OTW_PRESET with DBT = 0,
       OTW back in moves of at most 8 codes at least 20 cycles apart, lock never lost in fallback over
       2000 cycles, no gate and no band search in fallback, restart through CTRL clears cal_fail
   * - Offsets of ±5, ±20 and ±45 ps, N = 4 and 7
     - As the cold start, OTW within two codes of the offset
   * - Step two from OTW two codes off (both signs), N = 7, 20 ps offset
     - A run without step two shows the two-code error (more than 1.5 ps). With step two, DBT moves,
       step two ends, lock is held and the mean replaced-cycle error over 1500 cycles is under 1.05 ps
   * - Band step in service, down and up, at 1, 1.3 and 0.7 times the fitted fine gain
     - The ring drifts by 1 ppm a cycle until the DAC rails. One band step toward the rail, band and
       DAC code on the same clock edge, relock within 1000 cycles with no band search, no lost OUT
       edge. At the fitted gain the frequency after the step lies within −0.5 to +1 % of the one before
       it. The case line gives the lost edges and the longest OUT period
   * - Band step in service with calibration kept, down and up, N = 7, 20 ps offset, starting in step
       two at the offset's code
     - Calibrated until lock falls at the rail, one band step, relock within 1000 cycles with no band
       search, DBT at the relock equal to DBT before the step, calibrated again and locked at the end
       (2500 cycles after the relock), OTW never more than one code from its value before the step, the
       64-cycle mean of the replaced-cycle error under 3 ps from the relock on, no lost OUT edge. The
       case line gives the largest 64-cycle mean from the step, which holds the step's own landing, and
       from the relock
   * - NDIV from 7 to 6 in lock (register write)
     - Lock dropped within 130 cycles, one band search with GATE high, locked and calibrated at N = 6
       within 2000 cycles, ring at 600 MHz ±0.5 %
   * - 1 % frequency step in lock with DBT = +48, and −1 % with DBT = −48, calibration done
     - Lock falls within 200 cycles, and is taken again. Calibration is done, so the relock keeps DBT
   * - Ring stuck 10 % slow with the detector alternating, from reset and from a preset lock
     - Lock never taken in 4000 cycles, the preset lock dropped and not taken again
   * - Reset released at 40 phases of the reference (0 to 9.75 ns after REF rises), preset lock
     - Start codes on the outputs in the first four cycles, lock held 300 cycles at the preset band,
       no band step or search
   * - Calibrated lock held at DBT +96 with OTW two codes above the offset's code, and at −96 with OTW
       two codes below it, N = 7, 20 ps offset, 10^6 cycles each after 400 to settle
     - Locked and calibrated before the hold, lock never dropped, still locked and calibrated at the same
       DBT without a band search at the end, the favoured sign in 0.87 to 0.88 of the samples (the balance
       of DBT ±96 is 7/8). The case line gives the drops, the longest run in samples and in the run
       rule's measure, and the runs of 64 equal signs or more
   * - Registers
     - STATUS and BAND read back the status and band outputs

The ring stuck 10 % slow is beyond the pull of the injection at N = 7, which only holds a ring slow by
less than half a period over N periods (7.1 %). Its windows open after the reference, and OUT waits for
the next one. A ring nearer the target is pulled to exactly N edges a reference cycle, so its TC count is
right and only the detector sum can tell.

Reset test
----------

``logic_reset`` drives the logic with a free-running TC, a pseudo-random ``pd_q`` and known inputs. It
asserts reset in mid-run and releases it at 20 phases of the clock, 0.5 ns apart with the edge itself
included, alternating the preset start and stopping TC in every third run. Every output, the read data
included, is checked 0.3 ns after the assertion, on three clocks in reset, and on both clock edges for
400 cycles after the release. ``reset_unknowns`` counts the outputs found with an X or Z bit.

Running
-------

``signoff sim signoff/jarim.toml logic`` runs the bench. By hand, ``python3 benches/logic.py --work
DIR`` keeps the build and the logs (``logic_bench.log`` has one ``case`` line per run with its figures,
and a ``calibration tally`` line over the cold starts). It prints ``failures``,
``calibration_failures``, ``reset_unknowns`` and ``cpu_s``. The bench fails on a build error, a
simulator exit other than 0, a missing end line, a garbled or repeated figure line, or a count of
``FAIL`` lines that differs from ``failures``, or of ``(calibration)`` lines from
``calibration_failures``.

``tests/test_logic_bench.py`` checks that parsing on good, garbled and missing lines and on bad parameter
files. It also runs the model alone on known answers (``tests/cases/loop_model_check.sv``, noiseless):
750 MHz at modulus 4 gives 187 TC edges in 1 us, a ring 1 % fast or slow under injection gives exactly
100 TC edges and a replaced-cycle error of +99.01 or −101.01 ps with the detector early or late in every
cycle, and a 20 ps offset reads late until 30 codes of reference-side DTC turn it early. A second
module, written by the test, checks the arm latch at N = 7 over 100 reference cycles:

- A ring 3 % slow is injected in every window, with a replaced-cycle error of −416.67 ps, the detector
  late and no OUT period over one ring period.
- A ring 6 % fast has OUT wait 566 ps for the reference in every window, a longest OUT period of 1.420
  ring periods and no lost edge. At 8 % fast the wait is 741 ps, 1.560 ring periods, and all 100 windows
  lose an edge.
- A ring 10 % slow opens its window 317 ps after the reference and waits for the next one, so it makes 50
  TC edges and loses 50 edges, with OUT periods of 6.6 ring periods.

A third module pins a ring at 699 MHz with 1 ps of jitter a period and no detector noise, gates one
window in four at N = 7, and must give an injected cycle 7 periods of jitter (2.65 ps rms) and a
post-gate cycle 14 (3.74 ps) at twice the period error.

OUT edges 1, 1.4 and 1.6 ring periods apart count one lost edge. The reset test is run on a stand-in of
``jarim_ctrl`` (``tests/cases/logic_reset_stub.sv``), which must give 0, and with one output made unknown
one clock in 256, which must give 80.

Results
-------

``python3 benches/logic.py``, the sign-off's logic bench, at commit 841cdac, with the bound of 48 samples on
step one, gates 5 to 9 cycles apart and the settle mask (Control logic, Offset calibration), reported
``failures = 79``, ``calibration_failures = 0``, ``reset_unknowns = 0`` and ``cpu_s = 476.7``. Of the 79
failed checks, 77 are the lost OUT edges of Findings, one is the step-two case from +2 codes (−2.19 ps
without step two, −1.54 ps with it, DBT 22), and one is the band step down with calibration kept, whose
first calibration had left DBT at 84: kept through the relock, it held the 64-cycle mean of the
replaced-cycle error at 3.76 ps from the relock, over the check's 3 ps. Over the 61 runs that calibrate
OTW ended at the offset's code in 25, one code off in 31 and two codes off in 5, |DBT| passed 64 in 6, and
step one took 170 to 693 cycles; every calibration case ended calibrated by cycle 1813. The same command
on a clone of the tree before these changes (a122454) reported ``failures = 83`` and ``calibration_failures = 2``:
the same 77 lost edges, both step-two cases, the +45 ps cold starts at N = 4 (calibrated after cycle
2000) and N = 7 (OTW four codes off, DBT −94), and two speed-sweep runs. The table and paragraphs below are of
the earlier run named in them.

We ran ``signoff sim signoff/jarim.toml logic --corner tt`` on the working tree after commit 41407c1 with
the threshold rule of step one, the kept calibration and the post-gate noise above (RTL with the
behavioural loop, the loop model following the arm latch, the tt fit of the rebuilt bank's ring and
detector benches). It reported ``failures = 64``, ``calibration_failures = 2``, ``reset_unknowns = 0``
and ``cpu_s = 441.0``. The same command on the same tree before these changes, with 2.5766 ps drawn at
the detector for every decision, reported ``failures = 62`` and ``cpu_s = 400.5``. An earlier run that
gave the same log took 395.8 s, so the CPU figures move with the machine's load. Of the 64 failed
checks, 60 are lost OUT edges, two are cold starts at ±45 ps that end calibrated after 20 us, and two
are the step-two cases. The table below is that run.

With the sequencer's bias wait of 100 cycles after reset (commit 25de7bf) the same command reported
``failures = 83`` and ``calibration_failures = 2``. Every case then starts its search 100 cycles later,
at another phase of the behavioural ring and another draw of the noise. Lost OUT edges rose to 77 (75
after a band search, 2 in the wrong-frequency cases). The calibration failures became the +45 ps cold
start at N = 4, calibrated after cycle 2000, and the +45 ps one at N = 7, whose OTW ended four codes off
with DBT −94. The speed sweep's ring at 1.30 times its law at N = 7 was calibrated after cycle 2000, and at
1.45 times at N = 5 its OTW ended three codes off. The two step-two cases still miss.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Case
     - Runs failed
     - Result
   * - Cold start, N = 4 to 7
     - 4 of 4
     - Locked 773 to 778 cycles after the reset release. Step one took 202, 398, 209 and 445 cycles and
       the loop was calibrated at cycles 1254, 1452, 1258 and 1491 (N = 4 to 7), with OTW 0, 0, 0 and 1
       code from the offset's code and DBT −54, 9, −20 and −80. Each lost an OUT edge at the first
       window after the band search (see Findings)
   * - Ring speed sweep
     - 34 of 44
     - All calibrated 1238 to 1786 cycles after the release, step one 184 to 743 cycles, OTW at the
       offset's code in 19 runs, one code off in 20 and two codes off in 5. 34 lost an edge at the first
       window after the search
   * - TC asynchronous
     - 6 of 12
     - Nearest band kept in every run, search over after 451 to 456 cycles. Six lost an edge at the
       first window after the search
   * - Offset beyond the trim
     - 1 of 1
     - Locked in fallback 2191 cycles after the release, OTW back in moves of 8 codes at least 25 cycles
       apart, but an edge lost after the search
   * - Offsets ±5, ±20, ±45 ps
     - 12 of 12
     - OTW at the offset's code in 6 runs, one code off in 5 and two codes off in one (+20 ps, N = 4),
       step one 152 to 1006 cycles. Ten calibrated 1203 to 1851 cycles after the release. At +45 ps and
       N = 4 and at −45 ps and N = 7 step one took 1006 and 948 cycles and calibration ended after cycle
       2000 (two calibration failures). Eleven lost an edge after the search
   * - Step two, OTW two codes off
     - 2 of 2
     - −2.19 ps without step two and −1.62 ps with it (DBT 20) for +2 codes, 2.70 and 1.49 ps (DBT −46)
       for −2 codes, both beyond 1.05 ps (see Findings)
   * - Band step, fitted fine gain
     - 0 of 2
     - Down +0.16 %, up +0.41 %, both relock in 320 cycles
   * - Band step, 1.3 times the fine gain
     - 0 of 2
     - Down −1.82 %, up +3.57 % with OUT periods up to 1.261 ring periods, both relock in 320 cycles
   * - Band step, 0.7 times the fine gain
     - 0 of 2
     - Down +2.50 % with OUT periods up to 1.184 ring periods, up −2.34 %, both relock in 320 cycles
   * - Band step, calibration kept
     - 0 of 2
     - Relock 321 cycles after the step with DBT kept (27 and −13), calibrated again 692 and 731 cycles
       after the step, OTW 16 before and after with no move beyond one code. The largest 64-cycle mean of
       the replaced-cycle error was 6.95 and 5.47 ps from the step, which holds the landing, and 1.86
       and 1.75 ps from the relock
   * - NDIV change
     - 1 of 1
     - Lock dropped 4 cycles after the write, calibrated at 600.00 MHz 1423 cycles after it. An edge was
       lost after each of the two band searches (two failed checks)
   * - Frequency step, DBT set
     - 0 of 2
     - Lock falls 103 and 105 cycles after the steps, relock after 322 cycles with DBT kept
   * - Wrong frequency, alternating detector
     - 2 of 2
     - No lock from reset, preset lock dropped and not taken again, but the ring 10 % slow loses an edge
       in most windows (see Findings)
   * - Reset release phases
     - 0 of 40
     - Start codes and preset lock kept at every phase
   * - Calibrated hold at DBT ±96
     - 0 of 2
     - No lock drop in 10^6 cycles at either sign, favoured sign 0.8750 of the samples, longest run 69
       and 77 samples (17.25 and 19.25 of the bound's 64 signs in the run rule's measure), 2 and 6 runs
       of 64 equal signs or more
   * - Reset test
     - 0
     - No unknown output

Over the 61 runs that calibrate (cold starts, sweep, offsets and the NDIV change) OTW ended at the
offset's code in 29, one code off in 26 and two codes off in 6, |DBT| reached 83 and passed 64 in 6 runs,
and step one took 404 cycles on average (median 376, 152 to 1006, more than 700 in four runs). The cold
start took 1203 to 1851 cycles at N = 4 to 7 apart from the two runs above: 1254 to 1851 cycles at N = 4
(16 runs, one over 2000), 1238 to 1649 at N = 5 (10), 1258 to 1644 at N = 6 (10) and 1203 to 1786 at
N = 7 (25, one over 2000). Step two took 257 to 282 cycles from its start to calibration done.

For comparison we ran the same testbench and loop model on a scratch copy with the RTL of the tree before
these changes (same seeds, without the two holds). Its step one, four post-gate signs a decision and
the fourth reversal freezing OTW, ended at the offset's code in 15 runs, one code off in 31, two codes off
in 11 and three or four codes off in 4, with |DBT| over 64 in 15 runs. It took 355 cycles on average
(220 to 693). In its band steps with calibration done DBT was cleared at the relock, OTW moved by up to
4 and 2 codes and ended one code off, and the largest 64-cycle mean of the replaced-cycle error from the
relock was 4.48 and 2.40 ps.

The two holds take about 175 s of CPU each in Icarus.

With the window rule of the tried multiplexer (``tb/loop_model.sv`` of commit 15293f6) on a copy of the
same tree with the same parameters, the bench reported ``failures = 2`` and ``cpu_s = 34.0``: step one's
two-code check in the cold start at N = 7 (OTW 1 against 4, as above) and the band step up at 0.7 times
the fine gain, which landed 2.30 % slow, beyond that window's slow limit, and relocked only after 2624
cycles, with 35 windows timed out and 103 left to the ring. No case lost an edge under that rule.

Earlier runs were made on older banks. With the window rule and the ring and detector fit of commit
06c55ea, whose bank units charged through their switches, ``python3 benches/logic.py`` and ``signoff sim
signoff/jarim.toml logic --corner tt`` reported ``failures = 9``. Before the window rule, on the first
bank, the fit of commit a35c6fa gave ``failures = 2`` and the model fitted to the lean band law
``failures = 1``. The run at 06c55ea missed the window cases and step one's two-code check, the two
earlier runs only step one's two-code check.

Planted fault
-------------

``tests/faults/post_gate_sign.patch`` counts the post-gate sample of step one with the wrong sign, so
step one moves OTW away from the offset. We ran the fault as the direction of a post-gate vote inverted
(``vote_up`` in ``offset_cal`` taken from ``!pd_q``) on a copy of the tree of the Results run.
``python3 benches/logic.py`` gave ``failures = 314`` and ``calibration_failures = 64``, against 64 and 2
on the unpatched tree. None of the 61 runs that calibrate (4 cold starts, 44 sweep runs, 12 offset runs
and the NDIV change) ends locked and calibrated, and OTW reaches its end in all of them. Each of the 16
cold starts of the calibration figure fails its four checks on calibration, OTW and its end, and the
offset beyond the trim passes either way. Both band steps with calibration kept fail too. The
``logic_bench`` row still fails without the fault, on the lost edges of Findings. The calibration
figure is zero without the fault since 841cdac (Results), so the ``calibration`` row can catch it, and
the fault check of the sign-off run judges that.

Findings
--------

The first window after a band search loses an OUT edge (open).
  During the search GATE is high and the counter runs free, so when GATE falls the first window opens at
  a random phase of the reference. The arm latch holds OUT until the reference comes, which stretches
  that OUT period to up to a reference cycle. In the Results run 58 of the 75 band searches lost one edge
  this way, and 59 in the run before it, whose ring had no jitter of its own. A scratch copy of the model
  that printed each lost edge, on the tree and seeds of that earlier run, put every one within two
  reference cycles of GATE falling, with OUT periods of 1.51 to 6.40 ring periods. The other searches
  opened their first window close enough to the reference. Apart from that edge
  those runs lock and calibrate as under the window rule.
  This is case 30 of the design review (a window that opens after REF has risen holds OUT low). Only a
  logic that acquires without injection first, or a multiplexer that leaves a late cycle to the ring,
  can avoid it.

A ring outside the latch's pull-in range loses edges (open).
  The kept latch pulls a ring that lies within half a ring period of the reference over N periods, 7.1 %
  at N = 7, at any lag. The three window cases of the window-rule run at 06c55ea pass in the Results run:
  the band step up at 0.7 times the fine gain lands 2.34 % slow and relocks in 320 cycles, the −1 %
  frequency step drops lock after 105 cycles, and the 1.35 times, N = 6 sweep run calibrates. The ring
  stuck 10 % slow of the wrong-frequency cases is beyond that range. Its windows open after the reference
  and hold OUT for the next one, so it loses an edge in most windows, with OUT periods of 6.6 ring
  periods. Lock is refused as it should be, but the no-lost-edge checks of both runs fail.

A preset start at a random ring phase needs the ring held into phase (bench set-up).
  Before the bench held the ring into phase at a preset start, the first run with the window rule lost
  the preset lock in all 40 reset-phase runs. In a scratch trace of one (release at 0 ns, detector
  figures of commit a35c6fa) the window was left to the ring in every cycle, lock fell at cycle 55 and
  rose again at cycle 380. With the kept latch the first window would instead hold OUT for the
  reference, as after a band search. The bench still holds the ring into phase, and a preset start from
  a random phase was not run with the latch.

A calibrated lock at DBT's bound dropped itself (closed).
  This is case 34 of the design review. With DBT at ±96 the locked loop gives the favoured sign 7 times
  in 8, and the earlier loss-of-lock rule of 64 equal signs ended such a lock. We ran the two hold cases
  on a scratch copy of the RTL with that rule (a copy of the testbench with only those cases, same seeds,
  10^6 cycles each). Lock dropped after 28269 cycles at DBT +96 and after 27836 at −96, the loop
  acquired and calibrated again and ended at DBT 53 and −52, and three checks of each hold failed. With
  the run rule, where a favoured sample counts 1 − |DBT|/128 of a sign, the same holds keep lock. Their
  longest runs of 72 and 79 samples reach 18.00 and 19.75 of the 64 signs. A stuck favoured sign at DBT
  +96 now takes up to 256 samples to drop lock. In the control-logic testbench a 1 % ring step at DBT +96
  loses lock after 239 cycles, past that bench's check of 150 cycles, which stays in as a listed miss (Control logic, Testbench).

Band step lands outside the measured overlap (closed at the tt fit, open at the corners).
  This is finding 26 of the Review of the first closed loop. The step table of ``integral_path`` followed
  a nominal band law with a 24.5 % span and missed the tt band lines by up to 4.8 %. The table is now
  built from the ring bench's band lines at tt, slow and fast (Control logic, Integral path). On the
  lines of the rebuilt bank both steps land inside the window at the fitted gain. At the corners 35 of
  the 186 landings miss it, by up to 0.74 % beyond it, all from bands 0 to 8 and the step up from band 10
  at slow. Every landing lies well inside the latch's pull-in range.

Acquisition from mid-scale can't pull a ring more than 1/(2N) slow (closed).
  On the first bank, at 0.65 of the tt ring speed and N = 7, band 0 was the fastest band and ran
  634.9 MHz at mid-scale, 9.3 % under 700 MHz. The search rightly kept it, but acquisition started at
  mid-scale, the injected ring slipped, and the DAC walked down from 508 to 408. Acquisition now starts
  from the code that the count of the band kept predicts, converted on the fast side (Control logic, Band
  search). On the rebuilt bank the same case keeps band 1 and calibrates at cycle 1437 in the Results run.

Step one ended two to four codes from the offset (closed in part).
  This is case 42 of the design review. The earlier step one moved OTW on the majority of 4 post-gate
  signs and froze it at the fourth reversal. At the budget's 2.59 ps a sign is wrong with a probability of
  0.19 at two codes from the balance and 0.33 at one code, so near the balance the majority often pointed
  the wrong way before the fourth reversal. On the rebuilt bank's fit, with 2.5766 ps at every decision,
  OTW ended two codes off in 12 of the 61 runs that calibrate and three codes off in one, the cold start
  at N = 7 (1 against 4, DBT −80). Earlier figures and fits moved the miss between runs, because the
  seeds are fixed and the draws scale with the figure.

  Step one now adds the post-gate signs to ±3 (Control logic, Offset calibration). With the post-gate
  sample's own noise in the loop model, OTW ends at the offset's code in 29 of the 61 runs, one code off
  in 26 and two codes off in 6, and |DBT| passes 64 in 6. The earlier step one on the same testbench and
  seeds ends at the code in 15, one code off in 31, two in 11 and three or four in 4, with |DBT| over 64
  in 15 (Results). Two codes remain possible: a decision half a code from the balance is nearly a coin
  toss, and a wrong one there leaves the last reversal a code further out. A scratch Monte Carlo of the
  rule (Python, sign probabilities from 3.75 ps against 1.232 ps a code, 6 to 10 cycles a sample, the
  hold-offs of the RTL, offsets of ±5 to ±45 ps) gave OTW within one code in 92.5 % of runs and within
  two in 98.2 %. A threshold of 4 gave 95.9 and 99.5 %, but took a third longer.

Step one at ±45 ps took more than its 700 cycles (closed).
  This is case 47 of the design review. A move far from the balance takes three samples and about 44
  cycles with its hold-off and settle count, so the six or seven moves of 6 codes toward a 45 ps offset
  take about 300 cycles, and the decisions near the balance take the rest. A decision at the balance
  takes 9 samples on average and more than 30 in 1.8 % of them. With gates 6 to 10 cycles apart and no
  bound on step one, step one took 625 to 1006 cycles at ±45 ps, and two of the four ±45 ps cold starts
  ended calibrated after cycle 2000. Step one now ends after 48 counted samples once a reversal has
  bracketed the balance, gates come 5 to 9 cycles apart, and the loss-of-lock tests stay masked while the
  loop settles after a hold-off (Control logic, Offset calibration). In the run at 841cdac above (Results), step one
  took 567 to 670 cycles at ±45 ps and every calibration case ended calibrated by cycle 1813.

A band step in service ran the whole calibration again (closed).
  This is case 50 of the design review. The sequencer used to clear DBT on every re-acquisition and run
  step one from 8-code moves after it. In a scratch run of the band steps with calibration kept on the
  RTL before that change (same testbench and seeds), DBT was cleared at the relock, OTW moved by up to 4
  and 2 codes, and the 64-cycle mean of the replaced-cycle error reached 4.48 and 2.40 ps after the relock
  (one check over 3 ps). With the kept calibration DBT stays applied, OTW moves by at most one code, and
  that mean stays at 1.86 and 1.75 ps (Results).

Step two leaves more than 1.05 ps from two codes off (open at the post-gate sample's noise).
  This is the case of finding 25 of the Review of the first closed loop. At 1.06 ps rms at N = 7 (0.3 ps a
  ring period over seven periods and 0.7 ps at the detector), step two from OTW two codes above its
  balance ended with DBT at 93 and the replaced cycle 1.25 ps short. The case needed the lock point moved
  by 2.51 ps less 1.05 ps, at least 1.46 ps. A bias on the detector output moves the lock point to where
  the sign average equals −DBT/128, which for Gaussian timing noise of rms σ is σ·√2·erfinv(DBT/128).
  With DBT at its bound of 96 that is 1.22 ps at 1.06 ps and 2.98 ps at the budget's 2.59 ps. The bound
  keeps a locked loop changing sign about every seventh sample, which the loss-of-lock test needs
  (finding 23 of the same review). At the budget's noise the unchanged RTL ends 0.64 ps from zero
  (DBT 94) from +2 codes and −0.13 ps (DBT −91) from −2 codes with 2.5766 ps at every decision, and the
  case passed.

  With the post-gate sample's own noise, 1.39 times an injected cycle's, the case fails in the Results
  run at −1.62 ps (DBT 20) and 1.49 ps (DBT −46). Over 12 seeds of each sign (a scratch copy of the
  testbench with only that case, seeds 600 to 684) 7 of the 24 runs ended beyond 1.05 ps, at −1.62 to
  2.10 ps, with DBT 20 to 82 from +2 codes and −25 to −96 from −2 codes. The RTL before the threshold
  rule, whose step two is the same, failed 8 of the same 24. The post-gate signs are less one-sided at
  the larger noise, so 32 samples leave DBT short of its balance and spread by some 60 codes. The balance
  itself also moves: step two settles where the post-gate and injected sign averages agree, which with
  post-gate noise k times the injected puts the replaced-cycle error at (1 − k)/(2 − k) of the effective
  offset in the linear region, −0.64 times it at k = 1.39, until DBT's bound stops it. The step-two rule
  is unchanged, and the two checks stay in as misses.

  At the earlier noise we recorded four attempts that keep DBT a bias on the detector output. Each was a
  copy of the RTL with the one change, built in Icarus with ``tb/logic_bench.sv`` cut down to its two
  step-two cases, with their own seeds.

  .. list-table::
     :header-rows: 1

     * - Attempt
       - +2 codes (ps)
       - −2 codes (ps)
       - Result
     * - 63 step-two samples instead of 32
       - −1.17 (DBT 96)
       - 0.63 (DBT −93)
       - DBT held at its bound, 246 more cycles of step two
     * - DBT bound 120 instead of 96
       - −1.12 (DBT 99)
       - 0.98 (DBT −76)
       - DBT below the new bound after 32 samples
     * - Step two balanced at a post-gate sign average of 1.25 DBT/128, the ratio of post-gate to
         ordinary noise at N = 7
       - −1.21 (DBT 95)
       - 0.69 (DBT −93)
       - DBT held at its bound
     * - 63 samples and bound 120 together
       - −0.69 (DBT 96)
       - 0.08 (DBT −77)
       - Lock lost during step two in both runs

  The one attempt that meets 1.05 ps raises the bound that loss of lock needs, loses lock, and adds 246
  cycles to the cold start. A DBT-on-DTC dither that reached −0.41 and −0.14 ps was tried earlier and
  dropped, because it is no longer a digital bias on the detector output, which is the specification's
  step two. None of these changes is in the RTL.

Bench failures met on the way:

- The first case made no ring edge at all, so its band search counted no TC. The ring started at
  time 0, before reset had reached the codes, and took an infinite period from an unknown DAC code. The
  ring now starts at the first code update after a restart, and an unusable frequency stops the run.
- The first band-step cases drifted the ring by 5 ppm a cycle. Tracking at 1/32 LSB a sample (about
  7 ppm of frequency in band 4) then needed signs 70 % one-sided, and the sum test dropped lock before
  the DAC reached the rail. The drift is now 1 ppm a cycle.
- The band-step jump was first taken on the step's own clock edge. While the RTL moved the DAC one
  edge after the band, that read the old code in the new band. The jump is now taken three cycles later,
  and a separate check asks for both on one edge.

Limitations
-----------

- The ring is a straight line per band between the two DAC ends that the ring bench measures. DAC
  nonlinearity and supply or temperature drift are absent.
- Only tt is fitted. The ring speed sweep stands in for the other corners.
- The parameter file comes from the ring and detector benches on the schematic, run on the working tree
  after commit 15293f6 with the rebuilt bank.
- The window opens at the OUT falling edge, with no counter or arm-latch delay, so the model's slow
  limit of half a ring period over N periods is the widest the latch can have. On the ring bench's
  window runs at 12ac957 the latch lost edges with REF 2 % early at ss, 1.71 V, −40 °C.
- A preset start begins with the ring held into phase, so the bench does not test how the loop takes a
  preset lock from a random phase.
- The DTC pair is linear at the fitted mean LSB. The per-code curve of the detector bench is not used.
- Reset release is checked in zero-delay RTL simulation. A release inside a flip-flop's recovery window
  can't split the flops here, so the synchroniser's benefit shows only as known outputs and start codes.
- The detector has no metastability and its noise is white. The ring's period jitter is white too, and
  the budget's split of the tt figure at N = 7 stands for every N.
