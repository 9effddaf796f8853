Behavioural loop model
======================

The model closes the loop around the same RTL that the chip uses. The ring,
counter, multiplexer and detector are replaced by a phase-domain description in
Verilog-A (``model/ring.va``, compiled by OpenVAF), and ``jarim_ctrl`` runs in
ngspice through d_cosim and Verilator. The deck is ``model/loop.cir``. It is
meant for long runs (the cold start from reset, calibration, the settling run
that starts the transistor loop) and for the comparison with transistors on a
50 ps reference step.

Ring and counter
----------------

The ring's state is the counter's time offset :math:`\tau` in ps, held as a
node voltage. The counter's replaced edge falls where
:math:`c = f_{ref}(t + \tau)` passes an integer, and OUT rises where
:math:`m\,c` does, :math:`m` being the counter modulus that the logic drives on
its N outputs (4 during the band search, N otherwise). Between injections the
offset integrates the ring's frequency error:

.. math::

   \frac{d\tau}{dt} = \frac{f(b, D)}{m f_{ref}} - 1
   + S(c)\,\frac{T_{ref}}{2\pi t_{pull}} \sin\frac{2\pi(g - \tau)}{T_{ref}}
   - I\,m f_{ref} \sum_{k=1}^{3} W_k(c)\,\bigl(e_k + s_k (x - x_0)\bigr)

with :math:`f(b, D) = f_{lo}(b) + (f_{hi}(b) - f_{lo}(b))\,D/1023`, the
straight line of band :math:`b` against the DAC code :math:`D` after the
delta-sigma modulator. Keeping :math:`\tau` rather than the total phase as the
state keeps the node small in lock, so the solver's relative tolerance acts on
picoseconds. In the band search the counter runs at modulus 4 with the ring at
up to 1.09 GHz, so :math:`\tau` grows by up to 1.7 ps every ps, to some
microseconds. Every term is
periodic in one reference cycle, so this costs no accuracy: a settling run
started 10 µs away from the lock phase gave the same offset within 0.04 ps.

The select window :math:`S(c)` is a smooth function of the counter phase,
multiplied by RSTB and by the inverse of GATE. It opens a tenth of a ring cycle
after the OUT falling edge that precedes the replaced edge, which stands for
the counter delay and keeps a retarding pull from dragging OUT back across that
falling edge. It closes at the replaced edge itself. TC is a pulse half a
reference cycle away from the window. GATE does not stop it, RSTB low does.

Injection
---------

Injection is a continuous phase pull during the window toward

.. math::

   g = \tau_f + \beta\,\mathrm{wrap}(\tau^* - \tau_f), \qquad \tau^* = -(d_{ref} + t_{mux,inj})

where :math:`\tau_f` is the ring's own edge (below), :math:`d_{ref}` the
reference's own delay (the phase step) and :math:`\beta` the injection
strength, the share of the phase error that one injection removes. The
multiplexer replaces the edge outright, so :math:`\beta = 1`. It is a run
setting (``--strength``) for the test that shows the step comparison can tell
a wrong injection from a right one. With :math:`t_{pull} = 10` ps the pull
settles within a few tens of picoseconds of the window opening.

The model's pull acts at any phase, as the ring core's multiplexer does, which holds OUT until
the reference edge comes. A model with the window rule of a multiplexer that was tried and not
kept (Ring core note, Design failures) is described under Results.

Period memory
-------------

On transistors the periods after an injected edge are not the free-running
ones. The first is longer by about 9 ps at tt when the edge is not moved, and
longer still the further the reference moved it later. The model adds the error
:math:`e_k + s_k (x - x_0)` to the k-th period after the replaced edge,
:math:`k = 1` to 3, through the windows :math:`W_k(c)`, each one ring period
long. Here :math:`x` is the move of the last injected edge (ps, later
positive), held from the end of the window, and :math:`I` holds whether that
window injected, because GATE may change within the three periods.

