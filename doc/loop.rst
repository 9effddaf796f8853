Closed loop on transistors
==========================

The ``loop`` bench runs the whole loop with every analog block as transistors and the logic
co-simulated. ``analog/jarim_analog.spice`` holds the eight blocks, their estimated wire loads and
one kit ``sky130_fd_sc_hd__buf_2`` on every logic output. The bench deck
(``benches/loop_deck.py``) adds the supplies, the 150 fF clock-spine load, a reference with 60 ps
edges behind 50 ohm, and ``jarim_ctrl`` through d_cosim and Verilator with ADC and DAC bridges.
The buffers sit on a supply of their own, so the analog power excludes them.

Sequence
--------

The bench runs at one corner, in this order.

#. The ring bench writes the tuning table of every band at both DAC ends, and the detector bench
   prints the untrimmed offset, the multiplexer path delays and the DTC LSB.
#. ``model/fit.py`` turns them into the model's parameters and ``model/run.py`` runs the
   behavioural loop at N = 7 from preset codes through both calibration steps. The codes it
   reaches (band, integral accumulator, OTW, DBT) start the transistor run.
#. A free-running probe at the model's code gives the mean NBIAS with the ring and the DTCs
   switching. The DAC's filtered copy of NBIAS starts at that value in every later run, because
   it otherwise takes about a microsecond to follow.
#. The model draws each band as a straight line through its two ends, which is off by a few
   percent in the middle of a band, and the ring's periods after an injected edge differ from
   its free-running ones. Before the loop starts, the ring runs in the same deck with the
   logic held and injection on (GATE low) at two DAC codes side by side, 64 LSB apart around
   the model's code, for 5 reference cycles to settle and 4 to measure. The start code is the
   transistor code whose mean replaced-cycle error equals the one the model settled at
   (``spo_signed_ps`` of the model). A result outside the two codes is measured again around
   itself, 16 LSB apart. The move is printed as ``start_code_move_lsb``.
#. The closed loop starts from those codes with calibration done (no gating, OTW and DBT held).
   The ring starts from rest, so the first reference edge lands at an arbitrary ring phase, which
   the first injections remove. At tt (the full form) the lock run has 8 reference cycles to
   settle and 100 cycles of lock. Beside it, a second run from the same start has 8 cycles to
   settle and 5 more, then the reference steps 50 ps late and the run goes on for 11 cycles.
   At slow and fast, where the full lock run takes about 50 minutes beside the other sign-off
   runs, the specification's two runs serve in its place: the model's settling run of step 2,
   and one run on transistors of 8 settling cycles, 10 cycles in lock, then the step and 11
   more cycles. ``--form full|short`` chooses either form at any corner.
#. ``meas.loopfig`` takes ``locked``, ``spo_ps``, ``spur_dbc`` and ``power_mw`` from the last 100
   cycles of the lock run, or the 10 cycles before the step in the short form. In the short
   form ``locked`` also needs the model's settling run locked and the detector's Q, read on the
   falling reference edge of the step cycle, calling the ring early
   (``step_decision_early``). The step response is the replaced-cycle error of the 10 cycles after
   the step, less its mean over the 5 cycles before, and ``step_error_pct`` is the largest
   difference from the model's response as a share of the model's peak.

The ``fallback`` bench runs the same sequence with the calibration off (OTW at its preset of 0,
DBT at 0, no gating), 8 cycles to settle and 30 measured cycles, and prints the offset and the
spur only.

Results
-------

Clean-clone run of the CI script at commit a831a52 (``signoff run``, schematic with estimated
wire loads):

==========================  ==============  ================  ================
Figure                      tt (full form)  slow (two runs)   fast (two runs)
==========================  ==============  ================  ================
locked                      1               1                 1
offset, signed (ps)         +5.90           +1.42             -6.30
spur (dBc)                  -39.9           -39.8             -31.8
power (mW)                  2.26            2.06              2.51
step agreement (%)          13.6            16.8              31.5
start code move (LSB)       -65.5           -75.2             -58.5
fallback offset (ps)        -0.90           -1.06             -3.00
fallback spur (dBc)         -47.4           -38.4             -31.1
==========================  ==============  ================  ================

At tt the replaced-cycle error starts near 0 ps and rises to +5 to +10 ps over the first 60
lock cycles (``doc/loop_lock_tt.png``). The loop bench took 74 minutes at tt in that run (about
20 minutes of block benches, model and start-code search, then the two transistor runs side by
side), 36 minutes at slow and 45 minutes at fast, each beside up to seven other sign-off runs.

Open points
-----------

* The transistor runs carry no noise. Step two's digital bias (DBT, 43 of 128 at tt) is set by
  the model, whose detector has 1 ps rms of noise, so that the bias moves the balance by a
  fraction of a picosecond. A noiseless detector instead gives the same sign until the integral
  path has moved the ring far enough to balance the bias, so the bias moves the transistor
  loop's offset by several picoseconds (+5.9 ps at tt with DBT 43; an earlier tt run with DBT 77
  from a start 9 LSB lower settled near 0 ps). The noise budget, not built yet, is to set the
  model's detector noise.
* At the fast corner the 10 cycles of the short form swing from -18.6 to +3.1 ps, which gives
  the missed spur (-31.8 dBc) and the step agreement of 31.5 %.
* The two runs on transistors at tt take about an hour beside the rest of the sign-off run,
  which keeps the CI run near 90 minutes.

Simulation settings
-------------------

* Trap integration with a maximum step of 25 ps (57 steps an output cycle at 700 MHz), and a PWL
  source whose corners force a point every 10 ps within 300 ps of each reference rising edge.
