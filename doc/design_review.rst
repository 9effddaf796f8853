Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding below
was worked through with a concrete failing case and the plan was fixed before any circuit was
drawn. Cases 11 to 13 come from a second reading of the plan and the specification. The last
column names the test or run that covers the case in this build, or its entry in
``signoff/pending`` where that test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Step one moves OTW on every post-gate sample while the integral path is still absorbing
       the previous move, so the old sign persists and OTW walks to its end (20 ps offset, tt,
       N = 7).
     - Blocker
     - Hold-off after each OTW move (12 cycles at acquisition gain, 8 at tracking gain), sum
       test of loss of lock masked while OTW moves, step one budgeted at 600 cycles.
     - Logic bench cases of +-5, +-20 and +-45 ps offset at N = 4 and 7 (``tb/ctrl_tb.sv``,
       run by ``make test``). Cold start over corners is pending (``cold_start``).
   * - 2
     - Band search keeps a band whose DAC range cannot reach the target, and relock picks it
       again.
     - Blocker
     - Sixth count of the neighbouring band, count at modulus 4, band step on a DAC rail,
       fine span of at least 19 %.
     - Pending (``band_search``). The fine span is measured by the ``ring`` bench.
   * - 3
     - Injection during the band search makes every band faster than the target count exactly
       64.
     - Blocker
     - GATE held high through the whole search.
     - Pending (``band_search``).
   * - 4
     - A schematic sized to 735 MHz at the slow corner falls to 331 to 588 MHz once drawn.
     - Blocker
     - Schematic with wire loads sized for 920 MHz at the slow corner.
     - ``band_low``, ``band_high`` and ``band_overlap`` from the ``ring`` bench at every
       corner. The drawn ring's row is pending (``layout``).
   * - 5
     - Six DTC bits give 43 ps of trim at the fast corner against 58.5 ps needed.
     - Major
     - Seven DTC bits at about 1 ps, OTW 8 bits signed, untrimmed offset target 30 ps.
     - ``trim_range``, ``trim_range_mismatch``, ``offset_untrimmed``,
       ``offset_untrimmed_mismatch`` and the goal ``trim_over_offset`` from the ``pdmux``
       bench.
   * - 6
     - Crossover above 2 MHz once the bang-bang gain is taken as sqrt(2/pi)/sigma.
     - Major
     - Tracking gain 1/32, crossover from the corner's noise estimate with no credit for
       dither.
     - Pending (``crossover``, which needs the noise budget).
   * - 7
     - A select window one OUT period long moves an edge every reference cycle (about
       -10 dBc at ss, 700 MHz), and a fixed-delay close glitches OUT on an early reference.
     - Major
     - SEL set on the OUT falling edge before the replaced edge and cleared after the replaced
       rising edge once OSC is high, counter delay under 340 ps at the slow corner.
     - Window margins printed by the ``ring`` bench at every corner, ``spur`` in the closed
       loop.
   * - 8
     - The band count is read before the TC-domain counter has stopped.
     - Major
     - Freeze acknowledged through two reference flops, Gray count, 74 cycles a step.
     - Pending (``band_search``).
   * - 9
     - Alternating detector signs at a wrong frequency give a zero sum and a false lock.
     - Major
     - Lock also needs the TC count over the window to be 64 within one, and the sum is taken
       on sign plus DBT.
     - Logic bench case of a 4 % slow ring (``tb/ctrl_tb.sv``, run by ``make test``).
   * - 10
     - Returning OTW to its preset in one step trips loss of lock and recalibration never ends.
     - Major
     - OTW returns through the same moves and hold-offs, sum test masked, cal_fail held until
       a restart.
     - Logic bench case where calibration cannot succeed (``tb/ctrl_tb.sv``, run by
       ``make test``), and the ``fallback`` bench.
   * - 11
     - A band step in service restarts the DAC at the opposite rail, which drops the ring by
       the whole fine span (700 to about 613 MHz) and loses the clock.
     - Major
     - After a band step the DAC is loaded with the code of equal frequency in the new band,
       rounded to the faster side, from the nominal band law. Measured band ratios replace the
       law once the band search counts each band.
     - Logic bench case of one band step each way in service (``tb/ctrl_tb.sv``): the
       frequency moves by +0.13 % and -0.11 % across the step, and the loop, which drops lock
       while the DAC sits on its rail, locks again.
   * - 12
     - Acquisition gain in the step-one hold-off leaves a dither of about +-11 ps, larger than
       a 12 ps offset being judged, so OTW can move the wrong way.
     - Major
     - The hold-off gain is geared with the OTW move: a quarter of the move in LSB a sample,
       halved every 3 cycles over 12 cycles. The suggested range of 1/2 to 1/16 LSB could not
       absorb an 8-code move at low fine gain.
     - Logic bench case of a 12 ps offset from four start phases (``tb/ctrl_tb.sv``): the error
       left at each counted post-gate sample is 1.4 ps peak.
   * - 13
     - A change of NDIV while locked can leave lock asserted at the wrong output frequency.
     - Major
     - Any change of NDIV sends the sequencer back to acquisition, and lock is lost when a
       64-cycle TC count lies outside 63 to 65. A new band search on an NDIV change waits for
       the band search.
     - Logic bench case of NDIV going from 7 to 6 in lock (``tb/ctrl_tb.sv``). The band-search
       part is pending (``band_search``).

