// Behavioural ring, counter and detector that close the loop around jarim_ctrl in the logic testbench.
`timescale 1ns/1fs

module loop_model (
  input  logic       clk,
  input  logic [4:0] band,
  input  logic [9:0] dac,
  input  logic [6:0] dtc_ref,
  input  logic [6:0] dtc_osc,
  input  logic       gate,
  input  logic [2:0] n,
  input  logic       cnt_rstb,
  output logic       reference,
  output logic       tc,
  output logic       pd_q,
  output logic       sel
);

  // FITTED PARAMETERS
  real band_low_mhz [0:31];
  real band_high_mhz [0:31];
  real fit_offset_ps;           // model convention, positive is a late own edge
  real t_mux_inj_ps;
  real t_mux_osc_ps;
  real dtc_lsb_ps;
  logic parameters_read = 1'b0;

  // Every key must be in the file. A missing one stops the run.
  task automatic read_parameters(input string path);
    integer     fd;
    integer     items;
    integer     found;
    integer     index;
    string      name;
    real        value;
    logic [0:31] low_seen;
    logic [0:31] high_seen;
    logic [3:0] scalars_seen;
    low_seen = '0;
    high_seen = '0;
    scalars_seen = '0;
    found = 0;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "loop_model: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      items = $fscanf(fd, "%s %f\n", name, value);
      if (items != 2)
        $fatal(1, "loop_model: unreadable line in %s", path);
      if (name == "offset_ps") begin
        fit_offset_ps = value;
        scalars_seen[0] = 1'b1;
      end else if (name == "t_mux_inj_ps") begin
        t_mux_inj_ps = value;
        scalars_seen[1] = 1'b1;
      end else if (name == "dtc_lsb_ps") begin
        dtc_lsb_ps = value;
        scalars_seen[2] = 1'b1;
      end else if (name == "t_mux_osc_ps") begin
        t_mux_osc_ps = value;
        scalars_seen[3] = 1'b1;
      end else if ($sscanf(name, "band_low_mhz_%d", index) == 1 && index >= 0 && index < 32) begin
        band_low_mhz[index] = value;
        low_seen[index] = 1'b1;
      end else if ($sscanf(name, "band_high_mhz_%d", index) == 1 && index >= 0 && index < 32) begin
        band_high_mhz[index] = value;
        high_seen[index] = 1'b1;
      end else begin
        $fatal(1, "loop_model: unknown key %s in %s", name, path);
      end
    end
    $fclose(fd);
    if (!(&low_seen) || !(&high_seen) || !(&scalars_seen))
      $fatal(1, "loop_model: %s lacks a key (bands %b %b, scalars %b)", path, low_seen, high_seen, scalars_seen);
    if (dtc_lsb_ps <= 0.0 || t_mux_inj_ps <= 0.0 || t_mux_osc_ps <= 0.0)
      $fatal(1, "loop_model: DTC LSB or a multiplexer delay not positive in %s", path);
    parameters_read = 1'b1;
  endtask

  // LOST EDGES
  parameter real LOST_EDGE_PERIODS = 1.5;

  // CASE SETTINGS
  // Written by the testbench before each case.
  real    offset_ps;            // detector-DTC-multiplexer offset, logic convention
  real    speed;                // ring speed against the fitted corner
  real    fine_scale;           // fine gain against the fit, about mid-scale
  real    drift;                // slow frequency drift, a factor
  real    pinned_mhz;           // ring stuck at this frequency when above zero
  real    ring_jitter_ps;       // rms, each ring period
  real    pd_noise_ps;          // rms, each detector decision
  logic   force_alternate;      // detector output toggles every decision
  logic   start_in_lock = 1'b0; // preset lock: first window's own edge on its injected edge
  integer seed;


  // RING FREQUENCY
  function automatic real line_mhz(input integer code_band, input real code);
    real low;
    real high;
    real middle;
    low = band_low_mhz[code_band];
    high = band_high_mhz[code_band];
    middle = 0.5 * (low + high);
    return middle + fine_scale * (high - low) * (code / 1023.0 - 0.5);
  endfunction

  function automatic real ring_mhz(input integer code_band, input real code);
    if (pinned_mhz > 0.0)
      return pinned_mhz;
    return speed * drift * line_mhz(code_band, code);
  endfunction

  // Code that gives the frequency in the band, not clamped.
  function automatic real code_for(input integer code_band, input real mhz);
    real low;
    real high;
    low = band_low_mhz[code_band];
    high = band_high_mhz[code_band];
    return 1023.0 * ((mhz / (speed * drift) - 0.5 * (low + high)) / (fine_scale * (high - low)) + 0.5);
  endfunction

  function automatic real gauss();
    return $itor($dist_normal(seed, 0, 100000)) / 100000.0;
  endfunction

  // REFERENCE
  // REF rises at every multiple of 10 ns from 10 ns on, and the logic clock
  // is its inverse, so the logic acts on the falling REF edge.
  initial begin
    reference = 1'b0;
    #10;
    forever begin
      reference = 1'b1;
      #5;
      reference = 1'b0;
      #5;
    end
  end

  // First reference edge to reach OUT after the given time, through the
  // injection path. A window that opens while INJ is high waits for the next
  // edge too, since the arm latch sets only while INJ is low.
  function automatic real next_injected_rise(input real time_ns);
    real delayed;
    delayed = time_ns - t_mux_inj_ps / 1000.0;
    if (delayed < 10.0)
      return 10.0 + t_mux_inj_ps / 1000.0;
    return 10.0 * ($floor(delayed / 10.0) + 1.0) + t_mux_inj_ps / 1000.0;
  endfunction

  // RING, MULTIPLEXER AND COUNTER
  // Times are in ns of the OUT frame. OSC stands for the ring's own edge as it
  // would reach OUT, so it leads the physical OSC by the constant OSC path delay.
  logic   osc;
  real    period;               // ns
  real    t_rise;               // next own rising edge
  real    t_fall;               // next own falling edge
  real    t_replace;            // replaced edge while SEL is high
  real    t_late_osc;           // own edge still due after an early replaced edge
  real    t_retune;
  real    t_own;                // own edge of the window
  real    t_last_out;
  real    period_last_out;
  logic   rise_due;
  logic   fall_due;
  logic   replace_due;
  logic   late_osc_due;
  logic   own_seen;
  logic   out_seen;
  integer state;
  logic   last;
  logic   window_gated;         // no replacement at the last count end
  logic   starting;
  logic   restart_request = 1'b0;   // set by the testbench, taken at the next event
  real    start_phase;              // of a ring period, at the start

  task automatic clear_case();
    offset_ps = 0.0;
    speed = 1.0;
    fine_scale = 1.0;
    drift = 1.0;
    pinned_mhz = 0.0;
    ring_jitter_ps = 0.0;
    pd_noise_ps = 0.0;
    force_alternate = 1'b0;
    seed = 1;
    start_phase = 0.3;
  endtask

  // Monitors read by the testbench
  integer out_edges;
  integer replacements;
  integer lost_edges;           // OUT periods over LOST_EDGE_PERIODS ring periods
  real    longest_period;       // longest OUT period, in ring periods
  integer tc_edges;
  real    error_ps;             // replaced-cycle error, positive for a long replaced cycle
  logic   error_post_gate;
  integer error_count;          // post-gate cycles left out
  real    error_sum;
  real    frequency_mhz;

  function automatic real jitter_ns();
    return ring_jitter_ps * gauss() / 1000.0;
  endfunction

  task automatic count_edge();
    logic last_next;
    real  out_period;
    out_edges = out_edges + 1;
    // A band or code change between the edges may shorten the period, so
    // the longer of the two periods is the measure.
    if (out_seen) begin
      out_period = ($realtime - t_last_out) / (period > period_last_out ? period : period_last_out);
      if (out_period > longest_period)
        longest_period = out_period;
      if (out_period > LOST_EDGE_PERIODS)
        lost_edges = lost_edges + 1;
    end
    out_seen = 1'b1;
    t_last_out = $realtime;
    period_last_out = period;
    if (!cnt_rstb)
      return;
    last_next = (state == 2);
    if (state <= 1)
      state = (n < 3'd2) ? 2 : n;
    else
      state = state - 1;
    last = last_next;
    if (last && !tc)
      tc_edges = tc_edges + 1;
    tc = last;
  endtask

  // Period rescaled from the present time when the codes change.
  task automatic retune();
    real now;
    real new_period;
    now = $realtime;
    frequency_mhz = ring_mhz(band, dac);
    if (!(frequency_mhz > 1.0 && frequency_mhz < 1.0e4))
      $fatal(1, "loop_model: ring frequency %f MHz at band %0d, DAC %0d", frequency_mhz, band, dac);
    new_period = 1000.0 / frequency_mhz;
    if (starting) begin
      starting = 1'b0;
      period = new_period;
      t_rise = now + start_phase * period;
      rise_due = 1'b1;
    end
    if (rise_due && t_rise > now)
      t_rise = now + (t_rise - now) * new_period / period;
    if (fall_due && t_fall > now)
      t_fall = now + (t_fall - now) * new_period / period;
    if (late_osc_due && t_late_osc > now)
      t_late_osc = now + (t_late_osc - now) * new_period / period;
    period = new_period;
  endtask

  // The ring starts at the next code update, when the codes are known.
  task automatic start_ring();
    osc = 1'b0;
    tc = 1'b0;
    sel = 1'b0;
    state = 7;
    last = 1'b0;
    window_gated = 1'b0;
    rise_due = 1'b0;
    fall_due = 1'b0;
    replace_due = 1'b0;
    late_osc_due = 1'b0;
    own_seen = 1'b0;
    out_seen = 1'b0;
    starting = 1'b1;
    t_retune = 10.0 * $floor($realtime / 10.0) + 5.001;
    if (t_retune <= $realtime)
      t_retune = t_retune + 10.0;
  endtask


  // A preset start stands for a loop in lock, so when the counter leaves
  // reset the ring is held once, by less than a reference cycle, until the
  // first window's own edge (the seventh edge from reset) falls on its
  // injected edge. Otherwise the first window would hold OUT for the
  // reference. That hold is no OUT period of the loop and is left out of the
  // lost-edge count.
  always @(posedge cnt_rstb) begin
    real own;
    real shift;
    if (start_in_lock && rise_due && !starting) begin
      own = t_rise + 6.0 * period;
      shift = 10.0 * $ceil((own - t_mux_inj_ps / 1000.0) / 10.0) + t_mux_inj_ps / 1000.0 - own;
      t_rise = t_rise + shift;
      if (fall_due)
        t_fall = t_fall + shift;
      out_seen = 1'b0;
    end
  end

  always @(negedge cnt_rstb) begin
    state = 7;
    last = 1'b0;
    tc = 1'b0;
    if (sel) begin
      sel = 1'b0;
      replace_due = 1'b0;
      late_osc_due = 1'b0;
      if (own_seen) begin
        t_rise = $realtime + 0.001;
        rise_due = 1'b1;
        osc = 1'b0;
      end
    end
  end

  initial begin : ring
    real next;
    integer kind;
    out_edges = 0;
    replacements = 0;
    lost_edges = 0;
    longest_period = 0.0;
    tc_edges = 0;
    error_ps = 0.0;
    error_post_gate = 1'b0;
    error_count = 0;
    error_sum = 0.0;
    wait (parameters_read && restart_request);
    restart_request = 1'b0;
    start_ring();
    forever begin
      // Earliest pending event
      next = t_retune;
      kind = 0;
      if (rise_due && t_rise < next) begin
        next = t_rise;
        kind = 1;
      end
      if (fall_due && t_fall < next) begin
        next = t_fall;
        kind = 2;
      end
      if (replace_due && t_replace < next) begin
        next = t_replace;
        kind = 3;
      end
      if (late_osc_due && t_late_osc < next) begin
        next = t_late_osc;
        kind = 4;
      end

      if (next > $realtime)
        #(next - $realtime);

      if (restart_request) begin
        restart_request = 1'b0;
        start_ring();
      end else begin
        case (kind)
          0: begin
            retune();
            t_retune = t_retune + 10.0;
          end

          // Own rising edge: through the multiplexer unless SEL is high
          1: begin
            osc = 1'b1;
            rise_due = 1'b0;
            if (sel) begin
              t_own = $realtime;
              own_seen = 1'b1;
            end else begin
              count_edge();
              t_fall = $realtime + 0.5 * period;
              fall_due = 1'b1;
              t_rise = $realtime + period + jitter_ns();
              rise_due = 1'b1;
            end
          end

          // Own falling edge: SEL opens in the last count unless GATE holds it
          2: begin
            osc = 1'b0;
            fall_due = 1'b0;
            if (last && cnt_rstb) begin
              if (gate) begin
                window_gated = 1'b1;
              end else begin
                sel = 1'b1;
                own_seen = 1'b0;
                t_replace = next_injected_rise($realtime);
                replace_due = 1'b1;
              end
            end
          end

          // Replaced edge
          3: begin
            replace_due = 1'b0;
            replacements = replacements + 1;
            if (!own_seen)
              t_own = t_rise;
            error_ps = 1000.0 * (t_replace - t_own);
            error_post_gate = window_gated;
            window_gated = 1'b0;
            if (!error_post_gate) begin
              error_count = error_count + 1;
              error_sum = error_sum + error_ps;
            end
            count_edge();
            if (own_seen) begin
              sel = 1'b0;
            end else begin
              t_late_osc = t_rise;
              late_osc_due = 1'b1;
            end
            t_fall = $realtime + 0.5 * period;
            fall_due = 1'b1;
            t_rise = $realtime + period + jitter_ns();
            rise_due = 1'b1;
          end

          // Own edge after an early replaced edge: OSC rises and SEL clears
          4: begin
            late_osc_due = 1'b0;
            osc = 1'b1;
            sel = 1'b0;
          end
        endcase
      end
    end
  end

  // DETECTOR
  // The StrongARM latch samples OSC at the reference edge through the DTC
  // pair. In the OUT frame that is the REF edge plus the injection delay, the
  // DTC difference and the timing noise, less the offset. The own edge of a
  // post-gate window has run 2N ring periods since the last replaced edge, so
  // it carries the ring's jitter of 2N periods against N in an injected cycle.
  real  sample_delay_ps;
  logic pd_last;

  initial begin
    pd_q = 1'b0;
    pd_last = 1'b0;
  end

  always @(posedge clk) begin : detector
    real t_edge;
    real t_sample;
    if (parameters_read) begin
      #0.002;
      t_edge = 10.0 * $floor($realtime / 10.0) + 10.0;
      sample_delay_ps = t_mux_inj_ps + dtc_lsb_ps * ($itor(dtc_ref) - $itor(dtc_osc)) - offset_ps
                        + pd_noise_ps * gauss();
      t_sample = t_edge + sample_delay_ps / 1000.0;
      if (t_sample > $realtime)
        #(t_sample - $realtime);
      if (force_alternate)
        pd_q = ~pd_q;
      else
        pd_q = osc;
    end
  end

endmodule
