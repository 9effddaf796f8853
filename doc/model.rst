Behavioural loop model
======================

The model closes the loop around the same RTL that the chip uses. The ring,
counter, multiplexer and detector are replaced by a phase-domain description in
Verilog-A (``model/ring.va``, compiled by OpenVAF), and ``jarim_ctrl`` runs in
ngspice through d_cosim and Verilator. The deck is ``model/loop.cir``. It is
meant for long runs (calibration, later cold start and the noise budget) and
for the comparison with the transistor loop on a 50 ps reference step.

Ring and counter
----------------

The ring's state is its time offset :math:`\tau` in ps, held as a node
voltage. OUT rises where :math:`\phi = N f_{ref}(t + \tau)` passes an integer,
and the counter's replaced edge falls where :math:`c = f_{ref}(t + \tau)`
passes an integer. Between injections the offset integrates the ring's
frequency error:

.. math::

   \frac{d\tau}{dt} = \frac{f(b, D)}{N f_{ref}} - 1 + S(c)\,
   \frac{T_{ref}}{2\pi t_{pull}} \sin\frac{2\pi(\tau^* - \tau)}{T_{ref}},
   \qquad \tau^* = -(d_{ref} + t_{mux,inj})

with :math:`f(b, D) = f_{lo}(b) + (f_{hi}(b) - f_{lo}(b))\,D/1023`, the
straight line of band :math:`b` against the DAC code :math:`D` after the
delta-sigma modulator, and :math:`d_{ref}` the reference's own delay (the phase
step). Keeping :math:`\tau` rather than the total phase as the state keeps the
node small, so the solver's relative tolerance acts on picoseconds and not on
thousands of cycles.

The select window :math:`S(c)` is a smooth function of the counter phase,
multiplied by RSTB and by the inverse of GATE. It opens a tenth of a ring cycle
after the OUT falling edge that precedes the replaced edge, which stands for
the counter delay and keeps a retarding pull from dragging OUT back across that
falling edge. It closes at the replaced edge itself. TC is a pulse half a
reference cycle away from the window. GATE does not stop it, RSTB low does.

Injection
---------

Injection is a continuous phase pull during the window. The pull is periodic
in one reference cycle, so it takes the nearest reference edge, and with
:math:`t_{pull} = 10` ps it settles within a few tens of picoseconds of the
window opening. The replaced edge then lies :math:`t_{mux,inj}` after REF,
less a lag of the frequency error times :math:`t_{pull}` (0.02 ps at 0.2 %).

Detector
--------

The detector must see the ring's own edge, which the pull has already
replaced. A second state :math:`\tau_f` follows :math:`\tau` outside a hold
window that is a fifth of a ring cycle wider than the select window on each
side, and inside it integrates the ring's frequency alone. At each rising REF
edge the model forms

.. math::

   x = \tau_f + d_{ref} + t_{mux,inj} + \delta + \mathrm{OTW}\,t_{LSB} + n_k

and Q = 1 (ring early) when :math:`x > 0`. Here :math:`\delta` is the
detector-DTC-multiplexer offset at OTW = 0, signed so that a positive value
means the ring's own edge reaches OUT after the injected edge at the detector's
balance point, and :math:`n_k` is a random timing error drawn once per
reference cycle (seeded, written by the run script as a PWL source). A loop
that balances at :math:`x = 0` locks with the replaced cycle short by
:math:`\delta + \mathrm{OTW}\,t_{LSB}`, which calibration drives to zero.

The comparison is a continuous track-and-hold. It tracks :math:`x` in an
aperture of 100 ps around the REF edge and holds it until the next one, both
as a sign on node ``q`` (read by the logic through an ``adc_bridge`` 5 ns later)
and as a time on node ``error``. Because :math:`\tau_f` moves at the slip rate
through the aperture, it is taken back to the REF edge itself. Over 272
noiseless cycles at N = 7 the held time agreed with the value computed from
the logged DAC codes within 0.09 ps (0.03 ps rms). The sign has a linear
region of 0.05 ps, well below the timing noise.

Logic interface
---------------

``tb/jarim_cosim.sv`` wraps ``jarim_ctrl`` with one input and one output vector,
because vlnggen orders the ports itself. In the d_cosim instance the first node
of each list is the most significant bit.

.. list-table:: Input vector ``in[3:0]``
   :header-rows: 1

   * - Bit
     - Signal
   * - 3
     - clk (inverted reference)
   * - 2
     - rst_n
   * - 1
     - tc
   * - 0
     - pd_q

