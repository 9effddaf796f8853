Control logic
=============

The control logic of JARIM is synthesisable SystemVerilog in ``rtl/``. Every flip-flop of the reference
domain is clocked by ``clk``, the inverted buffered reference, so the logic acts on the falling reference
edge, 5 ns after the detector has decided. OTW, GATE, N, the band and the DAC code all change on that
edge, away from the reference edge and the select window. The only other clock is TC, which drives the
Gray counters of the band search and of lock detection.

A cold start runs the band search, acquires at high gain, waits for lock and then calibrates in two steps.
Loss of lock re-acquires from the present band, and an NDIV change or a restart runs the band search
again.

Ports
-----

``jarim_ctrl`` is the top level. Register writes are synchronous to ``clk``, and read data follows
``reg_address`` without a clock. The register reset values and the preset start are tie-offs. An
integration ties them to constants, the values that the rows below name, and the testbenches and the model
drive them to start the loop from given codes.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Bits
     - Function
   * - ``clk``
     - in
     - 1
     - Inverted buffered reference, 100 MHz
   * - ``rst_n``
     - in
     - 1
     - Reset, active low, asserted asynchronously and released through two flip-flops
   * - ``tc``
     - in
     - 1
     - Counter terminal count, clocks the band search and lock counters in their own domain
   * - ``pd_q``
     - in
     - 1
     - Detector output, 1 when the ring edge came early
   * - ``reg_write``
     - in
     - 1
     - Write strobe, ``reg_write_data`` is written to ``reg_address`` on the clock edge
   * - ``reg_address``
     - in
     - 4
     - Register address
   * - ``reg_write_data``
     - in
     - 16
     - Write data
   * - ``reg_read_data``
     - out
     - 16
     - Read data of ``reg_address``
   * - ``reset_enable``
     - in
     - 1
     - Value of CTRL.enable until CTRL is first written
   * - ``reset_cal_enable``
     - in
     - 1
     - Value of CTRL.cal_enable until CTRL is first written
   * - ``reset_ndiv``
     - in
     - 3
     - Value of NDIV until NDIV is first written
   * - ``reset_otw_preset``
     - in
     - 8
     - Value of OTW_PRESET until OTW_PRESET is first written; an integration ties 0, the preset of every
       figure in this note and the README
   * - ``reset_gain``
     - in
     - 3
     - Value of GAIN until GAIN is first written; an integration ties 3, a tracking gain of 1/32 LSB a
       sample. The crossover figures (0.60 MHz at tt, model, in the README's results) hold at GAIN 3, and the crossover grows in
       proportion to the gain: GAIN 1 gives 4 times and GAIN 0 8 times, over the specification's 2 MHz
   * - ``preset_en``
     - in
     - 1
     - Start from the preset codes below instead of a band search, with lock asserted; an integration
       ties 0, so that it starts with a band search, and the codes below are then unused
   * - ``band_preset``
     - in
     - 5
     - Start band
   * - ``code_preset``
     - in
     - 16
     - Start CODE (10 DAC bits, 6 fraction bits)
   * - ``otw_start``
     - in
     - 8
     - Start OTW when calibrating
   * - ``dbt_start``
     - in
     - 8
     - Start DBT when calibrating
   * - ``cal_state_preset``
     - in
     - 2
     - Start in step one (0), step two (1) or with calibration done (2 or 3)
   * - ``band``
     - out
     - 5
     - Band code to the ring core
   * - ``dac``
     - out
     - 10
     - DAC code
   * - ``dtc_ref``
     - out
     - 7
     - Reference-side DTC code
   * - ``dtc_osc``
     - out
     - 7
     - Osc-side DTC code
   * - ``gate``
     - out
     - 1
     - Holds SEL low, one cycle for a calibration gate, throughout the band search
   * - ``n``
     - out
     - 3
     - Counter modulus, 4 during the band search
   * - ``cnt_rstb``
     - out
     - 1
     - Counter reset, active low
   * - ``lock``
     - out
     - 1
     - STATUS.lock
   * - ``cal_done``
     - out
     - 1
     - STATUS.cal_done
   * - ``cal_fail``
     - out
     - 1
     - STATUS.cal_fail
   * - ``fallback``
     - out
     - 1
     - STATUS.fallback
   * - ``searching``
     - out
     - 1
     - STATUS.searching, band search running
   * - ``otw``
     - out
     - 8
     - OTW, signed
   * - ``dbt``
     - out
     - 8
     - DBT, signed, in 1/128 of a sign
   * - ``code``
     - out
     - 16
     - CODE of the integral path

With ``preset_en`` low the loop starts with a band search. With ``preset_en`` high it starts in the state
given by ``cal_state_preset`` (fallback if CTRL.cal_enable is clear) from ``band_preset`` and
``code_preset``, and from ``otw_start`` and ``dbt_start`` when calibrating. The start codes are on the
outputs from reset on, before the first clock edge.


Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Access
     - Fields
   * - 0
     - CTRL
     - 2:0
     - read, write
     - enable (bit 0), cal_enable (bit 1), restart (bit 2). Writing restart as 1 restarts the loop
       from IDLE once and clears cal_fail. It reads as 0. cal_enable = 0 forces fallback
   * - 1
     - NDIV
     - 2:0
     - read, write
     - N from 4 to 7, a value below 4 is taken as 4
   * - 2
     - OTW_PRESET
     - 7:0
     - read, write
     - Fallback and starting OTW, signed
   * - 3
     - GAIN
     - 2:0
     - read, write
     - Tracking gain 2^-(GAIN+2) LSB a sample
   * - 4
     - STATUS
     - 4:0
     - read
     - lock (bit 0), cal_done (bit 1), cal_fail (bit 2), fallback (bit 3), searching (bit 4)
   * - 5
     - BAND
     - 4:0
     - read
     - Band code
   * - 6
     - OTW
     - 7:0
     - read
     - OTW, signed
   * - 7
     - DBT
     - 7:0
     - read
     - DBT, signed
   * - 8
     - CODE
     - 15:0
     - read
     - CODE of the integral path

Unused bits and addresses read as 0. A field keeps its ``reset_*`` value until its register is first
written after reset. The read-only registers are copies taken on every clock, so a read shows them one
clock late and the read path is only the address multiplexer.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``jarim_ctrl``
     - Top level, reset synchroniser, detector sample register, start codes, N to the counter, DTC codes
   * - ``registers``
     - Register block on the synchronous port
   * - ``sequencer``
     - State machine, counter reset release, STATUS flags
   * - ``band_search``
     - Successive approximation on the band code from TC counts at modulus 4
   * - ``integral_path``
     - Accumulator, gear shift, delta-sigma onto the DAC LSB, band step on a rail
   * - ``offset_cal``
     - Gate sequence, step one on OTW, step two on DBT, return to the preset OTW, cal_fail
   * - ``lock_detect``
     - Detector sum, sign run and TC count over 64 cycles, lock and loss of lock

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

Reset
-----

``rst_n`` is asserted asynchronously and released through two flip-flops on ``clk``. Every flip-flop of the
logic, the TC counters included, is reset by the synchronised copy, so all of them leave reset on the same
edge. The counter reset ``cnt_rstb`` rises on the first clock after that edge. A preset start therefore
leaves IDLE two clocks later than it would without the synchroniser. Idle is held as the inverse of a
flip-flop that resets to zero, so a model that starts every flip-flop at zero (Verilator through d_cosim)
shows the start codes before the first reset edge.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - State
     - Action
     - Leaves for
   * - IDLE
     - Loads the start codes every cycle, clears cal_fail
     - SEARCH once the counter is out of reset and the bias wait has passed, or with
       ``preset_en`` the state named by ``cal_state_preset`` (FALLBACK if cal_enable = 0) with
       lock asserted
   * - SEARCH
     - Band search with GATE high and N at 4, DAC at mid-scale
     - ACQUIRE with the band found and the DAC at the code that its count predicts
   * - ACQUIRE
     - Integral path at 4, 1 and 1/4 LSB a sample, 256 cycles in all
     - TRACK
   * - TRACK
     - Tracking gain, waiting for lock
     - STEP_ONE, or RETURN when calibration is off or has failed, or SEARCH after 4096 cycles
   * - STEP_ONE
     - Gates and steps OTW, from moves of 6 codes, or of one code when calibration is kept
     - STEP_TWO when OTW freezes, RETURN on cal_fail
   * - STEP_TWO
     - Gates and adapts DBT for 32 post-gate samples
     - DONE
   * - DONE
     - OTW and DBT held, no gating, cal_done asserted
     - RETURN when cal_enable falls
   * - RETURN
     - DBT cleared, OTW walks back to OTW_PRESET
     - FALLBACK
   * - FALLBACK
     - OTW at its preset, DBT at zero, no gating, fallback asserted
     - STEP_ONE when cal_enable is set and cal_fail is clear

The first band search after reset waits 100 cycles for the DAC's filtered bias, which its start-up
bypass brings within 1 % 0.37 to 0.93 us after a supply step (bias, DAC and output buffer note). The
wait runs once from reset, so a restart or an NDIV change later searches at once. The preset start
does not wait, because its codes and voltages are preset.

From every state but IDLE, an NDIV change sends the sequencer to SEARCH. From every later state a loss of
lock or a band step sends it to ACQUIRE, which re-acquires from the present band and code. Once
calibration is done, such a relock keeps OTW and DBT (Offset calibration), and DBT stays applied through
ACQUIRE and TRACK. Otherwise DBT is held at zero in ACQUIRE and TRACK, and it is always held at zero in
SEARCH. CTRL.enable low or a restart holds or puts the sequencer in IDLE.
cal_fail is cleared only in IDLE, so it stays set across every relock, and a relock after a failure goes
through RETURN to FALLBACK without gating again. The state flags are decoded from the next state and
registered, because most of them fan out widely.

While the sequencer is in IDLE, and so from reset on, the outputs to the analog side show the start codes
(``band_preset``, mid-scale or ``code_preset``, and the OTW to start from) rather than the reset values of
the registers.

Band search
-----------

The search holds GATE high and N at 4, so the counter runs free and TC comes every 4 ring periods. The DAC
sits at mid-scale. Each step sets a band, counts TC over 64 reference cycles and compares the count with
16 N, the count of a ring at N times the reference. Five steps of successive approximation on the band
code, starting at band 16, keep a bit when the trial band counts at least the target, since a higher code
is slower. A sixth step counts the neighbour of the fifth trial on the other side of the target, and the
search keeps whichever of the two counts nearer the target (the fifth trial on a tie).

TC clocks a 9-bit binary counter with a registered Gray copy. The count enable is set in the reference
domain, passes two TC flip-flops, and comes back as an acknowledgement through two reference flip-flops.
The Gray copy passes two reference flip-flops and three registered steps (to binary, less the start
count, compared), so a step reads its count only when the acknowledgement has been low for six clocks.
A step is 74 cycles (two to set the band, 64 counting, eight for the freeze to settle) and holds at its
first or last cycle while the counter is not frozen, which lengthens it only for TC slower than about
100 MHz. The whole search takes 447 to 452 cycles in the testbench, the extra cycles being the entry and
the first freeze check.

The search also gives the code that acquisition starts from. The count error of the band kept (its count
less 16 N, clamped to 15) is turned into DAC codes, at 1/(16 N) of the frequency a count, and added to
mid-scale. A ring that starts slow by more than half a period in N periods (7.1 % at N = 7) slips under
injection and gives the detector no steady sign, while a ring that starts fast waits for the reference
edge and reads early every cycle, so it always pulls in. We therefore convert a slow count with the least
fine span that the ring bench measures (20.8 %, band 0 at the slow corner) and a fast count with the
largest (38 %), which puts the start on the fast side of the target for every span in between, or at
most one count slow where the count itself is rounded down. Those spans are the first bank's. On the
rebuilt bank the ring bench gives 17.8 % at band 0 at slow and 38.0 % at band 31 at fast, and the
conversion has not been changed, so a slow count of 15 in band 0 at slow would start about 1.9 % slow at
N = 7, inside the pull range of the multiplexer (Integral path). No bench has run that case.

.. list-table::
   :header-rows: 1

   * - N
     - Codes a count, slow band
     - Codes a count, fast band
   * - 4
     - 77
     - 42
   * - 5
     - 62
     - 33
   * - 6
     - 52
     - 28
   * - 7
     - 44
     - 24

We chose this over a frequency-locked stage on the TC count ahead of the phase loop. The count is already
there at the end of the search, its error of one count (0.9 % at N = 7) is well inside the pull range,
and a frequency loop would add at least two 74-cycle counts to every cold start. Each product and its
clamp are registered from the count, so the start code is ready on the clock that ends the search.

Integral path
-------------

The accumulator holds 10 guard bits, 6 fraction bits and 10 integer bits for the DAC, with two bits above
that to catch an overrun, because DBT in 1/128 of a sign at the smallest tracking gain (1/512 LSB) needs
16 fraction bits. CODE is the integer and fraction bits.

.. list-table::
   :header-rows: 1

   * - Mode
     - Gain (LSB a sample)
     - When
   * - Acquisition
     - 4 for the first 128 cycles, 1 for the next 64 and 1/4 for the last 64
     - 256 cycles after entering ACQUIRE
   * - Hold-off boost
     - About move/4 (move in OTW codes), halved every 3 cycles down to 1/4: 2, 1, 1/2 and 1/4 after a
       6-code move, 1/4 alone after a one-code move
     - 3 to 12 cycles after an OTW move reaches the DTCs
   * - Tracking
     - 2^-(GAIN+2), 1/32 at GAIN = 3
     - Otherwise

The DAC changes one clock after the detector sample is registered, which is one clock later than before
the pipeline, and no clock carries more than a short add.

* ``pd_q`` is registered once in ``jarim_ctrl``, since it settles only half a clock before the edge.
* Both possible increments (sign +1 or -1, plus DBT, times the gain) are formed two clocks ahead from
  the gain and DBT, and cut into balanced signed digits for the guard bits, the fraction and the
  integer part. A gain or DBT change therefore reaches the accumulator three clocks after it is asked
  for. The digits are cleared a clock ahead of a post-gate sample.
* The guard bits pass their carry or borrow to the fraction a clock later, which leaves the value short by
  at most 1/64 LSB for a clock.
* The fraction digit is picked with the pending guard carry a clock ahead. The fraction and the
  modulator are then added at once from registers. Their carries (-1 to 1 into the integer bits, -1 to
  2 into the DAC code) only select one of four precomputed integer sums, each a 12-bit add split in two
  halves with a carry select.
* Both results, for either sample, are formed from registers and the registered sample picks one at the
  flip-flop inputs.
* A band step or an overrun past a rail reloads the accumulator, the band and the DAC code together a
  clock after it is seen.

When the accumulator has sat on a rail for 16 cycles, the band steps one code toward that rail (a DAC at
the top steps the band down to a faster band, a DAC at zero steps it up). The DAC is then loaded from a
table with the code that lands nearest the frequency left behind. The table is built from the band lines
of the ring bench at tt, slow and fast (schematic with estimated wire loads). For each step it takes the
code that keeps the new frequency within -0.5 to +1 % of the old one at every corner, aiming at +0.25 %.
Where no code does that, it takes the code with the least worst excursion. A corner whose new band can't
reach the frequency at any code is left out. ``tests/test_logic.py`` holds those lines, rebuilds the
table and compares it with the RTL.

No single band law fits the three corners, though on the rebuilt bank they agree far better than on the
earlier one. From band 1 to band 5 a step at mid-scale changes the frequency by 8.3 to 11.2 % at tt, 8.7
to 10.7 % at slow and 7.5 to 10.6 % at fast, and toward band 31 the steps shrink to 2.4 to 4.4 %. At one
code the landings of the three corners still differ by up to 3.0 % of frequency (the step up from band
1), three times the window. The band ratios that the search counts can't resolve this either, because a
count over 64 cycles at modulus 4 is good to one count in 16 N (0.9 % at N = 7, 1.6 % at N = 4), and a
ratio of two counts to twice that, more than the whole window.

.. list-table::
   :header-rows: 1

   * - Step (ring bench lines)
     - tt
     - slow
     - fast
   * - Down from band 4
     - +0.27 %
     - +1.43 %
     - -0.94 %
   * - Up from band 4
     - +0.16 %
     - -1.04 %
     - +1.55 %
   * - Down from band 12
     - +0.07 %
     - +0.77 %
     - -0.25 %
   * - Up from band 12
     - +0.15 %
     - -0.39 %
     - +0.91 %

Of the 186 landings (62 steps at three corners) 35 miss the window. They lie within -1.24 to +1.74 %,
and 44 of the 62 steps land inside it at every corner (down from bands 9 to 31, up from band 9 and from
bands 11 to 30). The misses are the steps from bands 0 to 8, which land fast at slow and slow at fast
on a step down and the other way on a step up, and the step up from band 10 at slow. The lines are those of
``signoff sim signoff/jarim.toml ring`` at tt, slow and fast on the working tree after commit 15293f6
with the rebuilt bank (schematic with estimated wire loads).

What matters more is the pull-in range of the multiplexer. Its arm latch holds OUT until the reference
edge whenever the window opens, so the injection pulls a ring at any lag while its own edge lies within
half a ring period of the reference over N periods, 1/(2N) of the frequency (7.1 % at N = 7, 12.5 % at
N = 4), less what the counter and the latch take of the window's opening. Beyond that OUT waits long
enough to lose an edge (Logic testbench, Findings). Every step in service, with its rail within 5 % of
N x 100 MHz at N = 4 to 7, lands within -1.23 % (up from band 3 at slow, N = 7) to +1.37 % (up from band
5 at fast, N = 7) at the three corners, well inside that range, and 8 of those 37 landings miss the
-0.5 to +1 % window.

Offset calibration
------------------

Gates are one reference cycle long and come 5 to 9 cycles apart, the interval taken from an 8-bit LFSR
with a fixed seed. Gating waits while OTW moves and until the loop has settled after it. The interval
keeps counting meanwhile, so the first gate after a move comes as soon as the loop has settled. The
interval sets how fast both steps gather samples, and a cold start spends most of its calibration time
waiting for them (Cold-start time below). It is not shorter because the loop's own frequency wander,
which a post-gate sample sees twice, changes over some tens of cycles: samples closer together are less
independent, and with gates 3 to 7 cycles apart step one ended three or more codes off more often
(Design failures).

Step one adds up the post-gate signs, +1 for ``pd_q`` = 1 (OTW up) and -1 for ``pd_q`` = 0, and moves
OTW when the sum reaches ±3. Far from the balance three samples decide a move, while near it the sum
wanders and takes many. The first moves are 6 codes, 7.4 ps at the tt fit's 1.232 ps a code and 8.1 ps
at 1.35 ps. A reversal of direction halves the step (6, 3 and 1 codes), and the first reversal at one
code makes its move and freezes OTW. OTW thus ends on the code from which the last move in the old
direction was made, next to the balance. Once a reversal has bracketed the balance, and from the start of
a resumed step one, step one also ends after 48 counted samples, where it stands; a decision on the last
of them still makes its move. Before the first reversal the moves run on to the balance or to the end of
OTW, so an offset beyond the trim still sets cal_fail.

The threshold is sized at the post-gate sample's own noise. Its ring has run 2N periods since the last
replaced edge, which gives about 3.6 ps rms at tt against 2.58 ps for an injected cycle (Logic testbench,
Loop model), and 3.4 to 4.1 ps over the corners. One code from the balance a post-gate sign then points
the right way with a probability of 0.63, and a sum that ends at ±3 is wrong 16 % of the time there and
takes 8 samples on average. At the balance it takes 9 samples, and far from it 3. Over the corners' noise
and 1.0 to 1.35 ps a code the wrong-decision rate one code off lies between 13 and 24 %. A threshold of
4 would be wrong 10 % of the time one code off, but takes 12 samples there and 16 at the balance. In a
scratch Monte Carlo of the rule (Logic testbench, Findings) it ended within one code in 95.9 % of the
runs against 92.5 % for 3, but left 14 % of the runs over the cold start's budget for step one against
1.7 %, so the threshold is 3.

A move is decided on one clock, its target formed on the next and tested and applied on the third. The
hold-off starts a clock before the move reaches the DTCs, because a gain change takes one clock longer to
reach the accumulator than the move takes to reach a detector sample. It boosts the integral path in
stages of 3 cycles, four after a move of more than 4 codes, three after 3 or 4 codes, two after 2 and
one after a single code. The boost starts at about a quarter of the move in LSB a sample and halves at
each stage down to 1/4 LSB, which slews a 6-code move even at half the nominal fine gain. The hold-off
ends 2 cycles after the boost, when the last boosted sample has reached the accumulator, and the sum and
run tests of loss of lock are masked until then.

Step one then decides only on a loop that has settled. After each move, and when a step or the return to
the preset starts, gating waits for 8 samples in a row whose running sum of sign plus DBT/128 stays
within ±4 signs, and a sum that passes the bound starts the count again. A settled loop at the budget's
noise passes on the first try 86 % of the time, and a loop left 2.2 ps from its balance (a sign 0.8 one
way) 41 %. After the largest moves that is 12 boosted cycles and at least 8 at tracking gain, and after
a one-code move 3 and 8. The boost can leave the loop a few LSB past its new code, because the detector
sees the DAC some three samples late, and the tracking gain of 1/32 LSB then takes up to about a hundred
samples to take it back. A run of one sign that long would drop lock and begin the search for lock and
step one again, so the sum and run tests of loss of lock stay masked after a hold-off, and when a step
starts, until the settle count has passed, for at most 127 cycles. A loop that has not settled by then
loses lock rather than holding step one.

Once calibration is done, a band step or a loss of lock keeps OTW and DBT, and DBT stays applied through
the re-acquisition (Sequencer). Step one then starts at one code, so it moves OTW a code at a time and
ends at the first reversal, which at the balance is usually one code out and back. Step two then runs its
32 samples again from the kept DBT. A calibrated loop's post-gate signs balance at -DBT/128, as step two
left them, so each vote counts the sign less DBT/128, which is the plain sign while DBT is zero in a
first calibration. A restart, an NDIV change, the time-out of TRACK, cal_fail and cal_enable falling end
the kept calibration, and the next step one starts from 6-code moves.

Step two adds ``(sign + DBT/128) x 4`` codes to DBT on every post-gate sample and ends after 32 samples.
DBT is bounded to ±96, where the locked loop still changes sign about every seventh sample, and is
cleared on a re-acquisition unless calibration is kept. The sample, the two halves of the sum and the
clamp take a clock each, which costs nothing because post-gate samples come at least five clocks apart.

OTW is 8 bits signed and its usable range is ±127. If a step-one move would take OTW to ±127 or beyond,
OTW stops there and cal_fail is set. The sequencer then walks OTW back to OTW_PRESET in moves of at most
8 codes, each with the same hold-off and settle count, clears DBT, and enters FALLBACK.

Cold-start time
~~~~~~~~~~~~~~~

A cold start locks 870 to 945 cycles after the release of reset (the bias wait of 100 cycles, six search
steps of 74 cycles, acquisition and the lock window), and step two takes about 230 to 300 cycles to
calibration done, which leaves step one about 750 of the 2000 cycles that 20 us allow. Far from the
balance a move takes three samples and about 40 cycles with its hold-off and settle count. Near it a
decision takes 9 samples on average, some 60 cycles with gates 5 to 9 apart, and the bound of 48 samples
once the balance is bracketed keeps that part to about 350 cycles with the moves' hold-offs.

The model bench runs 250 seeded cold starts at each N of this RTL around the behavioural loop
(``tb/cold_starts.sv``), with the corner's fit, the detector offset at which the loop on transistors
balances in the local fit's injected runs, and the budget's noise, of which the ring's share is drawn a
period at a time so that a post-gate sample carries 2N free periods. ``signoff sim signoff/jarim.toml
model`` at 841cdac gave (model):

=====================================  ========  ========  ========
Figure                                 tt        slow      fast
=====================================  ========  ========  ========
Slowest of 1000 starts (us)            17.87     19.23     18.81
Starts over 20 us                      0         0         0
Largest OTW distance from the aim      2.68      3.17      2.26
Largest residual replaced-cycle error  +1.78 ps  -2.03 ps  +1.98 ps
=====================================  ========  ========  ========

The residual is the mean replaced-cycle error over the 100 cycles after calibration done. The same
bench's one-seed ngspice cold starts took at most 16.36, 16.16 and 15.76 us.

Lock detection
--------------

Over windows of 64 cycles the lock detector sums the sign plus DBT/128, leaving out post-gate samples, and
counts TC through an 8-bit Gray counter and two reference flip-flops. The sample, the running sum and the
window's TC count are each registered, so a window is judged one clock after it ends.

* Lock is asserted at the end of a window whose sum lies within ±16, whose TC count is 63 to 65, and in
  which the DAC never touched a rail.
* Lock is lost when the running sum passes ±48 (not during a hold-off), when a run of post-gate-free
  samples of one sign passes its bound (not during a hold-off), when the DAC sits on a rail, or at the end
  of any window after the first whose TC count is outside 63 to 65.

DBT can hide a stuck sign from the sum, so runs of one sign are counted too, against a bound of 64
signs. A sample of the sign that DBT favours adds |sign + DBT/128| to the run and a sample of the other
sign a whole sign, so at DBT = 0 the bound is 64 equal signs. At DBT's bound of ±96 the locked loop gives
the favoured sign 7 times in 8 and a favoured sample adds a quarter of a sign, so a stuck favoured sign
drops lock after 256 samples, while the other sign passes the sum's ±48 within a window. A preset DBT
beyond ±96 counts as 96, and the run takes a DBT change one clock late.

Timing
------

The worst setup slack is +0.51 ns at 100 MHz on ``sky130_fd_sc_hd__ss_100C_1v60`` with a 5 % derate, after
placement and before any timing repair. That library was taken as the slowest at hand at or below the
specification's 1.71 V, but ``ss_n40C_1v60`` turns out slower for this logic, and there the same run
gives -3.33 ns. Both were checks ahead of the flow script, made as follows.

* Yosys 0.69 (``read_slang``, ``synth -flatten``) with the carry map and the ABC speed script of the stock
  OpenROAD flow, mapped on ``tt_025C_1v80`` as the flow maps sky130hd, leaving out the lpflow, probe
  and delay cells.
* OpenROAD: floorplan at 40 % utilisation, pins placed, global and detailed placement, ``repair_design``
  (slew, capacitance and fan-out only), parasitics estimated from the placement.
* OpenSTA on the slow library: ``clk`` 10 ns, ``tc`` 4.0 ns (modulus 4 of the slow corner's fastest ring,
  991 MHz), the two clocks asynchronous, ``pd_q`` arriving 5 ns after the clock, the register port 2 ns
  in and out, the tie-offs and ``rst_n`` false paths, derate 1.05 late and 0.95 early.
* Then ``repair_timing`` (sizing and buffering) with a 1 ns setup margin, as the flow would run it.

.. list-table::
   :header-rows: 1

   * - Group
     - ss_100C_1v60, placed
     - ss_100C_1v60, repaired
     - ss_n40C_1v60, placed
     - ss_n40C_1v60, repaired
   * - ``clk``
     - +0.51
     - +1.03
     - -3.33
     - +0.89
   * - ``tc``
     - +0.39
     - +1.02
     - -0.53
     - +0.64
   * - Recovery of the synchronised reset
     - +6.35
     - +6.35
     - -16.44
     - +0.93

All figures are in ns. The critical path of ``clk`` is the integral path into the DAC code: the fraction
and modulator sums from registers, then the choice among the precomputed integer sums, the sample and the
reload. The cold recovery figure before repair comes from the chains of ``buf_1`` that
``repair_design`` builds on the reset net, which timing repair replaces. Note that the figure before
timing repair moved between -0.8 and +0.5 ns at ``ss_100C_1v60`` over the last RTL revisions with the
same critical path, because ABC maps on the typical library and restructures the integral path
differently each time. The flow must therefore time and repair at both slow libraries. The synthesised
logic is 4734 cells and 42300 um² on the typical library, 741 of them flip-flops. The start code from
the search count and the band-step table from the corner lines added 428 cells and 37 flip-flops to the
4306 cells of the RTL before them, whose figures in the same runs were +0.15, +0.99, -2.23 and +0.71 ns
for ``clk``.
The band-step table has since been built again from the ring lines of the present band bank, with
other codes in the same two functions, and the logic has not been synthesised with it.
The run rule of Lock detection has not been synthesised with the logic either. A generic Yosys synthesis
of ``lock_detect`` alone (``synth -flatten``, no library) gives 530 cells with 132 flip-flops, against
413 and 116 with the earlier rule.
Nor have the threshold rule of step one and the kept calibration. A generic Yosys synthesis of
``jarim_ctrl`` (``read_slang``, ``synth -flatten``, no library) gives 5254 cells with 777 flip-flops,
against 5071 and 759 before them, both with the run rule. The vote's path from the registered sample is a
choice between two sums formed from registers, and the settle count adds a registered sample to a 12-bit
sum.

Testbench
---------

``tb/run_ctrl_tb.sh`` runs ``tb/ctrl_tb.sv`` in Icarus. The testbench closes the loop around
``jarim_ctrl`` with a behavioural ring and detector:

* ring frequency from the band (a nominal band law, f(0)/f(31) = 5.6) and the DAC code averaged over the
  cycle, with N x K_T = 1.89 ps of period error per LSB (K_T = 0.27 ps at N = 7, the same fraction of
  frequency at every N), scaled per case, or in the band-step cases from the band lines of the ring bench
  at tt, slow or fast, scaled to 700 MHz near the rail;
* detector phase from the period error accumulated since the last replaced edge, less the effective
  offset, so a post-gate sample sees 2e - offset;
* ring jitter of 0.3 ps x √N per reference cycle, accumulated the same way, and 0.4 ps at the detector,
  both from fixed seeds;
* TC from the modelled ring (N ring periods apart) while GATE is high, and at the reference rate with a
  period 10 ps longer while injection holds it, so its edges walk through every phase of the clock, or at
  a fixed wrong rate where a case asks for it.

It prints ``failures``, ``misses`` and ``reset_unknowns``, and exits non-zero on any failure. A known miss
of the design is counted apart and named, and ``tests/test_logic.py`` fails if the named misses change.
Every output is checked for unknown bits on every cycle and during reset. The figures below come from
``sh tb/run_ctrl_tb.sh`` on the working tree after commit 15293f6 with the rebuilt bank's band lines (RTL
with the behavioural loop model, no corner), and one run takes 20 s of CPU.
The loss-of-lock row with DBT set comes from a run with the run rule of Lock detection. A run of the same
tree with the earlier rule of 64 equal signs gave the same log apart from that row. The offset, hold-off,
cold-start, loss-of-lock, fallback and NDIV rows come from ``sh tb/run_ctrl_tb.sh`` on the working tree
at commit 841cdac with the bound of 48 samples on step one, gates 5 to 9 cycles apart and the settle mask (Offset
calibration).

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Result
   * - Offsets of ±5, ±20, ±45 ps at N = 4 and 7, plus ±45 ps with a 0.69 ps DTC LSB and runs at 0.57
       and 1.5 times the fine gain, each from a cold start through the band search
     - Calibration done, OTW within two codes, OTW never at ±127, lock held, residual offset under 1.5 ps
     - All 17 pass, OTW within one code in 15 runs and two codes in the other two (+5 ps at N = 7 and
       +20 ps at 1.5 times the fine gain). Residual -0.58 to 0.81 ps, lock 871 to 942 and done 1262
       to 2009 cycles after reset; the last is +45 ps with the 0.69 ps LSB, whose 65 codes take eleven
       moves of 6 codes
   * - ±12 ps offset, step one starting from 4 dither phases
     - OTW within two codes, error left by the hold-off at the first counted post-gate sample under 1 ps
       rms and 2.5 ps peak, lock held
     - All 8 pass. 0.30 to 0.72 ps rms, 2.02 ps peak, against 0.28 to 0.58 ps rms of the loop's own
       wander 40 cycles after a move
   * - Cold start at N = 4 to 7 with the ring at 0.65, 1 and 1.45 times its typical law, TC at three phases
     - One search, GATE high and N at 4 throughout, six steps of 74 cycles, band nearest the target at
       mid-scale within the count resolution, calibration done
     - All 12 pass. The band kept is the nearest one in 11 runs, and 0.2 % farther in the other (N = 6,
       typical), within one count. 449 to 453 search cycles, done 1320 to 1778 cycles after reset
   * - Locked at N = 7 with DBT +48, -48 and +96, ring steps 1 % away on the side DBT favours
     - Lock lost within 150 cycles, DBT kept through the re-acquisition (calibration is done), relock
     - Lock lost after 105, 102 and 239 cycles. The +96 run misses the 150-cycle check, since a stuck
       favoured sign at DBT's bound takes 256 samples under the run rule (Lock detection). That check
       stays in as a listed miss of the bench (``MISS`` line, ``ctrl_loss_dbt96`` in ``signoff/pending``)
   * - Preset start with the reset released 50 ps before, at and 50 ps after a clock edge
     - Band 12 and DAC 600 kept, lock kept, no band step for 300 cycles
     - Pass
   * - Ring 4 % slow with alternating detector signs
     - No lock from reset in 3000 cycles, and a preset lock dropped by the TC count
     - Pass
   * - 170 ps offset, beyond the trim range
     - cal_fail once, OTW back to the preset in moves of at most 8 codes at least 20 cycles apart, locked
       in fallback within 3000 cycles, no gating in fallback, no second calibration after a forced
       relock, cal_fail cleared by a CTRL.restart write
     - Pass, locked in fallback 2246 cycles after reset, return moves at least 25 cycles apart
   * - Band step in service from bands 4 and 12, ring drifting slow and fast, on the ring bench's lines
       at tt, slow and fast (12 runs)
     - One band step toward the rail, frequency kept within -0.5 to +1 %, relock
     - All relock within 385 cycles. The landings are those of the table in Integral path, and the ring's
       drift moves the step down from band 12 at slow to +0.84 %. Listed misses: the four landings from
       band 4 at slow and fast, outside the window, because the low bands' step ratios differ most
       between the corners (Integral path). The steps from band 4 at tt now pass and left the list
   * - NDIV from 7 to 6 through the register port while locked
     - Lock dropped, relock at 600 MHz
     - Pass, lock drops 3 cycles after the write, relock at 599.97 MHz 768 cycles later after a new
       search
   * - Register port
     - Tie-off values, writes and read-back of every register, NDIV below 4, unused address, enable
       starts the search
     - Pass
   * - Reset
     - Start codes on the outputs during reset, counter reset released after it, no unknown output bit
     - Pass