The errors come from a block run on transistors, made by the model bench at
every corner: the analog top level with the logic held at the model's band and
code for N = 7, the real bias, DAC, counter, multiplexer and loads. The ring
runs free for three reference cycles, is injected for six, and runs free
again. The free-running period is interpolated in time between the two free
spans, because the DAC's filtered bias is still settling. Over the third and
fourth injected cycles we take the move :math:`x_0` (the replaced period less
the free period) and the three errors :math:`e_k`. The last injected REF edge
comes 80 ps early, and the change of the three errors over the change of the
move gives the slopes :math:`s_k`. The model's code leaves the transistor ring
about 0.9 % fast at tt, so :math:`x_0` is about 80 ps and the early edge brings
the move near zero, where the locked loop works. The first two injected cycles
are left out: the counter realigns there and swallows an edge. The model bench
takes these edges at CLKOUT. The loop bench's local fit takes them at OUT,
because it also hands the model the output buffer's term (Output buffer), and
at CLKOUT the first period after the replaced edge would carry part of it.

Detector
--------

The detector must see the ring's own edge, which the pull has already
replaced. A second state :math:`\tau_f` follows :math:`\tau` outside a hold
window that is a fifth of a ring cycle wider than the select window on each
side, and inside it integrates the ring's frequency alone. At each rising REF
edge the model forms

.. math::

   x_d = \tau_f + d_{ref} + t_{mux,inj} + \delta(\mathrm{OTW}) + \delta_{loop} - I\,t_w + n_k

and Q = 1 (ring early) when :math:`x_d > 0`. Here :math:`\delta(\mathrm{OTW})`
is the detector-DTC-multiplexer offset at the present OTW, a table of every
code from −127 to 127 signed so that a positive value means the ring's own
edge reaches OUT after the injected edge at the detector's balance point. :math:`n_k` is a random timing
error drawn once per reference cycle (seeded, written by the run script as a
PWL source). Because the whole curve is used, a DTC whose codes are not
monotonic misleads step one in the model as it would on the chip.

Two terms carry what the detector bench can't see, both measured in the loop
bench's local fit (loop note, Sequence). :math:`\delta_{loop}` moves the curve
at every OTW to the offset of the detector in the loop. :math:`t_w` is the
ring's window delay. While the select window is open the ring's own OSC edge,
the one the detector compares, comes :math:`t_w` late, 2.9 ps at slow.
:math:`I` is the injected state of the ring model, 1 in a cycle whose window
opened and 0 in a gated cycle, so a post-gate sample compares the free ring as
on transistors. A loop that balances at :math:`x_d = 0` locks with the
replaced edge

.. math::

   x = t_w - \delta(\mathrm{OTW}) - \delta_{loop}

after the ring's own edge, which calibration drives toward zero.

The comparison is a continuous track-and-hold. It tracks :math:`x_d` in an
aperture of 100 ps around the REF edge and holds it until the next one, both
as a sign on node ``q`` (read by the logic through an ``adc_bridge`` 5 ns later)
and as a time on node ``error``. Because :math:`\tau_f` moves at the slip rate
through the aperture, it is taken back to the REF edge itself. The sign has a
linear region of 0.05 ps, well below the timing noise.

Output buffer
-------------

The ring model's OUT is the multiplexer's output, while every figure of the
loop is taken at CLKOUT. The output buffer delays the replaced edge more than
the others, by :math:`b` of replaced-cycle error (2.3 ps at slow). For every
cycle whose select window opened, ``run.py`` moves the replaced OUT edge of its
measurement by :math:`(N - 1)\,b/N`, which lengthens the replaced cycle by
:math:`b`, since the period after it shortens by as much. The term touches the
measured edges only (settling run, cold start and ``step.csv``), not the ring
or the detector.

Detector balance
----------------

With DBT at 0 the loop settles where the detector calls the ring early half
the time, at :math:`x_d = 0` on average. The replaced-cycle error there follows
from the equations above,

.. math::

   E = x - \frac{1}{N - 1} \sum_{k=1}^{3} \bigl(e_k + s_k (x - x_0)\bigr) + b

since the first three periods after the replaced edge carry the memory, which
the mean of the other N − 1 periods takes in, with :math:`x` held to a quarter
ring period as in the ring. ``balance_error_ps`` in ``run.py`` gives it, and the
loop bench takes the model's balance from it before and after the local fit
sets :math:`t_w`, :math:`b` and :math:`\delta_{loop}`.