.. list-table:: Output vector ``out[31:0]``
   :header-rows: 1

   * - Bits
     - Signal
   * - 31
     - fallback
   * - 30
     - cal_fail
   * - 29
     - cal_done
   * - 28
     - lock
   * - 27
     - cnt_rstb
   * - 26:24
     - n
   * - 23
     - gate
   * - 22
     - DTC sign (1 = osc side)
   * - 21:15
     - DTC magnitude, dtc_ref OR dtc_osc
   * - 14:5
     - dac
   * - 4:0
     - band

The shim of ngspice 45 packs each vector with a 32-bit shift, so a vector can't
be wider than 32 bits. The DTC pair therefore leaves as sign and magnitude. Only
one side is ever nonzero, so a deck that drives two DTCs rebuilds them with
``dtc_ref = magnitude AND NOT sign`` and ``dtc_osc = magnitude AND sign``. The
model needs only the signed value.

The configuration and preset inputs come from ``jarim_cosim.hex`` in the
working directory, read once by ``$readmemh``, so one build serves every run.
It holds twelve hexadecimal words, one a line, in this order: enable,
cal_enable, restart, ndiv, otw_preset, gain, preset_en, band_preset,
code_preset, otw_start, dbt_start, cal_state_preset. Signed values are written
in two's complement.

The wrapper prints one line a clock to standard output, starting with
``jarim_cosim`` and followed by cycle, rst_n, pd_q, the TC count, band, dac,
dtc_ref, dtc_osc, gate, n, cnt_rstb, lock, cal_done, cal_fail, fallback, otw,
dbt and code. Each line holds the state before that clock edge. This carries
the registers that do not fit the output vector.

Parameters
----------

``model/fit.py`` writes the parameter file of a corner from the block benches
of that corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - File key
     - Source
   * - :math:`f_{lo}(b)`, :math:`f_{hi}(b)`
     - band_low_mhz, band_high_mhz
     - ring bench, ``tuning.csv`` with columns band, code, mhz; least-squares line per band, every band needs two codes or more
   * - :math:`\delta`
     - offset_ps
     - pdmux bench, ``offset_signed_ps``
   * - :math:`t_{mux,inj}`
     - t_mux_inj_ps
     - pdmux bench
   * - :math:`t_{mux,osc}`
     - t_mux_osc_ps
     - pdmux bench, used only to draw OSC
   * - :math:`t_{LSB}`
     - dtc_lsb_ps
     - pdmux bench
   * - :math:`\sigma_n`
     - ``--noise-ps``
     - run setting, 1 ps by default, the design point of the loop budget (JARIM architecture, Budgets) until the noise budget gives the corner's value

The remaining constants (pull and tracking time constants, aperture, edge
widths) are numerical. With all of them halved, a noiseless 300-cycle run at
N = 7 gave the same DAC code in every cycle and the same held detector values
within 0.09 ps.

Running
-------

Build and run with::

   python3 model/fit.py --corner tt --tuning RING_DIR/tuning.csv \
       --pdmux PDMUX_DIR/pdmux.txt --out build/model/tt/params.json
   python3 model/run.py --params build/model/tt/params.json \
       --run-dir build/model/tt --n 7 --mode cal