Review of the first closed loop
-------------------------------

The first closed loop on transistors was read in the same way: netlists, benches, model, logic
and the records of the clean-clone run. Cases 14 to 29 continue the numbering above. Where a
cover is still missing, its entry in ``signoff/pending`` is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - At ss, 1.71 V, -40 C the bias gives 13.5 uA, the DAC sinks 159.7 uA at full scale and
       band 0 tops out at 667.6 MHz, so N = 7 cannot lock.
     - Blocker
     - Both ends of the DAC range raised by 25 % (ten reference diodes for the minimum current, a 5:4 feed of the unit diode), so code 1023 sinks about 200 uA at ss, 1.71 V, -40 C.
     - ``band_high_cold`` of ``signoff/jarim.toml``: ``ring.fmax_mhz`` at least 735 MHz at ss, 1.71 V, -40 C on the ``ring`` bench with the real bias and DAC.
   * - 15
     - The osc-side DTC's reset device recharges its node only to 1.36 V in the 700 ps low
       phase of OSC, so the osc-side trim falls from 135 ps to 5.4 ps at ring rate and reverses
       at the slow corner.
     - Blocker
     - Reset device of both DTCs raised from 1 to 8 um, node x wire load re-estimated at 15 fF, and the ``pdmux`` bench drives OSC from the real ring at about 700 MHz with every compared edge injected through a select window.
     - ``trim_range``, ``trim_range_mismatch``, ``offset_untrimmed``, ``offset_untrimmed_mismatch`` and the goal ``trim_over_offset`` from the ring-rate ``pdmux`` bench at every corner and over 10 mismatch samples.
   * - 16
     - The counter bench loads SEL with 5 fF where the multiplexer and its wire take 15.6 fF,
       so its timing figures and sizing reason are a third too fast.
     - Major
     - ``benches/counter.sp`` loads SEL with ``ring_core_mux`` and 3 fF of wire, and the counter note gives the figures of that load.
     - Counter bench at tt, slow, fast and ss, 1.71 V, -40 C (``doc/counter.rst``); window margins of the ``ring`` bench.
   * - 17
     - The loop bench picks the start code at which the transistor ring shows the model's
       offset, so the printed offset is the search's target, not the loop's balance.
     - Blocker
     - No start-code search. The transistor loop starts from the model's codes, and the model is fitted to a short injected run of the ring near its band. The full form with a settle test took 48.5 minutes a corner, so the bench takes the specification's two runs: the model's settling run and 10 measured transistor cycles from its codes (``doc/loop.rst``, Two runs in place of one).
     - ``loop`` bench at every corner: ``start_code_error_lsb`` (+0.11 at tt and +0.06 at slow in ``signoff sim`` runs of this revision), with ``offset``, ``spur`` and ``lock`` from the transistor cycles.
   * - 18
     - In the short form the lock flag cannot fall within 18 cycles and the step check reads
       the detector, not the logic, so a reversed integral path still passes.
     - Blocker
     - The correction of the right sign is read from the logic's code after the step, not from the detector.
     - ``lock`` and ``lock_typical`` from the ``loop`` bench, read two trace cycles after the detector's sample (the pipelined integral path's lag), and ``tests/test_meas.py``, where a toy loop with a reversed integral path fails the lock test.
   * - 19
     - The step agreement compares the injected step itself with wander of unsettled runs, and
       the model lacks the ring's period memory after an injected edge.
     - Major
     - The step agreement compares settled runs over the step cycle and the cycles after it, and the model carries the ring's period after an injected edge, measured on transistors by the loop bench's local fit. The fit also prints the period's change with the edge's move, which the model does not take yet (``doc/loop.rst``).
     - ``agreement`` from the ``loop`` bench at every corner; ``tests/test_model.py`` shows that a model with injection strength 0.8 or 0.5 misses the 20 % bar against a recorded transistor step response.
   * - 20
     - ngspice exits 0 after an aborted transient, and the bench measured a lock run that
       stopped at 1011 ns.
     - Major
     - The benches fail on "Timestep too small", "simulation(s) aborted" and a waveform that ends before its stop time.
     - Tests of the log and waveform checks in ``tests/test_loop_bench.py``, ``tests/test_pdmux_bench.py`` and ``tests/test_budget.py``.
   * - 21
     - Pending rows that were not true, and benches that fall back to built-in currents and
       supplies when a block or variable is missing.
     - Major
     - ``benches/ring.py`` fails on a missing block or variable, its sweep uses the real DAC and bias and the real osc-side DTC, and the ``pdmux`` bench runs the ring from the real bias and DAC. The pending reasons were rewritten.
     - Tests in ``tests/test_ring_bench.py``, ``tests/test_pdmux_bench.py`` and ``tests/test_budget.py``, which holds the noise budget's ring deck to the real bias and DAC.
   * - 22
     - The integral path misses 100 MHz (-1.38 ns at tt, down to -8.9 ns at ss_100C_1v60 in
       unplaced timing).
     - Blocker
     - pd_q registered, the increments prepared ahead of the sample, the accumulator, modulator and DAC code pipelined.
     - Placement-level timing in ``doc/logic.rst``. The ss, 1.60 V, -40 C library still misses before repair; pending until the flow's ``setup_slack`` row.
   * - 23
     - With abs(DBT) of 32 or more the detector sum can never pass the loss threshold, so a
       1 % frequency step in lock goes unseen.
     - Major
     - Lock is also lost on 64 equal bare signs in a row, and DBT is bounded to 96 and cleared on every re-acquisition.
     - Logic bench case of a 1 % frequency step in lock with DBT at -48 and +48 (``doc/logic_bench.rst``), and ``tb/ctrl_tb.sv``.
   * - 24
     - Reset is released without a synchroniser; a release in the recovery window loaded band 0
       and DAC 0 with lock asserted.
     - Major
     - Two-flop reset synchroniser, asynchronous assert and synchronous release, on every flip-flop.
     - Logic bench case of reset released at 40 phases of the reference; the Icarus reset test (``logic_reset``).
   * - 25
     - The logic bench checks neither step two nor the TC count in service, and its TC is a
       free-running clock.
     - Major
     - The logic bench closes its loops around the model's ring, counter and detector, with TC made by the modelled ring, and has a case that starts in step two with OTW two codes off.
     - ``logic_bench``. At the noise budget's detector noise (2.59 ps at tt, case 39) the step-two case passes from two codes either side (0.64 and -0.13 ps on the rebuilt bank). The bench's failures, 62 with the behavioural ring on the kept arm latch, are listed in ``signoff/pending`` (``doc/logic_bench.rst``, Findings).
   * - 26
     - The band-step table assumes a 21.5 % fine span where the ring bench measures 26.5 % or
       more, so a step lands 1 % off.
     - Major
     - The band-step table comes from the ring bench's band lines at tt, slow and fast: for each step, the code whose worst landing over the three corners lies nearest the -0.5 to +1 % window. The search's count ratios are not used, because a ratio of two 64-cycle counts is good only to 1.8 % at N = 7 (``doc/logic.rst``).
     - Logic bench band-step cases at the fitted and 1.3 times the fine gain pass at the tt fit. ``tb/ctrl_tb.sv`` runs the table on the three corners' lines and lists 35 of 186 landings outside the window on the rebuilt bank, from bands 0 to 8 and the step up from band 10 at slow, all within -1.24 to +1.74 %, inside the 7.1 % that injection pulls at N = 7.
   * - 27
     - Step one never acts on transistors, so a post-gate sign or DTC direction error on
       transistors cannot be seen.
     - Major
     - Two short transistor runs gate injection with OTW 32 codes either side of the model's, each from the code at which the model settles with that OTW held, and check the post-gate decision and the OTW move.
     - ``step_one_transistors`` of ``signoff/jarim.toml`` (``loop.step_one_right``) at every corner.
   * - 28
     - The noiseless transistor detector meets the DBT that the model set for a noisy one, and
       the bias moves the offset by several ps.
     - Major
     - The transistor loop carries the detector's own input noise as a seeded random source sized from ``.noise`` of the detector at its bias.
     - ``loop`` bench (the deck states the source and its size, ``doc/loop.rst``).
   * - 29
     - CI takes 88 minutes against the 30 aimed at, mostly repeated ring sweeps and the
       start-code search.
     - Major
     - No start-code search, a lean injected fit in the closed-loop benches, one real-DAC sweep session for each DAC end, side-by-side sessions, the specification's two runs in place of the long transistor run, and one ring sweep and detector run a corner shared by the benches of a sign-off run. Then a DAC whose unary cells decode in their steering switches (326 transistors in place of 450), ``bypass`` in the ring sweep, the injected, free-running and ``.noise`` runs of a corner shared by the loop and fallback benches, the band capacitor fault aimed at the tt copy of the overlap row, and the model bench's five runs side by side. Then the band top at ss, 1.71 V, −40 °C from band 0 at full code alone (the ``ring_top`` bench), and the detector's ``.noise`` run and the noise budget beside the injected runs.
     - The wall time that ``.ci/run`` prints: 3823 s to the end of ``signoff run`` in the clean-clone run at d8464f0 (3560 s at eb8e25d, 4724 s at 727f919), after the noise budget's ring runs took the real DAC. The 40-minute bar is not met yet (``ci_time`` in ``signoff/pending``).

