Counter
=======

The counter divides OUT by N (4 to 7) and has two outputs. SEL is the select
window of the edge-replacement multiplexer, and TC is a pulse once every N
cycles for the band search and the lock detector. The circuit has four TSPC
flops, a few static complex gates and one clocked gate that makes SEL. It is
in ``analog/counter.spice``, with its flop as ``counter_dff``.

Ports
-----

=====  =====  ============================================================
Port   Dir    Function
=====  =====  ============================================================
CLK    in     OUT of the multiplexer, counted on its rising edge
OSC    in     Output of the third ring stage, qualifies the end of SEL
RSTB   in     Reset, active low (state 7, SEL and TC low)
N0-N2  in     Modulus, N = 4 N2 + 2 N1 + N0, N2 = 1 in use
GATE   in     High holds SEL low, the count goes on
SEL    out    Select window, high selects INJ
TC     out    High for one CLK cycle in every N, not gated
=====  =====  ============================================================

Count
-----

The state counts down from N to 1 and reloads N on the next rising edge, so
the reload needs no adder. Each state bit has one complex gate as its
next-state logic. A fourth flop registers "the state is 2", so its output
(``last``) is high for exactly the last cycle of the count, with no decode
glitch. TC is ``last`` AND RSTB, buffered for one ``buf_2`` input and wire.

The flop is the classic three-stage TSPC register with an inverting output
(Q takes the complement of its input on the rising edge). RSTB low cuts the
precharge of the middle stage and discharges it, so every state bit goes high
at once, without a clock. After RSTB rises, the first TC comes after six
edges and then every N. The flops are clocked by ``clkp``, which is CLK
through two inverters, so CLK drives only one small inverter and the select
gate.

The output stage of a TSPC flop dips for a moment when its output stays high
across a rising edge, because the middle node is still precharged as the
clock NMOS turns on. The evaluate pair is twice the width of the output
NMOS to keep the dip short. The deepest dip was on ``q2`` at the slow corner
(to 1.46 V of 1.71 V at 735 MHz, the testbench's first case with the internal
nodes written out), well above the next inverter threshold. The ``last`` flop
never stays high across an edge, so TC can be used as a clock.

Select window
-------------

The count and the outputs are arranged as follows::

    CLK --> inv --> inv --> clkp (rising edge of every flop)

    q2 q1 q0 --> next-state gates (N2 N1 N0, last) --> q2 q1 q0
    q2 q1 q0 --> "state is 2" --> last
    last, RSTB --> NAND --> inv --> TC
    last, GATE, RSTB --> NAND(last, not GATE, RSTB) --> armb

SEL is made by a single clocked stage::

                   VDD
                    |
     armb ------o| MS0  3/0.15
                    |
     CLK -------o| MS1  3/0.15
                    |
                    +--------------+-----------> SEL (multiplexer and wire)
                    |              |
     CLK --------| MS2  1.5/0.15   +--- keeper (inverter and 0.42/1 feedback)
                    |              |
     OSC --------| MS3  1.5/0.15   +--| MS4  0.42/0.15, gate on inverted RSTB
                    |              |
                   VSS             +--| MS5  0.42/0.15, gate on GATE
                                   |
                                  VSS

- The pull-up conducts while CLK is low in the armed cycle. ``armb`` falls
  within about 400 ps of the rising edge that starts the last cycle, ahead of
  the falling edge, so SEL rises one gate delay after that falling edge.
- The pull-down conducts once CLK and OSC are both high. After the replaced
  edge SEL therefore falls one gate delay after the later of the CLK and OSC
  rising edges.
- A weak keeper holds SEL while neither stack conducts. NMOS on the inverted
  RSTB and on GATE clear it without a clock.

