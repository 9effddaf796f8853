Closed-loop measurements
========================

The closed-loop figures (``locked``, ``spo_ps``, ``spur_dbc``, ``power_mw``) are taken by the
``meas`` package from the waveforms of one transistor-level ngspice run. The deck writes them with
``wrdata`` after ``set wr_singlescale`` and ``set wr_vecnames``, so the file holds one line of column
names and then one row of numbers per time point. The deck should also ``set numdgt=12``. With the
default format a time is printed to 9 significant digits, which is only 1 ps of resolution beyond
100 us of simulated time.

.. code-block:: sh

   python3 -m meas.loopfig run.txt --n 7 --fref 100e6 --vdd 1.8 --cycles 100

The command prints the four figures as ``name = number`` lines on stdout. The signed offset, the
OUT frequency, the analysis window and, when the loop is not locked, the reason go to stderr. It
exits non-zero on any input that it can't measure.

.. list-table:: Columns
   :header-rows: 1

   * - Option
     - Default
     - Signal
   * - ``--ref``
     - ``v(ref)``
     - reference clock
   * - ``--out``
     - ``v(out)``
     - multiplexer output OUT
   * - ``--lock``
     - ``v(lock)``
     - STATUS.lock as a voltage
   * - ``--supply``
     - ``i(vdd)``
     - supply current as ngspice prints it, negative when the source delivers power (repeatable,
       the powers are added)

Edges and reference cycles
--------------------------

A rising edge is the time at which a signal crosses VDD/2 on its way up, linearly interpolated
between the two samples around the crossing. To reject ripple on a slow edge, an edge only counts
once the signal has been below 0.45 VDD and then reaches 0.55 VDD, and its time is the last
crossing of VDD/2 in between.

Reference cycle k runs from REF edge k to REF edge k+1. Its replaced edge is the first OUT edge at or
after REF edge k. The replaced cycle is the OUT period that ends on the replaced edge, and its error
e_k is that period less the mean of the N-1 OUT periods that follow it. A replaced cycle that is
long gives a positive e_k.

OUT edges are counted in the window [ref_k + d, ref_k+1 + d). By default d is the median delay from a
REF edge to its replaced edge plus half an OUT period, so every window boundary sits halfway between
two OUT edges. A fixed offset of a quarter OUT period (357 ps at 700 MHz) is avoided because the
REF-to-OUT delay can come close to it at the slow corner when REF is taken ahead of its buffers, and a
replaced edge that moves across the boundary from one cycle to the next would be counted in the wrong
cycle. ``--offset`` sets d directly.

Every figure is taken over the same analysis window, the last K complete reference cycles of the run
(``--cycles``, default 100). A run with fewer is an error, and so is a REF frequency more than 1 %
away from ``--fref``.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``locked``
     - 1 when the three lock conditions below hold over the whole window, else 0
   * - ``spo_ps``
     - magnitude of the mean of e_k over the window, in ps
   * - ``spur_dbc``
     - reference spur from the OUT edge times, 20 log10(pi f_out A)
   * - ``power_mw``
     - VDD times the time average of the negated supply current over the window

The loop counts as locked only when all of these hold in every cycle of the window:

- the cycle holds exactly N OUT periods;
- the lock flag is above VDD/2 at every sample;
- the replaced-cycle error e_k lies within 30 ps.

For the spur, we fit a least-squares line to the OUT edge times in the window against edge number.
The residual is the timing deviation, and A is the amplitude of its Fourier component at the
reference frequency, taken at the edge times over the whole number of reference cycles in the
window. This is narrow-band phase modulation of 2 pi f_out A, so each sideband lies pi f_out A below
the carrier.

A replaced cycle long by delta makes the deviation a sawtooth sampled N times per reference cycle,
for which A = delta / (N sin(pi/N)). This tends to delta/pi, the continuous sawtooth, and at N = 7 it
reads 0.29 dB higher than 20 log10(f_out delta). A 10 ps offset at 700 MHz gives -42.80 dBc here and
-43.10 dBc by the continuous formula. Only the rising edges enter the figure, so duty-cycle
modulation is not included. On a square wave whose falling edges trail the rising ones by half a ring
period, both exact sidebands lie within 0.3 dB below this figure.

Power is integrated with the trapezoidal rule over the sample times, because ngspice steps unevenly
and a plain mean of the samples would weight the finely stepped edges too heavily.

Input errors
------------

Each of the following stops the measurement with a message that names the file, line or column:

- a missing or empty file, or a header line without column names;
- a column name that appears twice, which means ``wr_singlescale`` was not set;
- a row with too few or too many values, a value that is not a number, or a non-finite value;
- time that goes backwards;
- a column named on the command line that is not in the file;
- too few complete reference cycles, or a cycle in the window without enough OUT edges for e_k.

Tests
-----

``tests/test_meas.py`` builds piecewise-linear waveforms with 50 ps edges on uneven time steps of 2 to
20 ps and checks the figures against answers known from their construction.

.. list-table::
   :header-rows: 1

   * - Case at N = 7, 100 MHz
     - Expected
   * - replaced cycle 10 ps long
     - ``spo_ps`` 10, signed +10, spur -43.1 dBc within 0.5 dB
   * - replaced cycle 10 ps short
     - signed -10
   * - replaced cycle 20 ps long
     - spur 6.02 dB above the 10 ps case
   * - errors of 25 ps, one cycle at 35 ps (early or late in the window)
     - ``locked`` 1 without the 35 ps cycle, 0 with it
   * - one cycle of 8 or 6 periods, lock flag dropping once
     - ``locked`` 0
   * - supply current of 2 mA and 1 mA half cycles, samples crowded into either half
     - 2.7 mW at 1.8 V

Design notes
------------

- Taking the replaced edge as the first OUT edge strictly after the REF edge picked the following
  edge in a test case where the two crossed VDD/2 at the same instant, and the offset read 1.7 ps
  instead of 10 ps. The replaced edge is now the first OUT edge at or after the REF edge.
- A test case with a 2 ps sag below VDD/2 on one rising OUT edge counted 8 periods in that reference cycle without
  hysteresis. The edge detector therefore re-arms only below 0.45 VDD.