We checked the equation against fallback runs of the model, OTW held at 0 and
DBT at 0, 2000 cycles at the budget's 1.81 ps of detector noise, on the
parameters of the loop bench's run at slow (loop note, design failures). The
settled offset over the last 100 cycles read +0.27 ps against +0.37 ps from the
equation without the loop's terms, and +6.67 ps against +6.73 ps with them. A 400-cycle run
of the recorded tt parameters with :math:`t_w` = 4 ps, :math:`b` = 2 ps and
:math:`\delta_{loop}` = −3 ps settled at +4.77 ps against +4.56 ps, and the
test of ``tests/test_model.py`` holds that run within 0.5 ps of the equation.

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

The deck turns the N bits back into a voltage, the counter modulus of the ring
model, so the band search runs the counter at modulus 4 exactly when the logic
says so.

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
of that corner, and the model bench adds the period memory. In the loop bench
the local fit writes the memory, the two detector terms and the output buffer's term.

.. list-table::
   :header-rows: 1

   * - Parameter
     - File key
     - Source
   * - :math:`f_{lo}(b)`, :math:`f_{hi}(b)`
     - band_low_mhz, band_high_mhz
     - lean band law of the bench's own ring runs (``benches/lean_ring.py``), ``lean_tuning.csv`` with columns band, code, mhz; least-squares line per band, every band needs two codes or more
   * - :math:`\delta(\mathrm{OTW})`
     - dtc_curve_ps
     - pdmux bench, ``dtc_curve.csv`` with columns otw, offset_signed_ps, sign turned; by default beside the pdmux output, else ``--dtc-curve``
   * - :math:`t_{mux,inj}`
     - t_mux_inj_ps
     - pdmux bench
   * - :math:`t_{mux,osc}`
     - t_mux_osc_ps
     - pdmux bench, used only to draw OSC
   * - :math:`e_1, e_2, e_3`
     - injected_period_error_ps
     - injected block run of the model bench, ``--injected-period-error-ps``
   * - :math:`x_0`
     - injected_moved_ps
     - the same run, ``--injected-moved-ps``
   * - :math:`s_1, s_2, s_3`
     - injected_period_slope
     - the same run, ``--injected-period-slope``
   * - :math:`t_w`
     - window_delay_ps
     - local fit of the loop bench, the ring's window delay at the detector's balance; 0 if absent
   * - :math:`b`
     - outbuf_extra_ps
     - the same fit, CLKOUT's replaced-cycle error less OUT's at the balance; 0 if absent
   * - :math:`\delta_{loop}`
     - loop_offset_ps
     - the same fit, in the model's sign, chosen so that the balance error (Detector balance) equals the transistors'; 0 if absent
   * - :math:`\beta`
     - ``--strength``
     - run setting, 1
   * - :math:`\sigma_n`
     - ``--noise-ps``
     - the noise budget's ``detector_total_sigma_ps`` at the corner, which the bench passes to every run; no default

The pdmux bench measures the balance at OTW 0, at each single bit of either
sign (1, 2, 4 to 64) and at the ends (±127). The fit builds every other code
by adding the steps of the bits that are set, as the binary-weighted loads
add, and keeps the measured ends. The measured ends less the sum of the bits
go to dtc_curve_end_error_ps (3.31 and −1.47 ps at tt). A file with every
code is taken as it is. The file also keeps offset_ps and dtc_lsb_ps from the
pdmux figures. A
parameter file without the memory keys gives a ring without period memory, and
one with injected_period_error_ps alone a memory that does not change with the
move. The run log says which. The remaining constants (pull and tracking
time constants, aperture, edge widths) are numerical. With all of them halved,
a noiseless 300-cycle run at N = 7 of the model as it was before the period
memory gave the same DAC code in every cycle and the same held detector values
within 0.09 ps.

Running
-------

Build and run with::

   python3 model/fit.py --corner tt --tuning RING_DIR/tuning.csv \
       --pdmux PDMUX_DIR/figures.txt --out RUN_DIR/params.json
   python3 model/run.py --params RUN_DIR/params.json --run-dir RUN_DIR --n 7 --mode cal
   python3 model/run.py --params RUN_DIR/params.json --run-dir RUN_DIR/cold_7 --n 7 \
       --cold-start --dac-start RUN_DIR/dac_start.csv --cycles 2500