In the ring OSC falls about t_mux before OUT falls, so the pull-down has
always stopped before the falling edge that sets SEL, and the two stacks
never conduct together. If the reference edge comes early, OUT rises before
OSC and SEL stays high until OSC rises. The multiplexer then changes over to
an OSC that is already high, and OUT has no glitch for the counter to count.
With GATE high, ``armb`` stays high, so SEL is never set, and the NMOS on GATE
holds it low even when OUT stops. This also keeps a simulation that starts
with GATE high from stalling with SEL held high from its operating point.

The set and the clear are each one stage from an input pin, so t_counter is
one gate delay into the SEL load. The window margins in the ring are
T/2 - t_mux - t_counter, and t_counter must stay under 340 ps at the slow
corner and 735 MHz.

Sizing
------

- The select pull-up is 3 µm per device. It drives the multiplexer's SEL pin
  (about 12.6 fF before the arm latch, less with it), 4 fF of wire and the
  keeper, and is weakest at ss and -40 °C. There t_set is 178 ps, well inside
  the 340 ps that the window allows at 735 MHz, so we kept the size. The pull-down is 1.5 µm, with the
  CLK device next to SEL so that its internal node is already discharged
  when OSC leads.
- The first clock inverter is 0.42/0.84 µm. With the two select devices it
  gives CLK an input capacitance of about 5 fF. OSC drives one 1.5 µm NMOS
  (about 1.8 fF).
- The ``clkp`` inverter (1/2 µm) drives about 13 µm of flop clock gates and
  2 fF of wire.
- The ``last`` flop has a 2 µm output stage because ``last`` drives about
  9 µm of gates. The ``armb`` NAND has 1 µm NMOS. Together they set how far
  ``armb`` leads the falling edge.
- Next-state gates use 0.65 µm NMOS and 1.3 µm PMOS. They have a full cycle
  to settle.
- Estimated wire loads (``Cw``) are 2 fF on ``clkp``, 1 fF on ``last``, SEL
  and TC, and 0.5 fF on each state net. The top level adds 3 fF on SEL.

Results
-------

All figures come from ``benches/counter.sp`` on the schematic with junction
areas and estimated wire loads, run with plain ngspice on one thread. CLK and
OSC come from pulse sources with 80 ps edges through a 1/2 µm inverter with
6 fF and 5.3 fF of other load. OSC leads CLK by one eighth of a period, as it
does in the ring. N0 to N2, GATE and RSTB come through ``buf_2`` cells. SEL
drives the ring's own multiplexer (``ring_core_mux``) and 3 fF of top-level
wire. The multiplexer's ring input is OSC and its reference input follows
CLK through a ``buf_2``, as at the replaced edge. TC drives a ``buf_2`` input
and 2 fF. The power is that of the counter supply alone. Each corner is one
run of ``ngspice -b counter.sp`` beside the header and cells of the corner's ``ring`` bench in
the clean-clone run at d8464f0, which carry the multiplexer's arm latch. The ss, -40 °C column
comes from the ``make crossings`` run at 5aff151 (``doc/corners.rst``), except the two input
capacitances, which that run does not print and which come from the run before the latch.

===========================================  ======  ======  ======  ==========
Figure                                       tt      slow    fast    ss, -40 °C
===========================================  ======  ======  ======  ==========
t_set, CLK fall to SEL rise, 735 MHz (ps)    119     133     107     178
t_clear, CLK rise to SEL fall, 735 MHz (ps)  73      103     54      83
t_set, 1 GHz, N = 4 (ps)                     119     134     107     178
t_clear, 1 GHz, N = 4 (ps)                   73      103     54      82
SEL rise, 20 to 80 % (ps)                    149     165     133     225
SEL fall, 80 to 20 % (ps)                    63      93      46      64
armb lead on the falling edge, 735 MHz (ps)  387     297     446     289
OSC rise to SEL fall, early reference (ps)   71      99      54      85
Highest clock counting right, N = 4 (MHz)    2500    1750    3000    1750
CLK input capacitance (fF)                   5.1     5.0     5.3     5.0
OSC input capacitance (fF)                   1.8     1.8     1.9     1.8
Power at 700 MHz, N = 7 (µW)                 155     145     168     133
CPU time of the testbench (s)                149     112     163     145
===========================================  ======  ======  ======  ==========

