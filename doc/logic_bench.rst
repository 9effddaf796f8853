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
  GATE is high. The multiplexer follows the window rule of the ring core:

  - The window arms a sixth of a ring period after that falling edge plus the latch delay, if INJ and
    OSC are both still low at the multiplexer inputs there. INJ is REF, which reaches OUT
    :math:`t_{mux,inj}` later, and OSC leads the ring's own edge at OUT by :math:`t_{mux,osc}`. A window
    that does not arm leaves the cycle to the ring, which makes its edge at its own time.
  - In an armed window a reference that reaches OUT before the own edge, or within the time-out after
    it, replaces the edge, and the ring runs on from the replaced edge. SEL closes once OSC has risen.
  - A reference later than that times out. The OSC side then makes the edge a fixed delay after the own
    edge, with no injection, and the ring runs on from there.

  OUT therefore never waits for a reference edge, and TC is made by the modelled ring and is never tied
  to the reference. The model counts an OUT period longer than 1.5 ring periods (the longer of the
  periods at its two edges) as a lost edge, which the circuit must never make.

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
     - 161.2 to 1286.0 MHz, least span 23.2 %
     - ring bench at tt, ``tuning.csv``
   * - Offset :math:`\delta` at OTW = 0
     - +5.74 ps
     - pdmux bench at tt, ``offset_signed_ps`` (the fit file holds it with the model's sign, −5.74 ps)
   * - Injection path :math:`t_{mux,inj}`
     - 133.6 ps
     - pdmux bench at tt
   * - OSC path :math:`t_{mux,osc}`
     - 139.7 ps
     - pdmux bench at tt
   * - Arm point
     - 1/6 of a ring period and 0.25 ns after the OUT falling edge
     - ring core, stage delay and the arm latch's 0.1 to 0.25 ns, taken at its slow end
   * - Time-out
     - 0.2 ns after the own edge, edge from the OSC side 0.24 ns after it
     - ring core, time-out of about 0.2 ns and an edge 0.2 to 0.28 ns after the own edge
   * - DTC LSB :math:`t_{LSB}`
     - 1.231 ps
     - pdmux bench at tt
   * - Detector timing noise
     - 2.5766 ps rms a decision
     - noise budget at tt, ``detector_total_sigma_ps`` of the model bench
   * - Ring period jitter
     - 0
     - held in the detector timing noise

The parameters come from ``tests/cases/logic_model_tt.json``, written by ``model/fit.py`` from the
outputs of ``signoff sim signoff/jarim.toml ring --corner tt`` and ``... pdmux --corner tt`` (schematic
with estimated wire loads), which are kept beside it. ``tests/cases/logic_model_tt.txt`` gives the
command and the run. ``benches/logic.py`` hands the needed keys to the model as a plain text file, and
the model stops with an error if any key is missing.

The arm point and the time-out are parameters of ``tb/loop_model.sv`` in ns (``ARM_STAGE_PERIODS``,
``ARM_LATCH_NS``, ``TIMEOUT_NS``, ``TIMEOUT_EDGE_NS``), from the ring core's arm latch and time-out. The
latch is taken at the slow end of its 0.1 to 0.25 ns, so the model injects no cycle that a slow latch
would leave out. With the tt paths that puts the arm point 93 ps ahead of INJ in lock at 700 MHz. The
pdmux bench at tt (``arm_ahead_ps``, the run of the parameter file) measured 186 ps, which a latch of
0.156 ns would give. A ring is then injected from 0.9 % slow to 2 % fast at N = 7, and from 4.5 % slow
at N = 4. Beyond the slow limit no window arms and the ring keeps its own time. Beyond the fast limit
every window times out and holds the edge 0.24 ns, which still pulls a ring up to about 3 % fast.

The detector timing noise is the noise budget's figure at tt, from ``signoff sim signoff/jarim.toml
model --corner tt`` on the working tree (schematic), with the model fitted to the lean band law of
``benches/lean_ring.py``. At commit 1cae924, with the model fitted to the ring bench's full sweep, the
same figure was 2.4564 ps and, before the capacitor on the DAC's minimum-current cascode node,
2.5922 ps. The bench holds 2.5766 ps, the figure of the clean-clone run at f344312. The budget adds the detector's own noise, the reference buffer's twice and the
ring's jitter over N = 7 periods in power. The ring's share is already in it, so the bench draws the whole
figure at the detector and the ring runs without jitter of its own. Two simplifications follow:

- The figure holds seven ring periods and is used at every N, which overstates the ring's share at N = 4
  to 6.
- A post-gate sample gets the same noise as an ordinary one. On the chip its ring edge has run 2N periods
  since the last replacement and carries twice the ring's share.

The bench's earlier setting, 0.3 ps a ring period and 0.7 ps at the detector (1.06 ps at N = 7), was about
0.41 of the budget's figure.

Cases
-----

Each case is a named group of checks. A failed check prints ``FAIL case: check`` and adds one to
``failures``. The cold start, sweep, offset, fallback and reset-phase cases also fail on any cycle with
an unknown output, and every case fails on a lost OUT edge in the loop model.

A preset start stands for a loop in lock. No window waits for the reference, so a ring started at a
random phase would first have to be pulled into phase by the loop itself. When the counter leaves
reset after a preset start, the model therefore holds the ring once, by less than a reference cycle,
so that the first window's own edge falls on its injected edge. That hold is left out of the lost-edge
count. Cold starts get no such help.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - Checks
   * - Cold start, N = 4 to 7, fitted offset
     - One band search with GATE high and no injection throughout. The band kept is the one whose
       mid-scale frequency is nearest N x 100 MHz, within two counts. Locked and calibrated within
       2000 reference cycles (20 us) of the reset release and still so 300 cycles later, lock never
       lost after it was first taken, OTW within two codes of the offset, never at ±127
   * - Ring speed 0.65 to 1.45 of tt, in steps of 0.05 at N = 7 and 0.1 at N = 4 to 6 (44 runs)
     - As the cold start
   * - TC asynchronous, 12 runs at ring speeds from 0.83 to 1.18 and starting phases 0.03 to 1.02 of a
       ring period, N = 4 to 7
     - Search ends within six steps, GATE high throughout, nearest band kept within two counts
   * - Offset beyond the trim (1.3 x 127 LSB, 185.7 ps), N = 7, OTW_PRESET = 10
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
       it. The case line gives the windows that timed out or were left to the ring, the lost edges and
       the longest OUT period
   * - NDIV from 7 to 6 in lock (register write)
     - Lock dropped within 130 cycles, one band search with GATE high, locked and calibrated at N = 6
       within 2000 cycles, ring at 600 MHz ±0.5 %
   * - 1 % frequency step in lock with DBT = +48, and −1 % with DBT = −48
     - Lock falls within 200 cycles, and is taken again
   * - Ring stuck 10 % slow with the detector alternating, from reset and from a preset lock
     - Lock never taken in 4000 cycles, the preset lock dropped and not taken again
   * - Reset released at 40 phases of the reference (0 to 9.75 ns after REF rises), preset lock
     - Start codes on the outputs in the first four cycles, lock held 300 cycles at the preset band,
       no band step or search
   * - Registers
     - STATUS and BAND read back the status and band outputs

The ring stuck 10 % slow is beyond the pull of the injection at N = 7, which only holds a ring slow by
less than half a period over N periods (7.1 %). A ring nearer the target is pulled to exactly N edges a
reference cycle, so its TC count is right and only the detector sum can tell.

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
DIR`` keeps the build and the logs (``logic_bench.log`` has one ``case`` line per run with its figures).
The bench fails on a build error, a simulator exit other than 0, a missing end line, a garbled or
repeated figure line, or a count of ``FAIL`` lines that differs from ``failures``.

``tests/test_logic_bench.py`` checks that parsing on good, garbled and missing lines and on bad parameter
files. It also runs the model alone on known answers (``tests/cases/loop_model_check.sv``, noiseless):
750 MHz at modulus 4 gives 187 TC edges in 1 us, a ring 1 % fast or slow under injection gives exactly
100 TC edges and a replaced-cycle error of +99.01 or −101.01 ps with the detector early or late in every
cycle, and a 20 ps offset reads late until 30 codes of reference-side DTC turn it early. A second
module, written by the test, checks the window rule at N = 7: a ring 1 % slow is injected in all 100
windows, a ring 2.5 % fast (reference 244 ps after the own edge) times out in all 100 with the detector
early and a longest OUT period of 1.172 ring periods (0.24 ns on 1.394 ns), and a ring 3 % slow is
injected in at most 5 windows and makes 94 to 97 TC edges in 1 us. OUT edges 1, 1.4 and 1.6 ring periods
apart count one lost edge. The reset test
is run on a stand-in of ``jarim_ctrl`` (``tests/cases/logic_reset_stub.sv``), which must give 0, and
with one output made unknown one clock in 256, which must give 80.

Results
-------

With the window rule in the loop model, the ring and detector fit of commit 06c55ea and the detector
noise at 2.5766 ps, ``python3 benches/logic.py`` and ``signoff sim signoff/jarim.toml logic --corner tt``
on the working tree (RTL with the behavioural loop, tt fit) both reported ``failures = 9`` and
``reset_unknowns = 0``, in 34.4 and 34.2 s of CPU. No case lost an OUT edge, and the longest OUT period
of the band-step cases was 1.173 ring periods.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Case
     - Runs failed
     - Result
   * - Cold start, N = 4 to 7
     - 0 of 4
     - Locked 776 to 840 and calibrated 1311 to 1587 cycles after the reset release
   * - Ring speed sweep
     - 1 of 44
     - At 1.35 and N = 6 acquisition started 2.1 % fast, beyond the time-out, drifted to about 4 % fast
       and never calibrated (four failed checks, see Findings). The other 43 calibrated 1254 to 1562
       cycles after the release, OTW within two codes
   * - TC asynchronous
     - 0 of 12
     - Nearest band kept in every run, search over after 452 to 455 cycles
   * - Offset beyond the trim
     - 0 of 1
     - Locked in fallback 2159 cycles after the release
   * - Offsets ±5, ±20, ±45 ps
     - 1 of 12
     - At −20 ps and N = 4 step one froze OTW at −19 against −16 (DBT −86), the step-one miss of Findings.
       The others end within two codes
   * - Step two, OTW two codes off
     - 0 of 2
     - −2.26 ps without step two and 0.06 ps with it (DBT 80) for +2 codes, 2.79 and −0.11 ps (DBT −89)
       for −2 codes
   * - Band step, fitted fine gain
     - 0 of 2
     - Down +0.86 %, up −0.25 %, both relock in 320 cycles
   * - Band step, 1.3 times the fine gain
     - 0 of 2
     - Down −0.49 %, up +2.21 % with 3 windows timed out, both relock in 320 cycles
   * - Band step, 0.7 times the fine gain
     - 1 of 2
     - Down +2.98 % relocks in 384 cycles after 19 windows timed out. Up −2.79 % lands beyond the
       window's slow limit and is never pulled back. The DAC walks to zero, the band steps again to 8
       and a band search follows (three failed checks, see Findings)
   * - NDIV change
     - 0 of 1
     - Lock dropped 4 cycles after the write, calibrated at 599.93 MHz 1614 cycles after it
   * - Frequency step, DBT set
     - 1 of 2
     - +1 %: lock falls after 66 cycles, relock after 322. −1 %: the ring is not injected and lock does
       not fall within 400 cycles (see Findings)
   * - Wrong frequency, alternating detector
     - 0 of 2
     - No lock from reset, preset lock dropped and not taken again
   * - Reset release phases
     - 0 of 40
     - Start codes and preset lock kept at every phase
   * - Reset test
     - 0
     - No unknown output

Step one left OTW two codes off in 4 of the 60 runs that calibrate and three codes off in one. The two
sweep misses of the run below (1.15 times at N = 4 and 1.35 times at N = 5) end at the offset here,
because the new fit moves every draw near the balance.

Three scratch runs of the same tree with one window parameter changed, built by hand in Icarus, show
how much the failures hang on the figures within their ranges:

- Arm latch at 0.156 ns, where the arm point lies 186 ps ahead of INJ as in the pdmux bench: 8 failures.
  The −1 % frequency step is injected and drops lock. The rest fail as above.
- Time-out edge at 0.28 ns (with the detector figures of commit a35c6fa and the new band lines): the
  1.35 times N = 6 sweep run calibrates. At 0.2 ns two more sweep runs fail to calibrate or lock (1.45 times at N = 6, 1.05 times
  at N = 7).

Before the window rule, with the ring and detector of commit a35c6fa and the detector noise at
2.5766 ps, ``signoff sim signoff/jarim.toml logic --corner tt`` on the working tree (RTL with the
behavioural loop, tt fit) reported ``failures = 2``, ``reset_unknowns = 0``
and ``cpu_s = 30.6``. Both misses are sweep runs in which step one freezes OTW outside the two-code
check: at 1.15 times the ring speed and N = 4 at −6 against −3 (DBT −62), and at 1.35 times and N = 5
at −7 against −3 (DBT −93), as in Findings. The offset runs end within two codes (+45 ps at N = 7 at 40
against 40), and step two from two codes off ends 0.57 ps (DBT 92) and −0.13 ps (DBT −78) from zero.
The rest of this section is the run at 2.5922 ps.

We ran ``signoff sim signoff/jarim.toml logic`` on the working tree with the model fitted to the lean band
law and the noise of Loop model in ``tb/logic_bench.sv`` (RTL with the behavioural loop, tt fit, no
transistor corner). It reported ``failures = 1``, ``reset_unknowns = 0`` and ``cpu_s = 26.3``. A second
run through ``python3 benches/logic.py`` on a copy of the same tree gave an identical log.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Case
     - Runs failed
     - Result
   * - Cold start, N = 4 to 7
     - 0 of 4
     - Locked 775 to 778 and calibrated 1409 to 1613 cycles after the reset release (16.1 us)
   * - Ring speed sweep
     - 1 of 44
     - Locked 773 to 843 and calibrated 1257 to 1617 cycles after the release. At 1.35 and N = 5 OTW ends
       at −7 against −3 codes of offset, with DBT at −93. The other 43 end within two codes. At 0.65 and
       N = 7 band 0 calibrates at cycle 1617
   * - TC asynchronous
     - 0 of 12
     - Nearest band kept in every run, search over after 452 to 457 cycles
   * - Offset beyond the trim
     - 0 of 1
     - cal_fail once, locked in fallback 2098 cycles after release, OTW back in moves of 8 codes at
       least 28 cycles apart
   * - Offsets ±5, ±20, ±45 ps
     - 0 of 12
     - OTW within two codes in every run, at 40 against 40 codes for +45 ps at N = 7. Calibrated 1322 to
       1707 cycles after the release
   * - Step two, OTW two codes off
     - 0 of 2
     - −2.43 ps without step two and 0.14 ps with it (DBT 84) for +2 codes, 2.12 and −0.17 ps
       (DBT −78) for −2 codes
   * - Band step, fitted fine gain
     - 0 of 2
     - Down +0.44 %, up +0.86 % (+0.98 % on the step's own cycle), both relock in 320 cycles
   * - Band step, 1.3 times the fine gain
     - 0 of 2
     - Down −0.64 %, up +4.03 %, relock in 384 and 320 cycles
   * - NDIV change
     - 0 of 1
     - Lock dropped 4 cycles after the write, one band search, calibrated at 600.05 MHz 1319 cycles
       after the write
   * - Frequency step, DBT set
     - 0 of 2
     - Lock falls 66 and 65 cycles after the step, relock after 386 cycles
   * - Wrong frequency, alternating detector
     - 0 of 2
     - No lock from reset, preset lock dropped and not taken again
   * - Reset release phases
     - 0 of 40
     - Start codes and preset lock kept at every phase
   * - Reset test
     - 0
     - No unknown output in 16081 samples

The same RTL also failed one check at the earlier noise figures:

- At the budget's 2.4564 ps (``signoff sim signoff/jarim.toml logic`` at commit 1cae924 with that noise in
  the working tree's testbench), the miss was the +45 ps offset at N = 7, where OTW ended at 37 against
  40. Every sweep run ended within two codes, and the +45 ps case at N = 4 calibrated at cycle 1999 with
  DBT at its bound of 96.
- At the bench's earlier 1.06 ps at N = 7 (a scratch run of the testbench at 1cae924), the miss was the
  step-two case from +2 codes, which ended at −1.25 ps, and every run that calibrates ended with OTW
  within two codes.

Planted fault
-------------

``tests/faults/post_gate_sign.patch`` counts the post-gate sample of step one with the wrong sign, so
step one moves OTW away from the offset. On a copy of the tree of the Results run with the patch applied,
``python3 benches/logic.py`` gave ``failures = 240`` against 1 on an unpatched copy. None of the 61 runs
that calibrate (4 cold starts, 44 sweep runs, 12 offset runs and the NDIV change) ends locked and
calibrated, and OTW reaches its end in 56 of them. The row still fails without the patch, because the
sweep run at 1.35 times the ring speed and N = 5 fails (see Findings), so the fault check of ``signoff
run`` can't pass until it does. With the window rule the row also fails on the window cases of Results.

Findings
--------

A ring outside the window's pull-in range gives the loop no frequency information (open).
  The multiplexer now injects only a reference that comes between the arm point and the time-out. At
  N = 7 and 700 MHz that holds a ring from 0.9 % slow to 2 % fast (tt paths, latch at its slow end).
  Beyond the fast limit every window times out and the OSC side makes the edge 0.24 ns late, which
  still pulls a ring up to about 3 % fast. Beyond the slow limit no window arms, the ring slips through
  every phase of the reference and the detector gives as many early as late signs. With the old window,
  which held OUT for the reference, the pull-in range was half a ring period in N periods, 7.1 % at
  N = 7. Three cases of the Results run fall outside:

  - The band step up at 0.7 times the fine gain lands 2.79 % slow. The DAC walks to zero instead of up,
    the band steps again and a band search follows.
  - The −1 % frequency step with DBT = −48 leaves a ring that no window injects. Its TC count stays
    within 63 to 65 a window and its signs balance, so lock does not fall. A scratch run of the same case
    continued for 4000 cycles: the ring wandered between 685 and 693 MHz, 5 to 9 windows in 400 injected,
    and lock was taken and dropped again.
  - At 1.35 times the ring speed and N = 6, acquisition starts from the search count on the fast side,
    here 2.1 % fast. It was not held and drifted to about 4 % fast, where lock rose on balanced signs
    and fell on the TC count three times.

  The band-step landings in service stay inside the range at all three corners (Control logic,
  Integral path), with as little as 0.2 % to spare on the slow side at N = 7. The start code of acquisition and the
  loss-of-lock test were designed for the old range, and the loop has no frequency detector outside the
  band search.

A preset start at a random ring phase loses its lock (bench set-up changed).
  Before the bench held the ring into phase at a preset start, the first run with the window rule lost
  the preset lock in all 40 reset-phase runs. In a scratch trace of one (release at 0 ns, detector
  figures of commit a35c6fa) the window was left to the ring in every cycle, lock fell at cycle 55 and
  rose again at cycle 380. The frequency-step cases lost their DBT on the way and no longer dropped lock
  on the step, and step two started from a loop that had re-acquired. On the chip a preset start, where
  an integration uses one, would do the same unless the counter leaves reset in phase.

Band step lands outside the measured overlap (closed at the tt fit, open at the corners).
  This is finding 26 of the Review of the first closed loop. The step table of ``integral_path`` followed
  a nominal band law with a 24.5 % span and missed the tt band lines by up to 4.8 %. The table is now
  built from the ring bench's band lines at tt, slow and fast (Control logic, Integral path). On the
  lines of the present band bank both steps land inside the window at the fitted gain. At the corners 79
  of the 186 landings miss it, by up to 1.7 %, mostly from bands below 7 whose rails lie above
  720 MHz.

Acquisition from mid-scale can't pull a ring more than 1/(2N) slow (closed).
  At 0.65 of the tt ring speed, N = 7, band 0 is the fastest band and runs 634.9 MHz at mid-scale, 9.3 %
  under 700 MHz. The search rightly kept it, but acquisition started at mid-scale, the injected ring
  slipped, and the DAC walked down from 508 to 408. Acquisition now starts from the code that the count
  of the band kept predicts, converted on the fast side (Control logic, Band search). Here the count is
  102 against 112 and the start code 952 against 960 for 700 MHz, 0.2 % slow from the rounding of the
  count and well inside the pull range. The case calibrates at cycle 1617 in the Results run.

Step one ends three or four codes from the offset in sweep runs (open).
  At 1.35 times the ring speed and N = 5, step one freezes OTW at −7 against the −3 codes of the offset,
  and the run fails its two-code check. Step one moves OTW on the majority of 4 post-gate signs. At the
  budget's 2.59 ps a sign is wrong with a probability of 0.19 at two codes (2.25 ps) from the balance and
  0.33 at one code, so near the balance the majority often points the wrong way before the fourth reversal
  freezes OTW. Over the 61 runs that calibrate, OTW ends four codes off once, two codes off 12 times and
  within one code in the rest. At 2.4564 ps the miss was three codes at +45 ps and N = 7, with 16 runs at
  two codes, and at the bench's earlier 1.06 ps every run ended within two codes, six of them at two.
  The seeds are fixed and the draws scale with the figure, so a new figure flips other signs near the
  balance and moves the miss to another run.
  At 2.5766 ps a second sweep run misses too: at 1.15 times and N = 4 OTW ends at −6 against −3.
  With the window rule and the fit of commit 06c55ea both sweep runs end at the offset, and the miss
  moves to the offset run at −20 ps and N = 4, at −19 against −16 (DBT −86).

  Step two takes up part of the remainder. A scratch run of the 61 runs that calibrate (a copy of
  ``tb/logic_bench.sv`` that also takes the mean replaced-cycle error over the 1500 cycles after each cold
  start's checks, same seeds and tree as the Results run, the same cold-start lines) gave 1.53 ps for the
  failing run, with DBT at −93 against its bound of 96. Over all 61 runs it gave −1.75 to 1.53 ps.
  Two runs that pass their two-code check also end beyond the 1.05 ps of the step-two case, at −1.68 ps
  (0.95 times the ring speed, N = 4) and −1.75 ps (1.35 times, N = 4). The cold-start checks hold OTW to
  two codes and do not judge this error. The check stays at two codes and the run fails.

Step two left more than 1.05 ps at the bench's earlier noise (closed at the budget's noise).
  This is the case of finding 25 of the Review of the first closed loop. At 1.06 ps rms at N = 7 (0.3 ps a
  ring period over seven periods and 0.7 ps at the detector), step two from OTW two codes above its
  balance ended with DBT at 93 and the replaced cycle 1.25 ps short. The case needed the lock point moved
  by 2.51 ps less 1.05 ps, at least 1.46 ps. A bias on the detector output moves the lock point to where
  the sign average equals −DBT/128, which for Gaussian timing noise of rms σ is σ·√2·erfinv(DBT/128).
  With DBT at its bound of 96 that is 1.22 ps at 1.06 ps and 2.98 ps at the budget's 2.59 ps. The bound
  keeps a locked loop changing sign about every seventh sample, which the loss-of-lock test needs
  (finding 23 of the same review). At the budget's noise the unchanged RTL ends 0.14 ps from zero
  (DBT 84) from +2 codes and −0.17 ps (DBT −78) from −2 codes, and the case passes. At the earlier noise
  we recorded four attempts that keep DBT a bias on the detector output. Each was a copy of the RTL with
  the one change, built in Icarus with ``tb/logic_bench.sv`` cut down to its two step-two cases, with
  their own seeds.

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
- The parameter file comes from the ring and detector benches on the schematic at commit 06c55ea. The
  window's arm point and time-out are the ring core's figures, not fitted, and the latch is taken at
  the slow end of its range in a tt model.
- A preset start begins with the ring held into phase, so the bench does not test how the loop takes a
  preset lock from a random phase.
- The DTC pair is linear at the fitted mean LSB. The per-code curve of the detector bench is not used.
- Reset release is checked in zero-delay RTL simulation. A release inside a flip-flop's recovery window
  can't split the flops here, so the synchroniser's benefit shows only as known outputs and start codes.
- The detector has no metastability and its noise is white.