With the planted fault of an inverted post-gate vote in ``offset_cal`` (``vote_up`` from ``!pd_q``) the
testbench reports 114 failures.

Co-simulation wrapper
---------------------

``tb/jarim_cosim.sv`` wraps ``jarim_ctrl`` for d_cosim with one 4-bit input vector {clk, rst_n, tc, pd_q}
and one 32-bit output vector, both unchanged. It reads the twelve words of ``jarim_cosim.hex`` in the
order enable, cal_enable, restart, ndiv, otw_preset, gain, preset_en, band_preset, code_preset,
otw_start, dbt_start, cal_state_preset. The first six drive the register tie-offs (restart holds enable
low), the rest the preset start, so a run starts from the file's codes before the first clock edge, and
the register port is left idle. A preset start with calibration done and a cold start through the band
search (preset_en = 0) both work as before, except that the logic leaves IDLE two clocks later because
of the reset synchroniser.

Every word is first set to a value no 16-bit word can take. A short file holds the logic in reset and
replaces the trace line by ``jarim_cosim error: jarim_cosim.hex has no word N``, which no trace reader
accepts. The trace line itself is unchanged.

Limitations
-----------

* The band-step table lands within -0.5 to +1 % at every corner for 44 of the 62 steps. The other
  steps miss it at slow or fast, 35 landings in all, by up to 0.74 % beyond it, because the band steps
  still move between corners by more than the window and the search counts are too coarse to tell them
  apart (see Integral path). The table is built from the ring bench's schematic lines and must be built
  again from the extracted ring.