Review of the corners
---------------------

The corners landing was read in the same way, with short runs of one block at one corner where a
case needed one. Cases 30 to 40 continue the numbering. The fixes of cases 30 to 35 and 38 belong
to the ring core, logic and calibration work that follows, and each names its entry in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - A select window that opens after REF has risen holds OUT low until the next REF edge,
       because ARM sets only while INJ is low. At the slow corner, band 2, with REF 2.5 % fast,
       OUT loses every other reference cycle and the loop never locks.
     - Blocker
     - A late window leaves that cycle to the OSC side, and band steps land on the fast side of
       the target. A multiplexer doing so was built and measured but needs acquisition without
       injection in the logic first (Ring core note, Design failures).
     - The ``ring`` bench's window runs (REF aligned and 2 and 5 % early and late) and the row
       ``missing_edges`` at every corner, which the kept multiplexer misses (listed in
       ``signoff/pending``). Band-step tables from the new bank's band lines in
       ``tests/test_logic.py``, and the logic bench's band steps at 0.7 times the fine gain.
   * - 31
     - ARM sets 259 ps after SEL at ss, 1.71 V, -40 C, so at 725 MHz it comes up to 20 ps after
       REF, and the ring bench times the open margin from SEL.
     - Major
     - Time the open margin from ARM (or its successor) and size it for extracted wiring.
     - ``arm_margin_ps`` of the ``ring`` bench's aligned window run and the row ``window_arm``
       (at least 50 ps) at every corner.
   * - 32
     - The band bank's 1.2 um MIM unit is below the 2.00 um minimum of the kit's Magic device
       procedure, so the bank can't be drawn as simulated.
     - Blocker
     - The bank is rebuilt on 2.0 um x 2.4 um units whose far plates are switched to VSS, with a
       keeper per bit for the off plates and stages of over twice the current. A bank of
       2.8 um units behind switches between the stage and the capacitor came first and gave
       the ring a period memory at slow that injection could not hold (Ring core note, Design
       failures).
     - ``tests/test_generator_limits.py`` holds every device of ``analog/ring_core.spice`` to the
       kit's Magic device procedures. The band rows at every corner.
   * - 33
     - No extraction factor meets both ends of the range: band 31 at code 0 runs at 415.9 MHz
       at ff, 1.71 V, 125 C, and band 0 at full code 5.5 % over 735 MHz at ss, 1.71 V, -40 C.
     - Blocker
     - Larger bank units against stages of over twice the current widen the range at both ends.
     - ``band_low_hot`` (``ring_bottom`` at ff, 1.71 V, 125 C) and ``band_high_cold``
       (``ring_top`` at ss, 1.71 V, -40 C), and ``make crossings`` (Corner crossings note, run on
       the tried multiplexer).
   * - 34
     - With DBT at its bound of 96, one sign comes 87.5 % of the time at balance and 64 equal
       signs drop a calibrated lock every few hundred thousand cycles.
     - Major
     - For the sign that DBT favours, count the run as sign plus DBT.
     - The logic bench's holds of 10^6 cycles at DBT +96 and -96 at the budget's detector noise
       (no lock drop), and its 1 % frequency steps, which still drop lock. In the control-logic
       testbench a 1 % step at DBT +96 drops lock after 239 cycles, past that bench's 150-cycle
       check, which stays in as a listed miss (``ctrl_loss_dbt96``).
   * - 35
     - The cold start begins while the DAC's filtered bias is still settling, so the first band
       search steps count a ring 10 to 60 % slow.
     - Major
     - A bias-ready condition or a wait sized from the DAC's settling before the band search,
       and a model cold start from a supply ramp.
     - The DAC's start-up bypass and ``settle_99_us`` of ``benches/dac.sp`` at five corners, the
       sequencer's 100-cycle bias wait (``tb/ctrl_tb.sv`` checks that enable waits for it), and
       ``cold_start`` of the ``model`` bench, which co-simulates the wait. Its cold starts begin at
       a 100 ns supply ramp, the model ring following the DAC current that the bench measures at
       its corner (Behavioural loop model note, Cold start).
   * - 36
     - Benches read results that another bench made, and the loop's offset changed from one
       machine to the next (2.36 against 1.95 ps at tt on the same commit) because ten unsettled
       transistor cycles magnified the last digits of the model's fit.
     - Blocker
     - Every bench makes its own runs from its own header and netlist. The model and loop
       benches fit the band law from a lean set of ring runs (``benches/lean_ring.py``) and
       take the detector run of their own corner. Every loop figure comes from a settled run.
     - ``tests/test_lean_ring.py`` (the lean fit against a recorded full sweep at tt, within
       1 %), the loop bench's ``--start-offset-lsb`` runs at fast (``doc/loop.rst``), and no
       ``shared_results`` module.
   * - 37
     - The calibrated offset and spur were taken over ten transistor cycles that had not
       settled (detector duty 0.000 against 0.535 for DBT at tt).
     - Blocker
     - The lock run restarts inside its own bias run, with the analog blocks warm, from the
       model's band, OTW and DBT and the code at which the bias run's detector calls balance
       DBT, and goes on until the settle test of ``meas.trace`` passes over 16 cycles (duty
       within 3/16 of the balance of DBT, each half within 3/8, code trend within 0.25 LSB),
       then measures 10 cycles and steps the reference. A run that has not settled 56 cycles
       after the restart prints ``settled = 0`` and no offset, spur or power.
     - ``settled`` and ``settle_cycles`` of the ``loop`` and ``fallback`` benches, the settle
       and detector-balance tests in ``tests/test_meas.py`` and the lock run's session and bias
       run in ``tests/test_loop_bench.py``. The slow corner's run does not settle yet (listed
       in ``signoff/pending``).
   * - 38
     - Step one on transistors at fast does not decide: started 32 codes above balance the
       loop holds one detector sign for 35 cycles and the post-gate samples tie.
     - Major
     - Find why on transistors at fast and let step one decide only on a loop that has settled
       after its last move.
     - Step one gates only after a settle count: eight injected samples in a row whose running
       sum of sign plus DBT stays within four signs (``rtl/offset_cal.sv``), and
       ``step_one_right`` of the ``loop`` bench at every corner (slow listed in
       ``signoff/pending`` while its lock run is).
   * - 39
     - The model, the logic bench and the transistor loop used three different detector noises,
       a third to a half of the noise budget's.
     - Major
     - One rms timing error at the detector for each corner, the noise budget's
       ``detector_total_sigma_ps``: the model runs with it, the transistor runs carry it as a
       voltage at the detector's DATA input (times the DATA edge's slew), and the logic bench
       uses the tt figure.
     - ``detector_sigma_ps`` and ``detector_noise_mv`` of the ``loop`` bench, the model runs'
       ``--noise-ps``, and ``tests/test_logic_bench.py``.
   * - 40
     - The sign-off run took 254 CPU minutes on 8 cores and 137 on 2, with little room for the
       settled loop, the layout and the flow.
     - Major
     - Runs made once in each bench, lean fits, and ``.ci/run`` printing its own CPU minutes
       beside its wall time.
     - The CPU and wall time that ``.ci/run`` prints, and ``ci_time`` in ``signoff/pending``
       while over 200 CPU minutes or 40 minutes.
   * - 41
     - Lock is lost at the slow corner: the restart lands about 2 LSB from the transistor
       detector's balance, which lies several ps from where the model's calibration puts it.
     - Blocker
     - The lock rule of case 34, step one within a code (case 42) and the model's detector
       offset taken under the loop's own conditions.
     - ``lock`` at every corner from the ``loop`` bench (listed in ``signoff/pending`` where
       missed). The gap's parts at slow were found in a held-logic sweep (Closed loop on
       transistors, design failures).
   * - 42
     - Step one stops two to four codes from balance at the budget's detector noise, and the
       model's step two needs DBT 70 to 96.
     - Major
     - Accumulate post-gate signs to a threshold sized at the post-gate sample's noise, freeze at
       the first reversal at one code, scale the hold-off with the move.
     - The logic bench's speed sweep and cold starts at the budget's noise (final OTW within one
       code in 55 of 61 calibrating runs and within two in all), and ``model_otw`` and
       ``model_dbt`` of the ``loop`` bench at every corner.
   * - 43
     - The DAC's filtered bias follows the loop's phase: it rose 0.13 mV after the 50 ps
       reference step at fast, and the step agreement followed it.
     - Major
     - The DTCs' starve mirrors rectified their edge kicks into the shared NBIAS, which the DAC's
       filter followed. Each DTC now has its own local bias, so NBIAS carries only quiet gates.
     - ``bias_step_mv`` of the ``loop`` bench, the filtered bias's largest move over the 11
       cycles after the step against the measured cycles, and the held-logic runs in the Closed
       loop on transistors note, design failures. It is 0.012 to 0.026 mV over the corners, above
       0.02 mV at slow and fast (``bias_step_move`` in ``signoff/pending``).
   * - 44
     - The lock run's bias run and two restarts stand in for states that the circuit should reach
       on its own.
     - Major
     - Once the filtered bias holds, the lock run starts once from the model's codes and runs until
       its settle test passes.
     - The ``loop`` and ``fallback`` benches' single start (``start_error_ps``, ``settle_cycles``).
   * - 45
     - Ten settled cycles give the offset a standard error of about 0.8 ps, and the first window
       that passes a noisy settle test tends to lie at its bound.
     - Major
     - Print the offset's standard error beside ``spo_ps`` and let the measured cycles meet the
       settle test too.
     - ``spo_stderr_ps`` of the ``loop`` bench (``meas.loopfig``, with its tests in
       ``tests/test_meas.py``), and the settle test of ``meas.trace`` over the window and the 10
       measured cycles after it (``measured_settled``). The two fast starts are compared in the
       Closed loop on transistors note, Results.
   * - 46
     - The fallback rows at slow and fast are model figures that the sign-off table labels
       schematic.
     - Minor
     - The datasheet takes each figure's source from the bench's own statement.
     - Pending (``fallback_source_label``), mended with the datasheet.
   * - 47
     - More votes per decision at the small moves make step one 870 to 1300 cycles and the cold
       start 21 to 24 us.
     - Major
     - A threshold decision, so that moves far from balance decide in a few samples.
     - ``cold_start`` at every corner from the ``model`` bench, and the logic bench's
       ``calibration`` figure (two cold starts at +-45 ps over 2000 cycles, listed in
       ``signoff/pending``).
   * - 48
     - A DC path on every off plate loads band 0, which must reach 735 MHz at ss, 1.71 V, -40 C.
     - Major
     - Budget the path's load against band 0 at that crossing, or arrange the bank so that an off
       node does not swing.
     - The bottom-plate bank (Ring core note) and ``band_high_cold`` at ss, 1.71 V, -40 C.
   * - 49
     - The post-gate sample carries about 1.4 times the injected cycle's timing noise, which
       neither the model nor the logic bench gives it.
     - Major
     - Size the decision at the post-gate sample's noise and give that sample its extra N periods
       of ring jitter in the model and the logic bench.
     - The logic bench's post-gate jitter (3.59 ps against 2.58 ps injected, a known-answer test in
       ``tests/test_logic_bench.py``). The model's is pending (``step_one_within_code``).
   * - 50
     - A band step in service reruns the whole calibration, leaving the replaced cycle 4 to 11 ps
       off for about 120 cycles.
     - Major
     - After a band step or a relock with calibration done, keep OTW and DBT and resume step one at
       one code.
     - The logic bench's band steps with calibration done, which keep OTW within one code and
       print the largest replaced-cycle disturbance.
   * - 51
     - One seed at each N hides cold starts over 20 us from slow step-one decisions near balance.
     - Major
     - Gates 3 to 7 cycles apart; step one bounded at 48 samples once bracketed.
     - ``cold_start_seeded``: 250 seeded starts per N, ``model`` bench.