* ``bypass=1``, which skips the evaluation of devices whose terminals have not moved. It took a
  quarter off the device load time, because most of the DAC's 31 unary cells sit still.
* Runs that do not wait for each other (the two codes of a start-code pass, the lock run and the
  step run) go side by side, each as its own single-threaded ngspice, so the bench takes two
  cores for part of its time.
* ``xtrtol=7``. XSPICE cuts the truncation tolerance to 1 when bridges are present, which
  doubled the number of time points. The logic reads the detector and TC 5 ns away from any edge,
  so the analog default serves.

Design failures
---------------

The first loop run hit the bench's 60-minute limit.
  With the XSPICE truncation tolerance of 1 and a 10 ps step everywhere, the loop needed about
  19 ms a time point and about 45 CPU minutes a microsecond at tt. We set ``xtrtol=7``, keep
  10 ps only near the reference edges, turn on ``bypass`` and shorten the settling part. At tt
  the loop then takes about 1.6 CPU seconds a nanosecond beside three other runs, and about 3 with
  a whole sign-off run beside it (a 500 ns fallback run took 26 minutes there), so the ``loop``
  bench is the longest of the sign-off run.

The tt loop bench hit its 75-minute limit.
  After the DTC fix, a ``signoff sim`` run of the loop bench at tt, with up to six other runs on
  the machine, spent about 25 minutes on block benches, model and start-code search and was
  stopped inside its 119-cycle transistor run (about 2.7 CPU s a simulated ns there). The step
  response now has a run of its own beside the 108-cycle lock run, the start-code runs go side
  by side, slow and fast use the two-run form, and the bench limit is 110 minutes; the
  clean-clone run then took 74 minutes at tt.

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
  read 710.3 or 711.9 MHz depending on how the ring was started, and the loop would track a drift
  of that size only at acquisition gain. The filtered node now starts at the running value of
  NBIAS taken from a probe run, which the specification allows as a preset voltage. A later run
  with this preset (tt, 70 cycles) walked the same way, and its logic trace shows the cause: the
  detector reports an early ring while the replaced cycle is short, so the integral path lowers
  the code until the detector balances near -35 ps. The in-loop detector-DTC-multiplexer offset
  was therefore about -35 ps, where the detector bench measured +0.08 ps with a 120 ps OSC edge
  against the ring's real edge of about 540 ps. In the clean-clone sign-off run before the fix
  (tt) the lock flag held, but the replaced-cycle error drifted from -5 to -35 ps over 60
  cycles and stayed beyond 30 ps in 36 of the 100 lock cycles (offset 24.9 ps, spur -34.6 dBc,
  power 2.16 mW, schematic).

The offset followed the ring's edge rate.
  The osc-side DTC fired near the NMOS threshold of its switch and the multiplexer near
  mid-rail, so the ring's slow OSC edge reached the detector early against the multiplexer
  (detector note, "Offset followed the ring's edge rate"). Each DTC now starts with a replica
  of the multiplexer path, and the detector bench takes OSC from two real ring stages. The
  fallback bench at tt (``signoff sim signoff/jarim.toml fallback --corner tt``, schematic),
  with OTW and DBT at 0, then settled at -2.76 ps against the detector bench's -3.47 ps.

The fast corner found a false operating point.
  With the ring held at one wavefront, dynamic gmin stepping failed at the fast corner and true
  gmin stepping ended on a point with every logic buffer at mid-rail, VDD drawing 250 mA and
  NBIAS at 954 mV instead of 785 mV. The NBIAS probe then read 837 mV while NBIAS was still
  falling, the preset DAC bias ran the ring near 895 MHz in band 6, and the start-code search
  saw no change with the code. Both decks now find the operating point by source stepping with
  a 10 GOhm shunt on every node, which at tt and slow gives the same point within 10 uV, and a
  log that reports a failed stepping method stops the bench.

The ring came up at twice its frequency at the fast corner.
  Released from its metastable operating point with only OSC held low, the ring started with
  several edges in flight and ran near 1.4 GHz in band 6, where one edge gives about 710 MHz, with
  the period still creeping after 40 ns. Both free-running runs of the start-code search then read
  the same drift and the search stopped. The ring now starts with one wavefront: the stage
  outputs alternate and OUT disagrees with OSC at the multiplexer.

The slow loop lost lock after 47 cycles from a free-running start code.
  The start code was the transistor code of the model's free-running frequency. At the slow
  corner (full form, after the DTC fix) the replaced-cycle error started at +10 to +16 ps and
  fell only to +5 ps in 45 cycles at tracking gain, with the detector giving the same sign in
  nearly every cycle, so the 64-cycle sign sum passed 48, loss of lock restarted acquisition and
  the error settled into a limit cycle near -31 ps (offset 12.4 ps, spur -33.4 dBc; lock 0).
  After an injected edge the ring's next periods are shorter than its free-running ones (8 ps
  for the first at tt), so the free-running match leaves the loop a few LSB off its lock code.
  The start code is now found with injection on, at the replaced-cycle error the model settled
  at.

The model's start code was 83 LSB off on transistors.
  The model's straight band line gave 700.0 MHz at code 439.6 in band 4, where the transistor
  ring ran at 682.7 MHz (tt). An offset that large takes the integral path at tracking gain more
  than a thousand cycles and trips loss of lock first. The start code is now moved on the
  transistor ring itself, and the extrapolated first guess (526.3) is measured again around
  itself (522.7).

The detector bench and the model counted the offset with opposite signs.
  The bench takes a late replaced edge as positive, the model a late own edge. ``model/fit.py``
  now negates the bench's figure, and a test holds the conversion.