* The multiplexer's arm latch holds OUT for the reference whenever the window opens. The first window
  after a band search opens at a random phase of the reference, so most cold starts lose an OUT edge
  there (Logic testbench, Findings). The logic acquires with injection from the first window on.
* Step two can move the lock point only as far as DBT's bound of ±96 allows, about 1.15 times the rms
  timing noise at the detector (2.98 ps at the noise budget's 2.59 ps at tt). It settles on equal sign
  averages of the post-gate and the ordinary samples, so its result also depends on the noise of one
  against the other. With the post-gate noise at 1.39 times the injected, as in the logic testbench,
  that balance over-corrects, and 32 samples leave DBT short of it and spread by some 60 codes. From
  two codes off it ends beyond 1.05 ps in about a third of the logic testbench's runs (Logic testbench,
  Findings).
* Step one at the logic testbench's noise ends within one code of the offset in 56 of 61 runs and two
  codes off in the other five, and takes 170 to 693 cycles (Logic testbench, Results). At slow the
  seeded cold starts end 1918 cycles after reset at the latest, 4 % inside 20 us (Cold-start time).
* The testbench's timing noise at the detector, 0.89 ps rms at N = 7, is well below the noise budget's
  2.59 ps at tt. The logic testbench carries the budget's figure (Logic testbench, Loop model).