The ss, -40 °C column uses the slow corner's models, resistors and capacitors
and 1.71 V at -40 °C. It is the worst case for the set, because the PMOS
threshold rises in the cold. The arm latch's SEL devices load SEL less than
the INJ NAND did, so every set and SEL edge is 10 to 30 ps faster than with the
earlier multiplexer, where t_set was 131, 144, 119 and 193 ps.

The sweep of the highest clock stops at 3000 MHz, which the fast corner
passes. The ring bench gives a top frequency of 1101 MHz at the slow corner,
1234 MHz at tt, 1412 MHz at the fast corner and 775 MHz at ss, -40 °C, all
below the highest clock that counts right. The ring bench's select window,
with this counter and the real multiplexer, opens 328 to 413 ps before the
reference edge and closes 397 to 506 ps before OSC falls again at tt, slow and
fast (clean-clone run at d8464f0), and 250 and 363 ps at ss, -40 °C (crossings
run at 5aff151).

At every corner the testbench also finds:

- a TC period of exactly N cycles for N = 4 to 7 (two intervals each),
- three TC pulses and three SEL pulses in a window of 21 cycles at N = 7, and
  three TC pulses in windows of 3N cycles at N = 4, 5 and 6,
- SEL under 40 mV with GATE high while TC still counts three pulses,
- with OSC 150 ps after CLK (an early reference), SEL falls only after OSC
  rises,
- with CLK high for 680 ps in every 10 ns, the modulus stays 4 and SEL stays
  at the supply through the long low phase of the armed cycle.

Crossings
---------

With the multiplexer on SEL, ``make crossings`` ran the testbench in the four
crossed cases of ``doc/corners.rst``, and every check passed. The slowest
t_set at 735 MHz was 177.5 ps at ss, 1.71 V and -40 °C, and 103.4 ps at ff,
1.71 V and 125 °C (run at 5aff151).

Design failures
---------------

- **SEL slow in the cold.** With 1.5 µm select PMOS, t_set at the fast corner
  (148 ps) came out above the typical one (138 ps). With 2 µm, the crossing
  run at ss and -40 °C still gave 182 ps and a SEL rise of 258 ps. The cold
  PMOS threshold leaves the series pair weak against the keeper, and the
  falling CLK couples the clear stack's internal node 0.3 V below ground,
  which partly turns on the clear device. We widened the pull-up to 3 µm per
  device, which brought t_set to 124 ps there with 5 fF on SEL, and widened
  the pull-down to 1.5 µm to match.
- **SEL judged into a third of its load.** The testbench loaded SEL with 5 fF,
  while the multiplexer's SEL pin takes 12.6 fF and the top level adds 3 fF.
  The figures, the sizing reason and the window verdict were therefore too
  kind: at ss, -40 °C t_set is 193 ps rather than 124 ps and SEL rises in
  257 ps rather than 153 ps. The testbench now loads SEL with ``ring_core_mux``
  and its wire. The verdict holds with the real load (193 ps against the
  340 ps limit), so the select devices keep their size.
- **armb late at the slow corner.** ``armb`` fell 460 ps after the rising CLK
  edge, only 40 ps before the falling edge at 1 GHz. The ``last`` flop had a
  0.84 µm output stage for about 9 µm of gates. We gave that flop a 2 µm
  output stage and the NAND 1 µm NMOS, which brought the delay to 383 ps
  (a lead of 297 ps at 735 MHz).
- **TC counted in a window tied to CLK.** A count window that started on a
  CLK falling edge miscounted at ss and -40 °C at 1 GHz, because TC then
  comes almost half a period after the rising edge and falls on the window's
  edge. A fixed window also can't tell N from N + 1 over a few pulses. The
  testbench now starts each window half a cycle before a TC edge and measures
  the modulus from two TC intervals.
