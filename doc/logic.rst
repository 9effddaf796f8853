Control logic
=============

The control logic of JARIM is synthesisable SystemVerilog in ``rtl/``. Every flip-flop is clocked by the
inverted buffered reference, so the logic acts on the falling reference edge, 5 ns after the detector has
decided. It samples the detector's latched output (``pd_q``) there, and OTW, GATE, N, the band and the DAC
code all change on that edge, away from the reference edge and the select window. The reset is
asynchronous and active low. The only other clock is TC, which drives one Gray counter.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``jarim_ctrl``
     - Top level, start codes, N to the counter, DTC codes from OTW
   * - ``sequencer``
     - State machine, counter reset release, STATUS flags
   * - ``integral_path``
     - Accumulator, gear shift, delta-sigma onto the DAC LSB, band step on a rail
   * - ``offset_cal``
     - Gate sequence, step one on OTW, step two on DBT, return to the preset OTW, cal_fail
   * - ``lock_detect``
     - Detector sum and TC count over 64 cycles, lock and loss of lock

There is no register block yet. The fields of CTRL, NDIV, OTW_PRESET and GAIN, and the preset codes used
by the model and the transistor loop, are plain input ports of ``jarim_ctrl``, and STATUS, BAND, OTW, DBT
and CODE are plain output ports.

Sign conventions
----------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Convention
   * - ``pd_q``
     - 1 when the ring edge came early (ring fast), so the code goes down
   * - Sign fed to the loop
     - +1 when ``pd_q`` = 0, -1 when ``pd_q`` = 1
   * - DAC code
     - Higher code gives a faster ring
   * - Band code
     - Higher code gives a slower ring
   * - OTW
     - Positive OTW delays the reference-side DTC (``dtc_ref`` = OTW, ``dtc_osc`` = 0), negative OTW
       delays the osc side (``dtc_osc`` = -OTW, clamped to 127)
   * - Period error e
     - Reference period less N ring periods, positive for a fast ring
   * - Effective offset
     - delta - OTW x DTC LSB, where delta is the static offset of the detector and multiplexer paths
   * - Detector phase
     - e - offset in a replaced cycle, 2e - offset in the cycle after a gate, positive means ``pd_q`` = 1
   * - DBT
     - Added to the sign in units of 1/128 of a sign, positive DBT biases the lock point toward an early
       ring edge

At lock the loop holds e equal to the effective offset, so the post-gate phase 2e - offset equals the
offset. A post-gate ``pd_q`` = 1 therefore means the offset is positive, and OTW must go up.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - State
     - Action
     - Leaves for
   * - IDLE
     - Loads the start codes every cycle, clears cal_fail
     - ACQUIRE, or with ``preset_en`` the state named by ``cal_state_preset`` (FALLBACK if
       ``cal_enable`` = 0) with lock asserted
   * - ACQUIRE
     - Integral path at 4 LSB a sample for 256 cycles
     - TRACK
   * - TRACK
     - Tracking gain, waiting for lock
     - STEP_ONE, or RETURN when calibration is off or has failed
   * - STEP_ONE
     - Gates and steps OTW
     - STEP_TWO when OTW freezes, RETURN on cal_fail
   * - STEP_TWO
     - Gates and adapts DBT for 32 post-gate samples
     - DONE
   * - DONE
     - OTW and DBT held, no gating, cal_done asserted
     - RETURN when ``cal_enable`` falls
   * - RETURN
     - DBT cleared, OTW walks back to ``otw_preset``
     - FALLBACK
   * - FALLBACK
     - OTW at its preset, DBT at zero, no gating, fallback asserted
     - STEP_ONE when ``cal_enable`` is set and cal_fail is clear

From every state but IDLE, a loss of lock, a band step or a change of NDIV sends the sequencer to ACQUIRE,
which re-acquires from the present band and code. ``enable`` low or ``restart`` high holds it in IDLE.
cal_fail is cleared only in IDLE, so it stays set across every relock, and a relock after a failure goes
through RETURN to FALLBACK without gating again. ``cnt_rstb`` rises on the third clock after reset.

While the sequencer is in IDLE, and so from reset on, the outputs to the analog side show the start codes
(``band_preset``, mid-scale or ``code_preset``, and the OTW to start from) rather than the reset values of
the registers. The transistor loop therefore starts from its preset codes before the first clock edge.

We have no band search yet. Without ``preset_en`` the sequencer starts from ``band_preset`` and the DAC at
mid-scale and goes straight to acquisition. A band that can't reach the target is only left through the
band step on a rail described below, which is slow and is not a search.

Integral path
-------------