* The timing figures come from a check ahead of the flow script, with ABC mapping on the typical library.
  At ``ss_n40C_1v60`` the logic misses 100 MHz by 3.33 ns before timing repair, and meets it with 0.64 ns
  to spare only after repair.

Design failures
---------------

Acquisition from mid-scale slipped on a ring more than 1/(2N) slow.
  At 0.65 of the typical ring speed and N = 7, band 0 runs 9.3 % slow at mid-scale. Injection holds a ring
  only while it is slow by less than half a period in N periods (7.1 %), so the detector gave no steady
  sign and the DAC walked away from the target. Acquisition now starts from the code that the search's
  count predicts, on the fast side of the target (see Band search).

Lock came one to five windows after acquisition.
  Acquisition ended at 4 LSB a sample, so tracking started with up to 4 LSB of frequency error (7.6 ps of
  period error a cycle at N = 7), which the tracking gain of 1/32 LSB took 100 samples and more to
  remove. With the start code from the count, the +45 ps offset case at N = 7 then locked at cycle 1032
  and missed calibration within 2000 cycles. The gain now steps down to 1 and 1/4 LSB over the last 128
  cycles of acquisition, and lock comes at the first or second window (772 to 843 cycles after reset in
  both testbenches, against 773 to 1099 in the logic testbench before).