``run.py`` compiles ``model/ring.va`` into the run folder on every run, so the
ring always matches its source, and the logic into ``RUN_DIR/build`` (``ngspice
vlnggen -- -Wno-fatal --top-module jarim_cosim tb/jarim_cosim.sv rtl/*.sv``)
unless ``--no-build`` names a folder that holds it.

Without ``--cold-start`` it picks the band and DAC code nearest mid-scale for
the lock frequency, starts the ring 100 ps ahead of its lock phase with
calibration at step one, and runs 2000 reference cycles (the settling run). It
writes:

- ``codes.json``, the band, code, OTW, DBT and calibration state reached, from
  which the transistor loop starts;
- ``step.csv``, a second run from those codes with calibration held and a
  50 ps REF step, one row a reference cycle (replaced-cycle error, OUT phase
  after REF, held detector error, DAC code), cycle 0 being the first REF edge
  after the step;
- ``model.log``, and on standard output ``locked``, ``spo_ps``,
  ``spo_signed_ps`` and ``cpu_s``.

The run stops with an error if the logic asks the counter for another N than
the model runs at. Lock, offset and spur are taken by ``meas.loopfig`` over
the last 100 reference cycles. The OUT edges are computed from :math:`\tau`
rather than read off the drawn OUT waveform, which the 100 ps step would blur.

Cold start
----------

With ``--cold-start`` the logic starts from reset with ``preset_en`` low, so it
runs its band search (GATE high, counter at modulus 4, DAC at mid-scale),
acquisition, lock detection and both calibration steps on the model ring. The
cold-start time is taken from the release of reset to the clock edge after
which ``cal_done`` and ``lock`` stay high, and ``cal_fail`` and ``fallback``
low, to the end of the run. A run that does not end that way prints
``cold_start_done = 0`` and its length after reset as
``cold_start_longer_than_us``, which the model bench counts as that N's time.
The script prints ``cold_start_us`` besides the settling run's figures, and
logs the band moves of the search.

The cold start begins at the supply ramp. Time zero is the start of a 100 ns
ramp from a dead supply, and reset is released 5 ns after its end, at the same
phase of the reference as in the other runs. The cold-start time counts from
that release. ``--dac-start`` names a table of the DAC's output current over
its value at the operating point against time from the start of the ramp
(columns ``time_us`` and ``relative_current``), which the model bench measures
at its corner. The ring is current-starved, so the model takes its frequency as
the band law's settled frequency times that relative current, through a PWL
source behind the frequency source in ``tuning.spice``. The detector sees the
same frequency. The band search thus starts on whatever current the DAC gives
after the sequencer's 100-cycle bias wait. A cold start without the table
stops with an error. The settling and step runs write the frequency source
as before and give the same waveforms to the last digit.

Model bench
-----------

``benches/model.py`` is the command of the ``model`` bench. At each corner it
makes its own lean ring runs (``benches/lean_ring.py``) and the pdmux bench's
detector run, builds the logic from ``rtl/``, measures the DAC's start-up,
fits the model, and runs the noise budget (``model/budget.py``) beside the
injected block run. It fits
again with the period memory and then runs the settling run at N = 7 and the
cold start at N = 4, 5, 6 and 7, side by side, each at the budget's rms
timing error at the detector.

The DAC start-up run follows the start-up block of ``benches/dac.sp`` on a
shorter deck: the bias generator and the DAC at mid-scale (D9 alone, tied to
the supply) into the ring core's starve diode, an operating point for the
settled current and then a 4 µs transient in 10 ns steps from a 100 ns supply
ramp. It uses Gear integration, because trapezoidal steps rang from sample to
sample by up to 1 % on the rising current. The settling is the time from the
end of the ramp at which the current enters the band of 1 % about its settled
value for the last time. The run must end within 0.2 % of the operating point.
The bench keeps the samples that straight pieces need to follow the run within
0.2 % (38 of 421 at tt) and writes them to ``dac_start.csv`` for the cold
starts. A missing or garbled result stops the bench. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - model_locked, model_spo_ps, model_otw, model_dbt
     - settling run at N = 7
   * - injected_period_error_1_ps to _3_ps, injected_moved_ps, injected_period_slope_1 to _3
     - period memory from the injected block run
   * - dac_settle_99_us
     - DAC start-up run, from the end of the supply ramp to within 1 % at mid-scale
   * - cold_start_n4_us to cold_start_n7_us
     - cold start at each N
   * - cold_start_us
     - the slowest of them
   * - rj_ps, crossover_mhz and the budget's other figures
     - noise budget
   * - cpu_s
     - CPU time of the bench and everything it ran

With ``--record-step CSV`` it also records the step response of the injected
ring on transistors (logic held, REF 50 ps late from cycle 8), which the model
tests compare with the model.

Results
-------

Cold start from the supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/jarim.toml model --corner
tt`` on 96aac04 with the cold start from the supply ramp (model, with the ring,
pdmux, injected and DAC start-up runs on the schematic). The slow and fast
corners were not run.

The DAC start-up run gave ``dac_settle_99_us`` = 0.545, within the 0.37 to
0.88 µs of ``benches/dac.sp`` over five corners. At mid-scale the DAC gave
249.771 µA at its operating point, 4.9 % of that at the release of reset and
99.7 % at the first band step, 1.03 µs later. The settling run and its step
run gave the same waveforms to the last digit as the same bench on 96aac04
before the change (``model_spo_ps`` 0.738, OTW 7, DBT 45).

.. list-table:: Cold start, model at tt, 2500 reference cycles each
   :header-rows: 1

   * - N
     - Band found
     - Before, bias settled (µs)
     - From the supply ramp (µs)
     - Offset after (ps)
   * - 4
     - 13
     - 17.427
     - 17.717
     - −1.16
   * - 5
     - 9
     - 16.157
     - 15.837
     - +0.35
   * - 6
     - 7
     - 14.508
     - 14.728
     - −0.19
   * - 7
     - 5
     - 14.607
     - 16.877
     - −0.64

``cold_start_us`` is 17.717 (N = 4) against the limit of 20, up from 17.427.
Each N found the same band as before, ten reference cycles later. A cold start
of the model moves by a microsecond or more with any change that shifts the
detector noise against its steps. With the DAC current held at its settled
value and reset released at the same time as here, N = 4 and 7 took 17.297
and 15.957 µs. The ramp itself thus added 0.42 and 0.92 µs, and the later
reset the rest. The bench took 652 and 704 s of CPU in two runs, against
675 s before the change, a spread that the machine's load gives. The DAC
start-up run takes about 2 s of it.

Earlier runs
~~~~~~~~~~~~

A model with the window rule of the tried multiplexer pulled only between the arm point (a
sixth of a ring period after the OUT falling edge plus the arm latch's delay) and the time-out,
each limit a tanh step 5 ps wide.

- ``signoff sim signoff/jarim.toml model --corner tt`` on the working tree at 06c55ea, with a
  0.2 ns time-out, gave ``cold_start_us`` = 25.0: at N = 5 and 6 acquisition started 2.9 %
  fast, beyond the time-out, and no window pulled the ring in.
- In ``signoff sim signoff/jarim.toml loop --corner tt`` at 12ac957, with a 0.35 ns time-out,
  the model's settling run locked with calibration done but at OTW 25 and DBT −27, with a
  replaced cycle 29.7 ps short, over the 30 ps lock bound in 30 of its last 100 cycles. Why
  calibration ended there was not found.

The Verilog-A ring was put back to the pull at any phase (``model_window_rule`` in
``signoff/pending``).

The rest of this section is the run before the new ring core.

The figures below come from ``signoff sim signoff/jarim.toml model --corner
tt`` (model, with the ring, pdmux and injected runs on the schematic), on the
RTL of this work tree at the time of the run. Slow and fast were not run.

.. list-table:: Period memory, injected run at tt (schematic), band 6, DAC 543, N = 7
   :header-rows: 1

   * - Period after the replaced edge
     - 1
     - 2
     - 3
   * - Error at a move of 67.0 ps (ps)
     - +23.13
     - −1.18
     - +0.19
   * - Change with the move (ps a ps)
     - +0.208
     - −0.029
     - +0.018
   * - Error at no move (ps)
     - +9.19
     - +0.73
     - −1.01

The free-running period was 1417.3 ps before and 1414.9 ps after injection,
so the model's code leaves the transistor ring 0.9 % fast.

.. list-table:: Cold start, model at tt, 2500 reference cycles each
   :header-rows: 1

   * - N
     - Band found
     - Search done (µs)
     - Lock (µs)
     - Last OTW move (µs)
     - Calibration done (µs)
     - Offset after (ps)
   * - 4
     - 17
     - 4.56
     - 9.06
     - 12.84
     - 15.97
     - −10.00
   * - 5
     - 12
     - 4.54
     - 9.04
     - 13.95
     - 17.03
     - −7.96
   * - 6
     - 9
     - 4.53
     - 9.03
     - 12.81
     - 15.94
     - −8.50
   * - 7
     - 6
     - 4.53
     - 9.67
     - 13.45
     - 16.58
     - −8.69

``cold_start_us`` is 17.03 (N = 5) against the limit of 20. The band search
takes its six steps of about 75 cycles as planned. Acquisition and lock take
4.5 to 5.1 µs where the cold-start budget of the JARIM architecture allows 3.2,
and this eats most of the margin (see the design failures). The offset is the
mean replaced-cycle error over the last 100 cycles, a long replaced cycle
positive. It lies 8 to 10 ps short because calibration does not allow for the
period memory (see the design failures). Each cold start took 52 to 62 s of
ngspice CPU.

The settling run at N = 7 locked, with calibration done, OTW 11, DBT −36 and
an offset of −8.81 ps (spur −46.3 dBc). It took 48 s of ngspice CPU and its
step run 3.3 s. The noise budget in the same run gave rj_ps 3.015 and
crossover_mhz 0.437 (``doc/budget.rst``).

The whole bench took 2404 s of CPU at tt: 1019 s for the ring bench, 373 s for
the pdmux bench, 418 s for the noise budget and about 590 s for its own runs
(the logic build, the injected run and the five model runs). The block benches
dominate, and the architecture's aim of 10 minutes a corner is not met.

With the DTC load bits reversed (``tests/faults/dtc_bits_reversed.patch``,
applied by hand to the netlist of that run), the pdmux bench at tt measured
single-bit steps of −75.2 ps for code 1 and −1.2 ps for code 64, the reverse of
the design. The cold start then did not end calibrated within 25 µs at N = 4,
6 and 7 (OTW still moving), and at N = 5 it ended at 18.37 µs with an offset
of −24.7 ps. The bench therefore fails and so does ``cold_start``. The fault
was not run through ``signoff run`` then. Later, ``signoff sim signoff/jarim.toml
model --corner tt`` on a copy of the tree with the patch applied (the RTL of
commit 040116f) gave ``cold_start_us`` = 25.0 with N = 4 and 5 unfinished
(``cold_start_unfinished`` = 2) and N = 6 and 7 at 18.35 and 16.55 µs, so both
cold-start rows missed, against 15.50 µs for the design on this revision's RTL.

.. figure:: model_cold_tt.png

   Cold start at N = 4 to 7 (model at tt, the ``signoff sim`` run above, drawn
   from its cold-start runs by the plot of ``benches/model.py --plot``). Band,
   DAC code and OTW against time after reset.

Step response against transistors
---------------------------------

``tests/cases/model_step_tt.csv`` holds the replaced-cycle errors of the
injected ring on transistors at tt (schematic, band 4, DAC 537, logic held,
REF 50 ps late from cycle 0), written by ``benches/model.py --record-step``.
The DAC's filtered bias still settles in that run, so the errors drift by about
3 ps a cycle. The test takes away the straight line through the four cycles
before the step and compares the next ten cycles with the model's step run
from ``tests/cases/model_params_tt.json``, by the loop bench's measure: the
largest difference as a share of the model's peak. Those parameters and the
recording come from the same earlier tt runs of the block benches and of the
injected run (band 4, DAC 537, memory +20.82, +0.53 and −0.83 ps at a move of
78.1 ps), made before the pdmux bench wrote its DTC curve, so the file holds a
straight line through offset_signed_ps (−3.47 ps) with a slope of dtc_lsb_ps
(1.125 ps). Its sources say so.

.. list-table:: Replaced-cycle error after a 50 ps REF step (ps), cycles 0 to 3
   :header-rows: 1

   * - Run
     - 0
     - 1
     - 2
     - 3
     - Agreement (%)
   * - Transistors, line taken away
     - 49.5
     - −10.6
     - 0.8
     - −3.0
     -
   * - Model, strength 1
     - 44.1
     - −14.7
     - −3.7
     - −4.4
     - 12.3
   * - Model, strength 0.8
     - 39.6
     - 3.2
     - 1.6
     - 0.6
     - 34.9
   * - Model, strength 0.5
     - 36.6
     - 21.9
     - 16.3
     - 13.9
     - 88.6

The cycle after the step is the period memory at work. Without it the model
gave −1.2 ps there. ``tests/test_model.py`` checks that strength 1 passes the
20 % bar and strength 0.5 misses it.


Limitations
-----------

- The ring is a straight line per band. DAC nonlinearity, band-switch
  transients and supply dependence are absent.
- The select window is placed, not timed. Its margins belong to the ring
  bench. At a change of modulus the counter keeps its phase, so the drawn OUT
  waveform jumps once; the real counter restarts its count there.
- The period memory is linear in the edge's move and taken at N = 7 only.
- The detector has no metastability and no input-dependent delay. The
  detector noise is a white timing error per reference cycle.
- In the cold start the ring's frequency follows the DAC's current alone, in
  proportion. The current is taken at mid-scale and applied at every code.
  The ramp's direct effect on the ring and the logic is absent, and reset is
  released at a fixed time after the ramp.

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
- About one trace line in fifteen was lost. ngspice prints its progress
  without a line end, so the next trace line followed it on the same line
  and the parser skipped it. The parser now finds the trace anywhere in a
  line and fails on a gap in the cycle count.
- The ring was compiled once into a shared build folder, so a run could pair
  a new ``loop.cir`` with an old ``ring.osdi``. The run script now compiles
  the ring into its own run folder every time (0.5 s).
- The first period memory had no effect. Its term was in seconds where the
  other rates are in ps a second, a factor of 10¹² too small. It showed when
  the model's step response lacked the −10 ps of the transistor recording in
  the cycle after the step.
- The first injected run measured from the second injected cycle, which on
  transistors holds a swallowed edge while the counter realigns to REF. The
  bench now leaves out two cycles and fails on any period more than 25 % off
  the free-running one.
- Open: acquisition ends wherever its limit cycle of about ±8 codes stands,
  and tracking at 1/32 LSB a sample then needs up to 3 µs to walk the code
  back before lock is declared. Acquisition and lock take 4.5 to 5.1 µs in
  the cold starts above against 3.2 µs in the budget. Ending acquisition with
  a falling gain, or on the mean code of its last cycles, would recover most
  of it. The change belongs to the integral path in ``rtl/`` and is not made.
- Open: with the period memory, calibration settles 8 to 10 ps short in every
  run above, at the 10 ps limit of the calibrated offset. A post-gate sample
  follows N free-running periods, while in an injected cycle the first
  periods carry the memory (8.9 ps in all at tt with no move), so step one
  balances the detector that far from the injected edge. The calibration
  would have to allow for the memory, for example by a DBT offset measured on
  transistors. A settling run of the model without the memory gave −0.8 ps.
  Most of that memory comes from a hazard in the multiplexer, and the next
  item gives the cause and the fix.
- At fast, calibration settled about 30 ps short, and the cause lay in
  the ring core's multiplexer rather than in the model or the logic. In
  ``signoff sim signoff/jarim.toml model --corner fast`` at e15ce3d (model,
  block runs on the schematic) the settling run ended at OTW 30 and DBT −8
  with an offset of −30.7 ps and failed the 30 ps lock bound. The four cold
  starts did no better. The logic reported lock and calibration done in each,
  but they ended at OTW 29 to 31 with offsets of −30.3 to −34.6 ps, so the
  preset start of the settling run is not the cause. The injected run of the
  same bench gave a period memory of +32.3 ps at a move of 68.7 ps and a
  slope of only 0.02, about +31 ps at no move against +9.2 ps at tt. A
  settling run with the memory taken out of the parameters ended locked at
  OTW 9 and −0.2 ps.

  We ran the injected deck again with the multiplexer nodes saved. SEL falls
  about 60 ps after the injected OUT edge. The INJ NAND takes SEL directly,
  so NINJ rises at once, while NOSC falls only after the SELB inverter. For
  that moment both NAND outputs are high and OUT dips to 0.78 to 0.87 V at
  fast (0.87 to 0.95 V at tt). The first ring stage stalls during the dip, and
  the next edge comes about 30 ps late whatever the move. A gated cycle has no
  SEL pulse and so no dip, and the post-gate sample therefore balances the
  free-running ring. Step one ends with the effective offset at minus the
  memory, as described for tt in the item above. The logic cannot separate
  the memory from the offset, because every sample it can take after a gate
  carries both in the same sum, and the memory changes from corner to corner.

  Enabling the INJ NAND (and the OSC dummy) from a second inverter after
  SELB lets the OSC side take OUT over before the INJ side lets go. In hand
  runs of the injected deck (schematic, band 9 and DAC 467 at fast, band 6
  and DAC 543 at tt) this removed the dip and brought the memory at no move
  from +27.1 to +7.7 ps at fast and from +9.4 to +0.4 ps at tt. The model
  bench at fast, run on a copy of this tree with the change, measured +11.6 ps
  at a move of 92.7 ps and a slope of 0.11, about +1 ps at no move. Its
  settling run ended locked at OTW 11 and DBT 65 with −1.5 ps, and its cold
  starts ended locked at OTW 9 to 11 with −0.5 to −1.9 ps. A settling run at
  tt with the memory of the hand run and the parameters of the tt bench run at
  e15ce3d ended locked at OTW 7 and DBT 33 with −3.2 ps, against −8.8 ps with
  the earlier memory. With that inverter the loop bench's injected runs at
  slow never locked, because their first select window opened while REF was
  high (ring core notes, design failures). The ring core now enables the INJ
  side from an arm latch, which lets go one gate after the OSC side takes over
  and sets only while INJ is low, so it closes both hazards. At 28d7a42
  ``signoff sim signoff/jarim.toml loop`` (model and schematic) settled the
  model at 5.9, 7.4 and 4.3 ps at tt, slow and fast, and the model bench at tt
  at 2.0 ps.
- The bench script ``benches/model.py`` hides the ``model`` package from
  itself, because Python puts the script's folder first on the path. It loads
  ``model/run.py`` by its path.
- The planted fault on the DTC load bits stopped the bench instead of
  failing its row. In the clean-clone run at commit 528a81a the patched model
  did not end calibrated at N = 4 and 5, and ``benches/model.py`` raised an
  error there, so no ``cold_start_us`` was printed and signoff, which takes a
  crash as no catch, failed the fault check. ``model/run.py`` now tells a
  cold start that has not ended by the end of its run (``cold_start_done = 0``
  and the run's length as ``cold_start_longer_than_us``) from a run that
  failed, and the bench counts such an N at the run's length, 25.0 us, which
  is longer than the 20 us of the row, and prints ``cold_start_unfinished``.
  A failed run, or one that prints neither outcome, still fails the bench.
- The period memory's move had no bound, and a cold start held the counter's
  phase. In the clean-clone sign-off run at 379ddd6 (model, block runs on the
  schematic) the cold start at N = 7 ended its band search at cycle 452 with
  the counter moving from modulus 4 to 7, half a reference cycle from its
  injected phase. The held move :math:`x` then grew with :math:`\tau_f - \tau`,
  and the memory term :math:`s_1 (x - x_0)`, which reaches the counter's
  phase even through the tails of its window, grew with it until it cancelled
  time itself: :math:`\tau` fell 1 ps a ps, TC stopped at 742 edges from cycle
  455 to 983, lock never came, and the run ended unfinished at 25.0 µs
  (879 s of CPU). The slow corner's model bench, with a slope of 1.44, had not
  ended after 45 minutes. The law is linear only over the tens of ps of the
  injected run, so the move is now held to a quarter of a ring period. At that
  bound the memory's rate is at most 0.12 (tt) and 0.44 (slow) of the rate
  that would hold the phase, with the memories and slopes of that run. The short test in ``tests/test_model.py`` runs
  the cold start of that run's parameters (``tests/cases``) to cycle 520: TC
  counts 64 edges from cycle 455 to 519 with the bound and none without it.
  ``signoff sim signoff/jarim.toml model`` on copies of the tree with the
  bound then gave cold starts of 14.377 µs at tt and 13.127 µs at slow, both
  within the 20 µs row, in 564 and 621 s of CPU.