The accumulator holds the 16-bit CODE (10 integer bits to the DAC, 6 fraction bits) and 10 guard bits
below it, because DBT in 1/128 of a sign at the smallest tracking gain (1/512 LSB) needs 16 fraction
bits. It saturates at both ends. A first-order delta-sigma modulator adds the carry of the 6 fraction bits
to the DAC LSB. The DAC output is registered from the next accumulator value, so the sample taken on one
edge reaches the DAC on that same edge.

.. list-table::
   :header-rows: 1

   * - Mode
     - Gain (LSB a sample)
     - When
   * - Acquisition
     - 4
     - 256 cycles after entering ACQUIRE
   * - Hold-off boost
     - move/4, then move/8, move/16, move/32 (move in OTW codes), 3 cycles each
     - First 12 cycles after an OTW move
   * - Tracking
     - 2^-(GAIN+2), 1/32 at GAIN = 3
     - Otherwise

The post-gate sample never enters the accumulator or the lock sum.

When the accumulator has sat on a rail for 16 cycles, the band steps one code toward that rail (a DAC at
the top steps the band down to a faster band, a DAC at zero steps it up). The DAC is then loaded with the
code of equal frequency in the new band, rounded to the faster side, never with the opposite rail. The
code comes from a table of the nominal band law (f(0)/f(31) = 5.4 with capacitance linear in the band
code) and a DAC LSB of 0.019 % of frequency. It becomes a measured ratio once the band search counts
each band.

Offset calibration
------------------

Gates are one reference cycle long and come 6 to 10 cycles apart, the interval taken from an 8-bit LFSR
with a fixed seed. Gating stops during a hold-off.

Step one collects 4 post-gate signs and moves OTW toward their majority, by 8 codes at first. A reversal
of direction, or a tie, halves the step down to one code, and the fourth reversal freezes OTW without a
move. After every move the integral path runs the 12-cycle boost and 8 cycles at tracking gain before the
next gate. The boost is scaled to the move and geared down, so it absorbs the move even at half the
nominal fine gain and ends with a dither well below one code. The sum test of loss of lock is masked
for the 20 cycles.

Step two adds ``(sign + DBT/128) x 4`` codes to DBT on every post-gate sample, with DBT clamped to ±127,
and ends after 32 samples. Because DBT biases the post-gate sample as it biases every other sample, the
loop settles where the post-gate and the ordinary samples have equal sign averages. That is e = 0 when
both see the same noise. With ring jitter dominant the post-gate sample is noisier by about √2, and we
estimate that the balance then moves to about -0.7 of the residual offset left by step one (at most half
a code), so step two only trims within the detector's linear region.

OTW is 8 bits signed and its usable range is ±127. If a step-one move would take OTW to ±127 or beyond,
OTW stops there and cal_fail is set. The sequencer then walks OTW back to ``otw_preset`` in moves of at
most 8 codes, each with the same hold-off, clears DBT, and enters FALLBACK.

Lock detection
--------------

Over windows of 64 cycles the lock detector sums the sign plus DBT/128, leaving out post-gate
samples, and counts TC. TC clocks an 8-bit Gray counter, whose value is brought to the reference domain
through two flip-flops and converted to binary. A single bit changes per TC edge, so a sample taken
mid-change reads the old or the new count.

* Lock is asserted at the end of a window whose sum lies within ±16, whose TC count is 63 to 65, and in
  which the DAC never touched a rail.
* Lock is lost at once when the running sum passes ±48 (not during a hold-off) or the DAC sits on a rail,
  and at the end of any window whose TC count is outside 63 to 65.

Synthesis
---------

``yosys -p "read_slang rtl/*.sv --top jarim_ctrl; synth -top jarim_ctrl; stat"`` gives 1904 generic cells,
202 of them flip-flops. Mapped to the sky130_fd_sc_hd typical library with ``dfflibmap`` and ``abc`` (no
placement or buffering) it is 1653 cells and 13200 um². ``verilator --lint-only -Wall`` and
``iverilog -g2012`` pass without warnings.

Testbench
---------

``tb/run_ctrl_tb.sh`` runs ``tb/ctrl_tb.sv`` in Icarus. The testbench closes the loop around
``jarim_ctrl`` with a behavioural ring and detector:

