`include "constants.vams"
`include "disciplines.vams"

// Every time offset node carries picoseconds as volts. The scale factor turns
// the phase equations into currents of order one so that the solver's
// absolute tolerances stay meaningful.
`define PS 1e-12

// REFERENCE
// Square wave whose rising edges fall at k/fref + V(shift).
module jarim_ref_model(shift, ref, refb);
  input shift;
  output ref, refb;
  electrical shift, ref, refb;

  parameter real fref = 100e6 from (0:inf);
  parameter real vdd = 1.8 from (0:inf);
  parameter real t_edge = 20e-12 from (0:inf);

  real phase, level;

  analog begin
    phase = fref * ($abstime - V(shift) * `PS);
    level = 0.5 * (1 + tanh(sin(`M_TWO_PI * phase) / (`M_TWO_PI * fref * t_edge)));
    V(ref) <+ vdd * level;
    V(refb) <+ vdd * (1 - level);
  end
endmodule

// RING, COUNTER AND INJECTION
// V(tau) is the counter's time offset: the replaced edge falls where
// fref*(t + tau) is an integer, and OUT rises where m times that is one, m
// being V(modulus). V(free) is the same offset without injection. It follows
// V(tau) outside the hold window and runs on at the ring's own frequency
// inside it, so it carries the edge the ring would have made.
module jarim_ring_model(freq, modulus, gate, rstb, shift, tau, free, injected, moved, out, osc, sel, tc);
  input freq, modulus, gate, rstb, shift;
  inout tau, free, injected, moved;
  output out, osc, sel, tc;
  electrical freq, modulus, gate, rstb, shift, tau, free, injected, moved, out, osc, sel, tc;

  parameter real fref = 100e6 from (0:inf);
  parameter real vdd = 1.8 from (0:inf);
  parameter real t_mux_inj = 80e-12 from [0:inf);
  parameter real t_mux_osc = 80e-12 from [0:inf);
  parameter real strength = 1 from [0:1];
  parameter real memory1 = 0 from (-inf:inf);
  parameter real memory2 = 0 from (-inf:inf);
  parameter real memory3 = 0 from (-inf:inf);
  parameter real slope1 = 0 from (-inf:inf);
  parameter real slope2 = 0 from (-inf:inf);
  parameter real slope3 = 0 from (-inf:inf);
  parameter real moved_ref = 0 from (-inf:inf);
  parameter real t_pull = 10e-12 from (0:inf);
  parameter real t_track = 10e-12 from (0:inf);
  parameter real t_edge = 10e-12 from (0:inf);

  real period_ref, m, frequency, slip, count, width, centre, window, hold, pull;
  real select, target, turn, miss, goal, span, reach, memory, shifted;

  analog begin
    period_ref = 1 / fref;
    m = max(V(modulus), 1);
    frequency = V(freq) * 1e9;
    slip = (frequency / (m * fref) - 1) / `PS;

    // Counter phase in reference cycles, replaced edge at integers.
    count = fref * ($abstime + V(tau) * `PS);

    // The pull acts from a tenth of a ring cycle after the OUT falling edge,
    // so that a retarding pull can't drag OUT back over that edge, up to the
    // replaced edge. Beyond it the ring must run free, because a pull that
    // lasted until SEL falls would hold the phase against the ring's own
    // frequency. The hold window adds a fifth of a ring cycle each side.
    width = 0.2 / m;
    centre = -0.2 / m;
    turn = `M_TWO_PI * sin(`M_TWO_PI * width) * fref * t_edge;
    window = 0.5 * (1 + tanh((cos(`M_TWO_PI * (count - centre)) - cos(`M_TWO_PI * width)) / turn));
    hold = 0.5 * (1 + tanh((cos(`M_TWO_PI * (count - centre))
                            - cos(`M_TWO_PI * (width + 0.2 / m))) / turn));
    select = window * V(rstb) * (1 - V(gate));

    // Injection moves the edge the share strength of the way from the ring's
    // own edge to REF plus the INJ path delay. The pull is periodic in one
    // reference cycle, so it takes the nearest reference edge.
    target = -(V(shift) + t_mux_inj / `PS);
    miss = `M_TWO_PI * (target - V(free)) * `PS / period_ref;
    goal = V(free) + strength * period_ref / `PS / `M_TWO_PI * atan2(sin(miss), cos(miss));
    pull = select * (period_ref / `PS) / (`M_TWO_PI * t_pull)
           * sin(`M_TWO_PI * (goal - V(tau)) * `PS / period_ref);

    // Period memory. The first three ring periods after an injected edge
    // differ from the free-running period by memory1 to memory3 when the edge
    // moved by moved_ref, and by slope1 to slope3 times any further move.
    // V(moved) holds the last move (ps, later positive) and V(injected) whether
    // the last window injected, because GATE may change within those periods.
    // The law is linear over the moves of the injected run, tens of ps. A move beyond a quarter
    // ring period, as where injection starts half a reference cycle off, is held there: the
    // unbounded line let the memory grow with the move until it held the counter's phase.
    span = 0.5 / m;
    reach = 0.25 / (m * fref) / `PS;
    shifted = (min(max(V(moved), -reach), reach) - moved_ref / `PS) * `PS;
    memory = 0;
    memory = memory + (memory1 + slope1 * shifted)
             * 0.5 * (1 + tanh((cos(`M_TWO_PI * (count - 0.5 / m)) - cos(`M_TWO_PI * span)) / turn));
    memory = memory + (memory2 + slope2 * shifted)
             * 0.5 * (1 + tanh((cos(`M_TWO_PI * (count - 1.5 / m)) - cos(`M_TWO_PI * span)) / turn));
    memory = memory + (memory3 + slope3 * shifted)
             * 0.5 * (1 + tanh((cos(`M_TWO_PI * (count - 2.5 / m)) - cos(`M_TWO_PI * span)) / turn));
    memory = V(injected) * memory * m * fref / `PS;

    I(tau) <+ `PS * ddt(V(tau));
    I(tau) <+ -`PS * (slip + pull - memory);

    I(free) <+ `PS * ddt(V(free));
    I(free) <+ -`PS * (slip + (1 - hold) * (V(tau) - V(free)) / t_track);

    I(injected) <+ `PS * ddt(V(injected));
    I(injected) <+ -`PS * window * (V(rstb) * (1 - V(gate)) - V(injected)) / t_track;

    I(moved) <+ `PS * ddt(V(moved));
    I(moved) <+ -`PS * window * (V(free) - V(tau) - V(moved)) / t_track;

    // Waveforms. OSC leads the ring's own OUT edge by the OSC path delay.
    V(out) <+ vdd * 0.5 * (1 + tanh(sin(`M_TWO_PI * m * count) / (`M_TWO_PI * m * fref * t_edge)));
    V(osc) <+ vdd * 0.5 * (1 + tanh(sin(`M_TWO_PI * m * fref
                                        * ($abstime + (V(free) + t_mux_osc / `PS) * `PS))
                                    / (`M_TWO_PI * m * fref * t_edge)));
    V(sel) <+ vdd * select;
    V(tc) <+ vdd * V(rstb) * 0.5 * (1 + tanh((cos(`M_TWO_PI * (count - 0.5)) - cos(`M_TWO_PI * width))
                                             / turn));
  end
endmodule

// DETECTOR
// Compares the ring's own edge, carried by V(free), with the injected edge
// shifted by the detector-DTC-multiplexer offset at the present OTW, V(skew)
// in ps. V(jitter) adds a random timing error in ps. The comparison is
// sampled in an aperture around each rising REF edge and held. V(error) holds
// the sampled time error in ps, V(q) the sign (1 = early).
module jarim_pd_model(freq, modulus, free, injected, shift, skew, jitter, q, error);
  input freq, modulus, free, injected, shift, skew, jitter;
  inout q, error;
  electrical freq, modulus, free, injected, shift, skew, jitter, q, error;

  parameter real fref = 100e6 from (0:inf);
  parameter real t_mux_inj = 80e-12 from [0:inf);
  parameter real t_window = 0 from (-inf:inf);
  parameter real resolution = 0.05e-12 from (0:inf);
  parameter real aperture = 100e-12 from (0:inf);
  parameter real t_edge = 10e-12 from (0:inf);
  parameter real t_sample = 5e-12 from (0:inf);

  real period_ps, slip, reference, lead, wrapped, sign, sample;

  analog begin
    period_ps = 1 / (fref * `PS);
    slip = (V(freq) * 1e9 / (max(V(modulus), 1) * fref) - 1) / `PS;
    reference = fref * ($abstime - V(shift) * `PS);

    // Early means the own edge comes before the injected edge plus offset.
    // V(free) moves at the slip rate through the aperture, so it is taken
    // back to the REF edge itself. While the select window is open the ring's
    // own edge reaches the detector t_window late. V(injected) says whether
    // this cycle's window opened, so a gated cycle compares the free ring.
    lead = V(free) - slip * sin(`M_TWO_PI * reference) / (`M_TWO_PI * fref) + V(shift)
           + t_mux_inj / `PS + V(skew) + V(jitter) - t_window / `PS * V(injected);
    wrapped = period_ps / `M_TWO_PI * sin(`M_TWO_PI * lead / period_ps);
    sign = 0.5 * (1 + tanh(wrapped * `PS / resolution));

    sample = 0.5 * (1 + tanh((cos(`M_TWO_PI * reference) - cos(`M_TWO_PI * fref * aperture))
                             / (`M_TWO_PI * sin(`M_TWO_PI * fref * aperture) * fref * t_edge)));

    I(q) <+ `PS * ddt(V(q));
    I(q) <+ -`PS * sample * (sign - V(q)) / t_sample;
    I(error) <+ `PS * ddt(V(error));
    I(error) <+ -`PS * sample * (wrapped - V(error)) / t_sample;
  end
endmodule
