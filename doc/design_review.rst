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