* ring frequency from the band (its own band law, 5 % steeper than the logic's table) and the DAC code
  averaged over the cycle, with N x K_T = 1.89 ps of period error per LSB (K_T = 0.27 ps at N = 7, the
  same fraction of frequency at every N);
* detector phase from the period error accumulated since the last replaced edge, less the effective
  offset, so a post-gate sample sees 2e - offset;
* ring jitter of 0.3 ps x √N per reference cycle, accumulated the same way, and 0.4 ps at the detector,
  both from fixed seeds;
* TC at the reference rate but with a period 10 ps longer, so that its edges walk through every phase of the
  clock, or at the wrong rate where a case asks for it.

It prints ``failures`` and ``reset_unknowns`` and exits non-zero on any failure. Every output is checked
for unknown bits on every cycle and during reset. The figures below come from this testbench (RTL with the
behavioural loop model, no corner), and one run takes 5.3 s of CPU.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Result
   * - Offsets of ±5, ±20, ±45 ps at N = 4 and 7, plus ±45 ps with a 0.69 ps DTC LSB and two runs at 0.57
       and 1.5 times the fine gain
     - Calibration done, OTW within two codes, OTW never at ±127, lock held, residual offset under 1.5 ps
     - All 17 pass. OTW within one code of the target in every run, residual -0.74 to 0.46 ps, done 936
       to 1344 cycles after reset
   * - ±12 ps offset, step one starting from 4 dither phases
     - OTW within two codes, error left by the hold-off at the first counted post-gate sample under 1 ps
       rms and 2.5 ps peak, lock held
     - All 8 pass. 0.32 to 0.60 ps rms, 1.40 ps peak, against 0.36 to 0.59 ps rms of the loop's own
       wander 40 cycles after a move
   * - Ring 4 % slow with alternating detector signs
     - No lock from reset in 3000 cycles, and a preset lock dropped by the TC count
     - Pass, the preset lock drops at the first window end
   * - 170 ps offset, beyond the trim range
     - cal_fail once, OTW back to the preset in moves of at most 8 codes at least 20 cycles apart, locked
       in fallback within 3000 cycles, no gating in fallback, no second calibration after a forced
       relock, cal_fail cleared by restart
     - Pass, locked in fallback 1433 cycles after reset
   * - Band step in service, ring drifting slow and fast
     - One band step toward the rail, frequency kept within -0.5 to +1 %, relock
     - Pass, +0.13 % and -0.11 %, relock 321 and 449 cycles after the step
   * - NDIV from 7 to 6 while locked
     - Lock dropped, relock at 600 MHz
     - Pass, lock drops 3 cycles after the change, relock at 599.94 MHz after band steps
   * - Reset
     - Start codes on the outputs during reset, counter reset released after it, no unknown output bit
     - Pass

With the planted fault of an inverted post-gate sign in ``offset_cal`` the testbench reports 101 failures
(step one walks OTW to its end and fails in all 25 offset cases).

Limitations
-----------

* No band search. The band comes from ``band_preset`` and is changed only by the band step on a rail.
* No register block. Register fields are input and output ports.
* The band-step table follows the nominal band law and fine gain, not measured counts.
* Step two settles on equal sign averages, so its result depends on the noise of the post-gate sample
  against the ordinary one.
* A ring that never reaches lock stays in TRACK. There is no timeout into a band search.

Design failures
---------------

Acquisition never ran from reset.
  The integral path gave its load input priority over the start of acquisition, and both came in the
  same cycle on leaving IDLE. The loop tracked from mid-scale at 1/32 LSB and took about 3000 cycles to
  lock. We start the acquisition timer in the load branch as well.

An NDIV change on a clock edge was missed.
  Comparing ``ndiv`` with its registered copy misses a change that lands on the edge itself, since the
  copy takes the new value at once. We compare two registered copies. A first version of that fix
  loaded only one copy in IDLE and took every preset start for an NDIV change, so both copies are now
  loaded in IDLE.

The hold-off at acquisition gain hid the offset it was meant to judge.
  With the hold-off at 4 LSB a sample, the error left at the first counted post-gate sample after a
  move was 19 to 21 ps peak against a 12 ps offset, OTW ended up to 12 codes from its target, and one run
  (N = 7, -5 ps) never finished step one. A fixed boost of move/16 LSB, ending at a random point of its
  own dither, still left 3.4 ps peak. We now gear the boost down in four stages of 3 cycles.

A boost of move/8 LSB could not slew an 8-code move at low fine gain.
  At 0.57 times the nominal fine gain (K_T = 0.27 ps at N = 4) the 12 boost cycles absorbed only three
  quarters of an 8-code move. In the -45 ps run OTW overshot to -56, the one-sided signs passed the
  loss-of-lock sum 83 cycles after a move, and calibration restarted once. Starting the boost at move/4
  LSB covers fine gains down to about 0.4 of nominal.

Icarus reported unknown outputs that were known.
  ``$isunknown`` on a concatenation wider than 64 bits returns 1 in Icarus 13. The testbench uses a
  reduction XOR compared with ``1'bx`` instead.

A preset start dropped its lock at the first window end.
  The counter leaves reset on the third clock, inside the first 64-cycle window, and TC passes two
  synchroniser flops, so that window counted about 62 TC pulses. The count test dropped the preset lock
  at cycle 66 in the behavioural loop (tt, N = 7), and the loop re-acquired and calibrated again. The
  first window after the detector starts running can no longer drop lock on its TC count. Taking lock
  still needs a full count in every window.