The hold-off lag of step one sat at its limit.
  After the two changes above, the error left by the hold-off at the first counted sample was 1.00 ps rms
  in one of the eight hold-off runs (limit under 1 ps), with one sample at 2.31 ps. The boost left the
  loop still settling when gating resumed. The tracking part of the hold-off is now 12 cycles instead of
  8, which brings the eight runs to 0.34 to 0.59 ps rms and costs 4 cycles a move. The settle count of
  Offset calibration has since taken the place of the fixed tracking part.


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

The integral path missed 100 MHz at the slow corner.
  The detector output reached the DAC flip-flops half a clock after it settled, through a shift, a 28-bit
  saturating add, the delta-sigma add and a 10-bit increment. We register ``pd_q``, prepare both
  increments ahead as balanced digits, split the add into three parts with carry selects, and pick the
  result with the sample at the flip-flop inputs (see Integral path).

A pipelined integral path degraded step one.
  With the DAC taken one or two clocks after the accumulator, the hold-off boost overshot and the error
  left at the first counted post-gate sample grew to 1 to 3 ps rms (limit 1 ps). Splitting the add at the
  integer bits with the carry into them a clock late made the DAC one LSB short at every crossing, and the
  loop's own wander doubled. A modulator working on the fraction a clock late did the same. We keep the
  DAC on the clock after the sample, let only the guard bits carry late, and start the hold-off so that
  the boost reaches the accumulator with the first sample that sees the move.