``run.py`` compiles the Verilog-A and the wrapper into ``RUN_DIR/build``
(``openvaf model/ring.va -o RUN_DIR/build/ring.osdi``, then
``ngspice vlnggen -- -Wno-fatal --top-module jarim_cosim tb/jarim_cosim.sv
rtl/*.sv`` in ``RUN_DIR/build/cosim``). It picks the band and DAC code nearest
mid-scale for the lock frequency, starts the ring 100 ps ahead of its lock
phase with calibration at step one, and runs 2000 reference cycles. It writes:

- ``codes.json``, the band, code, OTW, DBT and calibration state reached, from
  which the transistor loop starts;
- ``step.csv``, a second run from those codes with calibration held and a
  50 ps REF step, one row a reference cycle (replaced-cycle error, OUT phase
  after REF, held detector error, DAC code), cycle 0 being the first REF edge
  after the step;
- ``model.log``, and on standard output ``locked``, ``spo_ps`` and ``cpu_s``.

The run stops with an error if the logic asks the counter for another N than
the model runs at.

Lock, offset and spur are taken by ``meas.loopfig`` over the last 100 reference
cycles. The OUT edges are computed from :math:`\tau` rather than read off the
drawn OUT waveform, which the 100 ps step would blur.

Results
-------

The figures below come from ``python3 model/run.py --n 7 --mode cal`` at tt
with test parameters written by hand (offset 20 ps, DTC LSB 1 ps,
t_mux_inj 80 ps, bands falling 5.3 % a band code from 1410 MHz with a 19 % fine
span). They are model results and show the mechanics only, not a corner of the
design.

.. list-table::
   :header-rows: 1

   * - Run (model, test parameters, tt)
     - OTW
     - DBT
     - cal_done at cycle
     - Offset (ps)
     - Spur (dBc)
   * - N = 7, cal, 2000 cycles, offset 20 ps, LSB 1 ps
     - −21
     - −72
     - 947
     - +0.09
     - −82.7
   * - N = 7, fallback, 1000 cycles
     - 0
     - 0
     -
     - −20.24
     - −36.7
   * - N = 4, cal, 2000 cycles, offset −25 ps, LSB 0.9 ps
     - 27
     - −58
     - 1102
     - +0.08
     - −87.8

Every run was locked by the measure of ``meas.loopfig`` over its last 100
cycles (offset there is signed, a long replaced cycle positive). The N = 7
calibration run took 27.5 s of ngspice CPU for 2000 reference cycles and its
step run 2.3 s, and the whole script with the Verilator build 48.5 s.

On the step run the replaced cycle was 50.66 ps long in the first reference
cycle after the step and within 1 ps in the next, while the OUT edge stayed
80.00 ps after REF. An edge-replacement loop passes the reference step to its
output in one cycle, and the detector sees it once, so the integral path
hardly moves.

In every run the logic dropped lock at cycle 66, at the end of its first
64-cycle window after the preset start, although the detector signs were
balanced. The TC count of that window is short because the counter is held in
reset by cnt_rstb for the first cycles. The sequencer then reacquires at high
gain (the code swing from 0.7 µs to 3.3 µs in the calibration figure) and
calibrates from there. From cycle 16 after the step onward the step run shows
the same relock.

.. figure:: model_cal.png

   Calibration at N = 7 from preset codes (model, test parameters).

.. figure:: model_window.png

   Two reference cycles around the 50 ps REF step (model, test parameters).

.. figure:: model_step.png

   Replaced-cycle error and detector sample after the step (model, test
   parameters).

Limitations
-----------

- N is a parameter of the run. The counter phase is tied to the ring phase, so
  a change of N inside a run, as the band search at modulus 4 needs, is not
  modelled, and the cold start can't be run yet.
- The ring is a straight line per band. DAC nonlinearity, band-switch
  transients and supply dependence are absent.
- The select window is placed, not timed. Its margins belong to the ring bench.
- The detector has no metastability and no input-dependent delay. The
  detector noise is a white timing error per reference cycle and stands in
  for the whole noise budget until that exists.
- rj_ps and crossover_mhz need the noise budget and are not given.

Design failures
---------------

- vlnggen names the library after a source ending in ``.v``. With only ``.sv``
  sources it wrote a file called ``.so``. The run script renames it.
- The first wrapper passed all 70 output bits of ``jarim_ctrl`` in one
  vector, but the d_cosim shim packs vectors with ``1 << bit`` on a 32-bit
  integer. The DTC pair now leaves as sign and magnitude, the wide registers
  go to the trace, and the output vector is 32 bits.
- ``$fopen`` and ``$fdisplay`` inside the Verilated model created the trace
  file but never wrote to it under d_cosim. The trace now goes to standard
  output through ``$display``.
- A noiseless detector drove DBT to +127 in step two. DBT moves the lock point
  only within the loop's dither, and a noiseless loop has almost none. The
  detector now carries a seeded random timing error per reference cycle.
- The first pull lasted until SEL fell, a tenth of a ring cycle after the
  replaced edge, and held the phase against the ring's own frequency. The
  detector then read about 0.25 ps off at 0.2 % frequency error. The pull
  now ends at the replaced edge.
- The held detector value was 0.17 ps off at 0.2 % frequency error, because the
  free-running phase kept moving through the 100 ps aperture. The sample is
  now taken back to the REF edge.
- A preset code chosen for N times the reference frequency was 11 codes above
  the lock point with a 20 ps offset, and the detector sum tripped loss of lock
  in fallback. The preset now allows for the offset.