A band step moved the band a clock before the DAC code.
  Once the reload after a band step was registered, the band changed on the step decision and the code a
  clock later, a 5 % frequency jump for one cycle. The band now changes with the reload.

The preset codes were missing before the first clock edge in the cosimulation.
  Verilator starts every flip-flop at zero and the reset branch runs only on the first clock, so a
  registered idle flag that reset to one showed band 0 and DAC 0 until 2.5 ns. Idle is now the inverse of
  a flag that resets to zero.

A short configuration file hung the cosimulation.
  ``$fatal`` inside the d_cosim shim left ngspice waiting with no message. The wrapper now holds the logic
  in reset and prints an error line in place of the trace.

A tail of cold starts took over 20 us.
  The model bench ran one noise seed at each N. With 250 seeded starts at each N (``tb/cold_starts.sv``)
  on a copy of the tree that added them, before the change below, ``signoff sim signoff/jarim.toml model
  --corner slow`` ended 8 of 1000 starts after 20 us, the slowest at 21.05 us (model). Near the balance a
  sum of three post-gate signs takes about 9 samples, gates came 6 to 10 cycles apart, every move adds its
  hold-off and settle count, and a walk at one code could pass the balance before its reversal. Gates 3
  to 7 cycles apart with a bound of 48 samples shortened every start, but the loop's own frequency wander
  makes close samples less independent: 4 to 6 of 240 seeded starts on the logic testbench's inputs ended
  three or more codes off against none before, and on clones of c975619 the model's settling run at slow
  ended 3.2 codes off, from which the transistor lock run did not settle by trace cycle 105 and the
  step-one run from above did not move (``signoff sim ... loop --corner slow``). Gates 5 to 9 cycles apart
  kept the accuracy, but at tt one start of 1000 took 22.43 us (aefcaf8): after a 3-code move the boost
  left the DAC about 3 LSB past its code, the loop held one sign for 60 cycles, lock dropped and the
  search for lock and step one began again. The loss-of-lock tests are now masked while the loop settles
  after a hold-off, for at most 127 cycles (Offset calibration), and the slowest starts take 17.87 to
  19.23 us (Cold-start time).

The fallback lock dropped on the TC count in the testbench.
  With TC derived from the free-running modelled ring, a loop locked 160 ps off in fallback counted 66 TC
  pulses a window. Injection holds TC at the reference rate, so the testbench now derives TC from the ring
  only while GATE is high.
