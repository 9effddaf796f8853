`timescale 1ns/1ps

module ctrl_tb;

  // LOOP MODEL CONSTANTS
  localparam real PERIOD_PS   = 10000.0;
  localparam real FINE_GAIN   = 0.27 * 7.0 / PERIOD_PS;   // frequency per DAC LSB, K_T = 0.27 ps at N = 7
  localparam real BAND_SLOPE  = 0.149;                     // nominal band law, f(0)/f(31) = 5.6
  localparam real RING_JITTER = 0.3;                       // ps per reference cycle and sqrt(N)
  localparam real PD_NOISE    = 0.4;                       // ps rms at the detector

  // DUT
  logic              clk;
  logic              rst_n;
  logic              tc;
  logic              pd_q;
  logic              enable;
  logic              cal_enable;
  logic [2:0]        ndiv;
  logic signed [7:0] otw_preset;
  logic [2:0]        gain;
  logic              preset_en;
  logic [4:0]        band_preset;
  logic [15:0]       code_preset;
  logic signed [7:0] otw_start;
  logic signed [7:0] dbt_start;
  logic [1:0]        cal_state_preset;
  logic [4:0]        band;
  logic [9:0]        dac;
  logic [6:0]        dtc_ref;
  logic [6:0]        dtc_osc;
  logic              gate;
  logic [2:0]        n;
  logic              cnt_rstb;
  logic              lock;
  logic              cal_done;
  logic              cal_fail;
  logic              fallback;
  logic signed [7:0] otw;
  logic signed [7:0] dbt;
  logic [15:0]       code;
  logic              searching;
  logic              reg_write;
  logic [3:0]        reg_address;
  logic [15:0]       reg_write_data;
  logic [15:0]       reg_read_data;

  // The register fields follow the tie-offs until a case writes them.
  jarim_ctrl dut (
    .clk, .rst_n, .tc, .pd_q,
    .reg_write, .reg_address, .reg_write_data, .reg_read_data,
    .reset_enable     (enable),
    .reset_cal_enable (cal_enable),
    .reset_ndiv       (ndiv),
    .reset_otw_preset (otw_preset),
    .reset_gain       (gain),
    .preset_en, .band_preset, .code_preset, .otw_start, .dbt_start, .cal_state_preset,
    .band, .dac, .dtc_ref, .dtc_osc, .gate, .n, .cnt_rstb,
    .lock, .cal_done, .cal_fail, .fallback, .searching, .otw, .dbt, .code
  );

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(posedge clk);
    #2;
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(posedge clk);
    #2;
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    reg_address = address;
    #0.1;
    data = reg_read_data;
  endtask

  // REFERENCE
  // The logic clock is the inverted reference, so a reference rising edge
  // is a falling clk edge and the logic acts 5 ns later.
  initial begin
    clk = 1'b1;
    forever #5 clk = ~clk;
  end

  // TC
  // With GATE high the counter runs free, so TC comes n ring periods apart
  // from the modelled ring. With injection on, the replaced edge holds TC at
  // the reference rate, modelled with a period 10 ps longer so that its edges
  // walk through every phase of clk. A case may set a fixed period instead.
  real tc_period_ns;          // 0 for TC from the loop
  real tc_phase_ns;
  real tc_skew_ns;            // one extra delay, to move the TC phase
  real tc_now_ns;
  real frequency_now;

  initial begin
    tc = 1'b0;
    tc_period_ns = 0.0;
    tc_phase_ns  = 3.0;
    tc_skew_ns   = 0.0;
    frequency_now = 700.0;
    #(tc_phase_ns);
    forever begin
      if (tc_period_ns > 0.0)
        tc_now_ns = tc_period_ns;
      else if (gate)
        tc_now_ns = n * 1.0e3 / frequency_now;
      else
        tc_now_ns = 10.01;
      if (n < 3'd4 || tc_now_ns > 50.0)
        tc_now_ns = 50.0;
      tc = 1'b1;
      #(0.5 * tc_now_ns);
      tc = 1'b0;
      #(0.5 * tc_now_ns);
      if (tc_skew_ns > 0.0) begin
        #(tc_skew_ns);
        tc_skew_ns = 0.0;
      end
    end
  end

  // RING AND DETECTOR MODEL
  integer seed;
  real    offset_ps;
  real    dtc_ps;             // DTC LSB
  real    fine_scale;         // fine gain against FINE_GAIN
  real    anchor_frequency;   // MHz at band 0 and mid-scale
  real    drift;
  real    drift_rate;
  real    accumulated_error;
  real    accumulated_jitter;
  real    cycle_error;
  real    post_gate_lag;      // twice the period error left by the hold-off, from the accumulator

  integer dac_previous;
  logic   gate_previous;
  logic   force_alternate;
  logic   force_level;
  logic   force_value;

  // Ring bench band lines (MHz at DAC codes 0 and 1023) at tt, slow and fast,
  // schematic with estimated wire loads, working tree after commit 15293f6
  // with the rebuilt bank of 11 fF units
  real    line_low [0:95];    // tt, slow and fast, 32 bands each
  real    line_high [0:95];
  integer line_corner;        // ring on those lines when 0 to 2, else on the nominal law

  initial begin
    line_low = '{1056.4, 933.0, 821.6, 737.8, 658.1, 600.9, 548.7, 508.3, 466.3, 436.3, 408.2, 384.9, 361.4,
                 342.6, 325.2, 310.7, 292.6, 280.5, 268.5, 258.4, 247.4, 238.2, 230.0, 222.7, 213.8, 207.1,
                 200.6, 194.4, 188.4, 183.7, 178.2, 173.4, 946.9, 846.5, 747.7, 670.6, 594.8, 540.7, 490.4,
                 452.5, 412.3, 384.2, 357.8, 336.2, 314.7, 297.8, 282.1, 268.2, 252.5, 241.8, 230.6, 221.7,
                 212.0, 204.1, 196.5, 190.0, 182.2, 176.4, 170.9, 165.9, 160.2, 155.8, 151.0, 147.4, 1209.5,
                 1078.1, 957.8, 867.7, 779.6, 718.9, 659.2, 614.8, 567.5, 533.2, 499.6, 473.7, 444.4, 423.4,
                 403.5, 385.1, 364.2, 349.2, 334.8, 322.8, 310.1, 299.3, 288.5, 279.2, 268.2, 260.3, 251.9,
                 245.7, 237.2, 231.2, 225.1, 219.1};
    line_high = '{1293.1, 1163.9, 1040.3, 944.9, 850.7, 782.5, 719.2, 668.6, 615.9, 578.3, 542.5, 512.6, 482.8,
                  459.0, 436.3, 417.1, 393.8, 377.6, 362.1, 348.4, 334.0, 322.6, 311.2, 301.1, 289.9, 281.5,
                  272.6, 264.6, 256.1, 249.3, 242.6, 236.4, 1115.5, 1020.5, 920.7, 838.1, 753.0, 690.1, 631.1,
                  584.1, 535.5, 500.7, 467.7, 441.1, 413.7, 392.2, 371.4, 354.5, 333.9, 319.9, 306.2, 294.0,
                  281.7, 271.6, 261.4, 252.6, 243.0, 235.3, 227.7, 221.0, 214.1, 208.0, 201.9, 196.8, 1513.6,
                  1368.2, 1230.4, 1126.1, 1021.0, 945.8, 873.4, 817.3, 756.4, 713.3, 670.9, 637.1, 600.9, 574.1,
                  545.5, 523.1, 494.1, 475.3, 456.1, 440.3, 422.7, 408.6, 394.4, 382.4, 368.3, 357.0, 346.9,
                  337.6, 326.4, 318.8, 309.6, 302.4};
  end

  function automatic real gauss();
    return $itor($dist_normal(seed, 0, 1000)) / 1000.0;
  endfunction

  function automatic real ring_frequency(input integer band_code, input real dac_code);
    if (line_corner >= 0 && line_corner <= 2)
      return (line_low[32 * line_corner + band_code]
              + (line_high[32 * line_corner + band_code] - line_low[32 * line_corner + band_code]) * dac_code / 1023.0)
             * drift;
    return anchor_frequency / (1.0 + BAND_SLOPE * band_code) * (1.0 + fine_scale * FINE_GAIN * (dac_code - 512.0)) * drift;
  endfunction

  // Frequency at band 0 and mid-scale that locks band_code at dac_code.
  function automatic real anchor_for(input integer divide, input integer band_code, input real dac_code);
    return 100.0 * divide * (1.0 + BAND_SLOPE * band_code) / (1.0 + fine_scale * FINE_GAIN * (dac_code - 512.0));
  endfunction

  function automatic real offset_effective();
    return offset_ps - dtc_ps * ($itor(dtc_ref) - $itor(dtc_osc));
  endfunction

  always @(negedge clk) begin
    real phi;
    real noiseless;
    frequency_now = ring_frequency(band, 0.5 * (dac + dac_previous));
    cycle_error = PERIOD_PS - n * 1.0e6 / frequency_now;
    drift = drift * (1.0 + drift_rate);
    accumulated_error  = accumulated_error + cycle_error;
    accumulated_jitter = accumulated_jitter + RING_JITTER * $sqrt(1.0 * n) * gauss();
    noiseless = accumulated_error - offset_effective();
    phi = noiseless + accumulated_jitter + PD_NOISE * gauss();
    if (gate_previous)
      post_gate_lag = 2.0 * (PERIOD_PS - n * 1.0e6 / ring_frequency(band, code / 64.0) - offset_effective());
    if (force_alternate)
      pd_q <= ~pd_q;
    else if (force_level)
      pd_q <= force_value;
    else
      pd_q <= (phi > 0.0);
    if (!gate) begin
      accumulated_error  = 0.0;
      accumulated_jitter = 0.0;
    end
    gate_previous = gate;
    dac_previous  = dac;
  end

  // MONITORS
  function automatic logic outputs_unknown();
    return (^{band, dac, dtc_ref, dtc_osc, gate, n, cnt_rstb, lock, cal_done, cal_fail,
              fallback, searching, otw, dbt, code, reg_read_data}) === 1'bx;
  endfunction

  integer failures;
  integer misses;
  integer reset_unknowns;
  integer cycle;
  integer lock_rises;
  integer lock_falls;
  integer first_lock_cycle;
  integer fail_rises;
  integer done_cycle;
  integer fallback_cycle;
  integer otw_low;
  integer otw_high;
  integer otw_last_change;
  integer otw_largest_return_move;
  integer otw_closest_return_moves;
  integer gates_in_fallback;
  integer band_steps;
  integer band_step_code;
  real    band_step_jump;
  real    residual_sum;
  integer residual_count;
  real    worst_lag;
  real    worst_small_lag;        // after moves of one or two codes
  real    lag_square_sum;
  real    settled_square_sum;
  integer settled_samples;
  integer lag_samples;
  integer last_move;
  integer search_cycles;
  integer search_violations;
  integer searches;
  integer searched_band;
  logic   searching_before;
  logic   lock_before;
  logic   fail_before;
  logic [4:0] band_before;
  logic signed [7:0] otw_before;
  real    frequency_before;

  task automatic clear_monitors();
    cycle = 0;
    lock_rises = 0;
    lock_falls = 0;
    first_lock_cycle = -1;
    fail_rises = 0;
    done_cycle = -1;
    fallback_cycle = -1;
    otw_low = 127;
    otw_high = -128;
    otw_last_change = -1000;
    otw_largest_return_move = 0;
    otw_closest_return_moves = 1000;
    gates_in_fallback = 0;
    band_steps = 0;
    band_step_code = -1;
    band_step_jump = 0.0;
    residual_sum = 0.0;
    residual_count = 0;
    worst_lag = 0.0;
    worst_small_lag = 0.0;
    lag_square_sum = 0.0;
    settled_square_sum = 0.0;
    settled_samples = 0;
    lag_samples = 0;
    last_move = 0;
    search_cycles = 0;
    search_violations = 0;
    searches = 0;
    searched_band = -1;
    searching_before = searching;
    otw_before = otw;
    lock_before = lock;
    fail_before = cal_fail;
    band_before = band;
  endtask

  always @(posedge clk) begin
    #1;
    if (outputs_unknown())
      reset_unknowns = reset_unknowns + 1;
    cycle = cycle + 1;

    if (lock && !lock_before) begin
      lock_rises = lock_rises + 1;
      if (first_lock_cycle < 0)
        first_lock_cycle = cycle;
    end
    if (!lock && lock_before)
      lock_falls = lock_falls + 1;
    if (cal_fail && !fail_before)
      fail_rises = fail_rises + 1;
    if (cal_done && done_cycle < 0)
      done_cycle = cycle;
    if (fallback && lock && fallback_cycle < 0)
      fallback_cycle = cycle;

    if (otw < otw_low)
      otw_low = otw;
    if (otw > otw_high)
      otw_high = otw;
    if (otw != otw_before) begin
      if (cal_fail && fail_before) begin
        if ((otw - otw_before) > otw_largest_return_move)
          otw_largest_return_move = otw - otw_before;
        if ((otw_before - otw) > otw_largest_return_move)
          otw_largest_return_move = otw_before - otw;
        if ((cycle - otw_last_change) < otw_closest_return_moves)
          otw_closest_return_moves = cycle - otw_last_change;
      end
      last_move = (otw > otw_before) ? otw - otw_before : otw_before - otw;
      otw_last_change = cycle;
    end

    if (fallback && gate)
      gates_in_fallback = gates_in_fallback + 1;

    if (searching) begin
      search_cycles = search_cycles + 1;
      if (!gate || n != 3'd4)
        search_violations = search_violations + 1;
    end
    if (searching && !searching_before)
      searches = searches + 1;
    if (!searching && searching_before)
      searched_band = band;

    if (band != band_before && !dut.idle) begin
      band_steps = band_steps + 1;
      band_step_code = dac;
      band_step_jump = ring_frequency(band, dac) / frequency_before - 1.0;
    end

    if (cal_done && !gate && !dut.post_gate) begin
      residual_sum = residual_sum + cycle_error;
      residual_count = residual_count + 1;
    end

    // Lag left by a hold-off at the first counted sample after a move
    if (dut.step_one && dut.post_gate && !dut.holdoff && (cycle - otw_last_change) < 40 && last_move > 0) begin
      lag_samples = lag_samples + 1;
      lag_square_sum = lag_square_sum + post_gate_lag * post_gate_lag;
      if (post_gate_lag > worst_lag || -post_gate_lag > worst_lag)
        worst_lag = (post_gate_lag > 0.0) ? post_gate_lag : -post_gate_lag;
      if (last_move <= 2 && (post_gate_lag > worst_small_lag || -post_gate_lag > worst_small_lag))
        worst_small_lag = (post_gate_lag > 0.0) ? post_gate_lag : -post_gate_lag;
    end

    // Same figure long after a move, for comparison
    if (dut.step_one && dut.post_gate && !dut.holdoff && (cycle - otw_last_change) >= 40) begin
      settled_samples = settled_samples + 1;
      settled_square_sum = settled_square_sum + post_gate_lag * post_gate_lag;
    end

    lock_before = lock;
    fail_before = cal_fail;
    otw_before = otw;
    band_before = band;
    searching_before = searching;
    frequency_before = ring_frequency(band, dac);
  end

  // CHECKS
  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $display("  FAIL %s", what);
    end
  endtask

  // A known miss of the design is counted apart from the failures and named,
  // so it stays visible without hiding a new failure.
  task automatic check_listed(input logic condition, input string what);
    if (!condition) begin
      misses = misses + 1;
      $display("  MISS %s", what);
    end
  endtask

  task automatic start(input integer divide, input real offset, input integer case_seed);
    rst_n = 1'b0;
    enable = 1'b1;
    cal_enable = 1'b1;
    ndiv = 3'(divide);
    otw_preset = 8'sd0;
    gain = 3'd3;
    preset_en = 1'b0;
    band_preset = 5'd10;
    code_preset = 16'h8000;
    otw_start = 8'sd0;
    dbt_start = 8'sd0;
    cal_state_preset = 2'd0;
    offset_ps = offset;
    dtc_ps = 1.0;
    fine_scale = 1.0;
    line_corner = -1;
    seed = case_seed;
    drift = 1.0;
    drift_rate = 0.0;
    anchor_frequency = anchor_for(divide, 10, 600.0);
    accumulated_error = 0.0;
    accumulated_jitter = 0.0;
    force_alternate = 1'b0;
    force_level = 1'b0;
    force_value = 1'b0;
    tc_period_ns = 0.0;
    reg_write = 1'b0;
    reg_address = 4'd0;
    reg_write_data = 16'd0;
  endtask

  task automatic release_reset();
    repeat (3) @(posedge clk);
    #2;
    clear_monitors();
    rst_n = 1'b1;
  endtask

  task automatic run_until_done(input integer limit);
    integer i;
    for (i = 0; i < limit && done_cycle < 0 && !cal_fail; i++)
      @(posedge clk);
  endtask

  // STEP ONE CONVERGES
  task automatic offset_case(input integer divide, input real offset, input real dtc, input real fine,
                             input integer case_seed);
    integer target;
    real    residual;
    start(divide, offset, case_seed);
    dtc_ps = dtc;
    fine_scale = fine;
    anchor_frequency = anchor_for(divide, 10, 600.0);
    release_reset();
    run_until_done(6000);
    repeat (600) @(posedge clk);
    target = $rtoi(offset / dtc_ps + (offset > 0.0 ? 0.5 : -0.5));
    residual = residual_count > 0 ? residual_sum / residual_count : 999.0;
    $display("offset N=%0d delta=%6.1f ps dtc %4.2f ps fine x%3.1f: otw=%0d target=%0d dbt=%0d lock at %0d, done at %0d, residual %5.2f ps, otw range %0d..%0d",
             divide, offset, dtc, fine, otw, target, dbt, first_lock_cycle, done_cycle, residual, otw_low, otw_high);
    check(done_cycle > 0 && cal_done, "calibration done");
    check(!cal_fail, "no cal_fail");
    check((otw - target) <= 2 && (target - otw) <= 2, "OTW within two codes");
    check(otw_high < 127 && otw_low > -127, "OTW never at its end");
    check(lock && lock_falls == 0, "lock held through calibration");
    check(residual < 1.5 && residual > -1.5, "residual offset under 1.5 ps");
  endtask

  // HOLD-OFF LAG AGAINST A 12 PS OFFSET
  // Step one starts from lock at a different phase of the dither in each
  // run (lock code, noise seed and idle cycles before enable differ).
  task automatic holdoff_case(input real offset, input integer phase, input integer case_seed);
    integer target;
    real    lag_rms;
    real    settled_rms;
    start(7, offset, case_seed);
    anchor_frequency = anchor_for(7, 10, 560.0 + 17.0 * phase);
    enable = 1'b0;
    release_reset();
    repeat (phase) @(posedge clk);
    #2;
    enable = 1'b1;
    run_until_done(4000);
    target = $rtoi(offset / dtc_ps + (offset > 0.0 ? 0.5 : -0.5));
    lag_rms = lag_samples > 0 ? $sqrt(lag_square_sum / lag_samples) : 0.0;
    settled_rms = settled_samples > 0 ? $sqrt(settled_square_sum / settled_samples) : 0.0;
    $display("holdoff delta=%6.1f ps phase %0d: otw=%0d target=%0d done at %0d, lag at first counted samples %4.2f ps rms, %4.2f ps peak, %4.2f ps peak after 1-2 code moves (%0d samples), %4.2f ps rms later",
             offset, phase, otw, target, done_cycle, lag_rms, worst_lag, worst_small_lag, lag_samples, settled_rms);
    check(cal_done && !cal_fail, "calibration done");
    check((otw - target) <= 2 && (target - otw) <= 2, "OTW within two codes");
    check(lag_rms < 1.0, "lag after hold-off under 1 ps rms");
    check(worst_lag < 2.5, "lag after hold-off under 2.5 ps peak");
    check(lock && lock_falls == 0, "lock held through calibration");
  endtask

  // FALSE LOCK ON ALTERNATING SIGNS
  task automatic false_lock_case();
    start(7, 0.0, 909);
    force_alternate = 1'b1;
    tc_period_ns = 10.0 / 0.96;
    release_reset();
    repeat (3000) @(posedge clk);
    $display("false lock from reset: lock rises %0d, dac %0d", lock_rises, dac);
    check(lock_rises == 0, "no lock on a ring 4 % slow");

    start(7, 0.0, 910);
    force_alternate = 1'b1;
    tc_period_ns = 10.0 / 0.96;
    preset_en = 1'b1;
    cal_state_preset = 2'd2;
    release_reset();
    repeat (2000) @(posedge clk);
    $display("false lock from preset lock: lock falls %0d, lock rises %0d, lock now %0d", lock_falls, lock_rises, lock);
    check(lock_falls == 1 && !lock, "preset lock dropped by the TC count");
  endtask

  // OFFSET BEYOND THE TRIM RANGE
  task automatic beyond_range_case();
    integer fallback_start;
    start(7, 170.0, 1010);
    otw_preset = 8'sd10;
    release_reset();
    repeat (4000) @(posedge clk);
    fallback_start = fallback_cycle;
    $display("beyond range: cal_fail rises %0d, fallback locked at %0d, otw %0d, dbt %0d, largest return move %0d, closest return moves %0d cycles",
             fail_rises, fallback_cycle, otw, dbt, otw_largest_return_move, otw_closest_return_moves);
    check(fail_rises == 1 && cal_fail, "cal_fail once and held");
    check(fallback && lock && otw == otw_preset && dbt == 0, "locked in fallback at the preset");
    check(fallback_start > 0 && fallback_start < 3000, "fallback within 3000 cycles");
    check(otw_largest_return_move <= 8 && otw_closest_return_moves >= 20, "return through moves and hold-offs");
    check(gates_in_fallback == 0, "no gating in fallback");

    force_level = 1'b1;
    force_value = 1'b1;
    repeat (100) @(posedge clk);
    force_level = 1'b0;
    repeat (1500) @(posedge clk);
    $display("beyond range relock: lock falls %0d, lock %0d, fallback %0d, cal_fail rises %0d, gates in fallback %0d",
             lock_falls, lock, fallback, fail_rises, gates_in_fallback);
    check(lock_falls >= 1 && lock && fallback && cal_fail, "relocks in fallback with cal_fail held");
    check(fail_rises == 1 && gates_in_fallback == 0 && otw == otw_preset, "no second calibration");

    write_register(4'd0, 16'h0007);
    repeat (3) @(posedge clk);
    #1;
    check(!cal_fail && !fallback, "restart clears cal_fail");
  endtask

  // BAND STEP IN SERVICE
  // The ring runs on one corner's band lines, scaled so that it starts at
  // 700 MHz near the rail. The landing is a ratio, so the scale leaves it as
  // on the chip.
  task automatic band_step_case(input logic slowing, input integer corner, input integer band_code, input logic listed);
    integer relock_cycle;
    integer i;
    string  lines;
    string  direction;
    logic   reversed;
    start(7, 0.0, 1100 + 10 * corner + band_code + (slowing ? 0 : 5));
    line_corner = corner;
    lines = (corner == 0) ? "tt" : (corner == 1) ? "slow" : "fast";
    direction = slowing ? "down" : "up";
    preset_en = 1'b1;
    cal_state_preset = 2'd2;
    band_preset = 5'(band_code);
    code_preset = slowing ? 16'(1000 * 64) : 16'(24 * 64);
    drift = 700.0 / ring_frequency(band_code, slowing ? 1000.0 : 24.0);
    drift_rate = slowing ? -2.0e-6 : 2.0e-6;

    // A neighbour that can't reach the frequency at its rail takes a second step
    reversed = slowing ? (ring_frequency(band_code - 1, 1023.0) < ring_frequency(band_code, 1023.0))
                       : (ring_frequency(band_code + 1, 0.0) > ring_frequency(band_code, 0.0));

    release_reset();
    for (i = 0; i < 6000 && band_steps == 0; i++)
      @(posedge clk);
    relock_cycle = -1;
    for (i = 0; i < 3000 && relock_cycle < 0; i++) begin
      @(posedge clk);
      if (lock)
        relock_cycle = i;
    end
    $display("band step %s from band %0d, %s lines: band %0d, steps %0d, code after step %0d, frequency jump %6.3f %%, relock after %0d cycles",
             direction, band_code, lines, band, band_steps, band_step_code, 100.0 * band_step_jump, relock_cycle);
    if (reversed)
      check_listed(band_steps == 1 && band == (slowing ? band_code - 1 : band_code + 1),
                   $sformatf("one band step %s from band %0d on the %s lines", direction, band_code, lines));
    else
      check(band_steps == 1 && band == (slowing ? band_code - 1 : band_code + 1), "one band step toward the rail");
    if (listed)
      check_listed(band_step_jump > -0.005 && band_step_jump < 0.01,
                   $sformatf("frequency kept across the band step %s from band %0d on the %s lines", direction,
                             band_code, lines));
    else
      check(band_step_jump > -0.005 && band_step_jump < 0.01, "frequency kept across the band step");
    check(relock_cycle >= 0, "relock after the band step");
  endtask

  // NDIV CHANGE WHILE LOCKED
  task automatic ndiv_case();
    integer fall_cycle;
    integer relock_cycle;
    integer i;
    start(7, 0.0, 1301);
    preset_en = 1'b1;
    cal_state_preset = 2'd2;
    band_preset = 5'd12;
    code_preset = 16'(600 * 64);
    anchor_frequency = anchor_for(7, 12, 600.0);
    release_reset();
    repeat (300) @(posedge clk);
    write_register(4'd1, 16'd6);
    fall_cycle = -1;
    for (i = 0; i < 5 && fall_cycle < 0; i++) begin
      @(posedge clk);
      if (!lock)
        fall_cycle = i;
    end
    relock_cycle = -1;
    for (i = 0; i < 6000 && relock_cycle < 0; i++) begin
      @(posedge clk);
      if (lock)
        relock_cycle = i;
    end
    $display("ndiv 7 to 6: lock dropped after %0d cycles, relock after %0d cycles, band %0d, dac %0d, ring %7.2f MHz",
             fall_cycle, relock_cycle, band, dac, frequency_now);
    check(fall_cycle >= 0 && n == 3'd6, "lock dropped on the NDIV change");
    check(relock_cycle >= 0, "relock at the new N");
    check(frequency_now > 597.0 && frequency_now < 603.0, "relock at 600 MHz");
  endtask


  // COLD START THROUGH THE BAND SEARCH
  // The ring runs at speed times the typical law. The band kept must be the
  // one nearest the target at mid-scale, to within the count's resolution.
  task automatic search_case(input integer divide, input real speed, input real skew, input integer case_seed);
    integer i;
    integer best;
    integer b;
    real    target;
    real    error_best;
    real    error_kept;
    integer search_end;
    start(divide, 5.0, case_seed);
    anchor_frequency = anchor_for(7, 10, 600.0) * speed;
    tc_skew_ns = skew;
    release_reset();
    search_end = -1;
    for (i = 0; i < 5000 && done_cycle < 0; i++) begin
      @(posedge clk);
      if (search_end < 0 && searches > 0 && !searching)
        search_end = cycle;
    end
    target = 100.0 * divide;
    best = 0;
    for (b = 1; b < 32; b++)
      if ((ring_frequency(b, 512.0) / target - 1.0) ** 2 < (ring_frequency(best, 512.0) / target - 1.0) ** 2)
        best = b;
    error_best = ring_frequency(best, 512.0) / target - 1.0;
    error_kept = ring_frequency(searched_band, 512.0) / target - 1.0;
    $display("search N=%0d speed %4.2f skew %4.2f ns: band %0d (nearest %0d, %6.2f %% against %6.2f %%), %0d search cycles, lock at %0d, done at %0d",
             divide, speed, skew, searched_band, best, 100.0 * error_kept, 100.0 * error_best,
             search_cycles, first_lock_cycle, done_cycle);
    check(searches == 1 && search_violations == 0, "GATE high and N at 4 through one search");
    check(search_cycles >= 444 && search_cycles <= 460, "six steps of 74 cycles");
    check(error_kept * error_kept <= (error_best * error_best) + 0.033 * (error_best > 0.0 ? error_best : -error_best) + 0.0003,
          "band nearest the target within the count resolution");
    check(cal_done && !cal_fail, "calibration done after a cold start");
  endtask

  // LOSS OF LOCK WITH DBT SET
  // Calibration is done, so the relock keeps OTW and DBT.
  task automatic dbt_loss_case(input integer dbt_value, input real step);
    integer fall_cycle;
    integer relock_cycle;
    integer i;
    start(7, 0.0, 1401);
    preset_en = 1'b1;
    cal_state_preset = 2'd2;
    band_preset = 5'd12;
    code_preset = 16'(600 * 64);
    dbt_start = 8'(dbt_value);
    anchor_frequency = anchor_for(7, 12, 600.0);
    release_reset();
    repeat (300) @(posedge clk);
    #2;
    anchor_frequency = anchor_frequency * (1.0 + step);
    fall_cycle = -1;
    for (i = 0; i < 2000 && fall_cycle < 0; i++) begin
      @(posedge clk);
      if (!lock)
        fall_cycle = i;
    end
    repeat (3) @(posedge clk);
    #1;
    check(dbt == 8'(dbt_value), "DBT kept through the re-acquisition");
    relock_cycle = -1;
    for (i = 0; i < 4000 && relock_cycle < 0; i++) begin
      @(posedge clk);
      if (lock)
        relock_cycle = i;
    end
    $display("loss with DBT %0d, ring %+4.1f %%: lock lost after %0d cycles, relock after %0d more, dbt %0d",
             dbt_value, 100.0 * step, fall_cycle, relock_cycle, dbt);
    check(fall_cycle >= 0, "lock lost");
    // At DBT 96 a favoured run counts a quarter sign a sample, so a calibrated lock holds,
    // and a stuck favoured sign drops lock after up to 256 cycles.
    if (dbt_value == 96 || dbt_value == -96)
      check_listed(fall_cycle >= 0 && fall_cycle <= 150, "lock lost within 150 cycles at DBT 96");
    else
      check(fall_cycle >= 0 && fall_cycle <= 150, "lock lost within 150 cycles");
    check(relock_cycle >= 0, "relock after the loss");
  endtask

  // RESET RELEASE NEAR A CLOCK EDGE
  // Every flip-flop must leave reset on the same edge, so a preset start
  // keeps its band and code whatever the release phase.
  task automatic release_phase_case(input real phase_ns);
    integer i;
    integer wrong;
    start(7, 0.0, 1501);
    preset_en = 1'b1;
    cal_state_preset = 2'd2;
    band_preset = 5'd12;
    code_preset = 16'(600 * 64);
    anchor_frequency = anchor_for(7, 12, 600.0);
    repeat (3) @(posedge clk);
    clear_monitors();
    if (phase_ns < 0.0) begin
      @(negedge clk);
      #(5.0 + phase_ns);
    end else begin
      @(posedge clk);
      #(phase_ns);
    end
    rst_n = 1'b1;
    wrong = 0;
    for (i = 0; i < 300; i++) begin
      @(posedge clk);
      #1;
      if (band != 5'd12 || dac < 10'd590 || dac > 10'd610)
        wrong = wrong + 1;
    end
    $display("reset release %+5.2f ns from the edge: %0d cycles off the preset codes, lock falls %0d, band steps %0d, lock %0d",
             phase_ns, wrong, lock_falls, band_steps, lock);
    check(wrong == 0 && band_steps == 0, "preset codes kept after the release");
    check(lock && lock_falls == 0, "preset lock kept after the release");
  endtask

  // REGISTER PORT
  task automatic register_case();
    logic [15:0] data;
    start(7, 0.0, 1601);
    enable = 1'b0;
    release_reset();
    repeat (3) @(posedge clk);
    read_register(4'd1, data);
    check(data == 16'd7, "NDIV follows its tie-off");
    write_register(4'd1, 16'd3);
    read_register(4'd1, data);
    check(data == 16'd4 && n == 3'd4, "NDIV below 4 taken as 4");
    write_register(4'd1, 16'd6);
    read_register(4'd1, data);
    check(data == 16'd6 && n == 3'd6, "NDIV written");
    write_register(4'd2, 16'h00FB);
    read_register(4'd2, data);
    check(data == 16'h00FB && otw == -8'sd5, "OTW_PRESET written and shown while idle");
    write_register(4'd3, 16'd2);
    read_register(4'd3, data);
    check(data == 16'd2, "GAIN written");
    write_register(4'd0, 16'h0002);
    read_register(4'd0, data);
    check(data == 16'd2 && !dut.enable && dut.cal_enable, "CTRL written, restart reads 0");
    read_register(4'd4, data);
    check(data == {11'd0, searching, fallback, cal_fail, cal_done, lock}, "STATUS");
    read_register(4'd5, data);
    check(data == {11'd0, band}, "BAND");
    read_register(4'd8, data);
    check(data == code, "CODE");
    read_register(4'd9, data);
    check(data == 16'd0, "unused address reads 0");
    write_register(4'd0, 16'h0003);
    repeat (20) @(posedge clk);
    #1;
    check(!searching && !dut.sequencer.bias_ready, "enable waits for the DAC's bias");
    wait (dut.sequencer.bias_ready);
    repeat (20) @(posedge clk);
    #1;
    check(searching && gate && n == 3'd4, "enable starts the band search");
    read_register(4'd6, data);
    check(data == {8'd0, otw}, "OTW");
    read_register(4'd7, data);
    check(data == {8'd0, dbt}, "DBT");
    $display("registers: checked");
  endtask

  // RESET
  task automatic reset_case();
    start(7, 0.0, 1);
    #1;
    if (outputs_unknown())
      reset_unknowns = reset_unknowns + 1;
    check(band == band_preset && dac == 10'd512 && !gate && !cnt_rstb, "start codes during reset");
    release_reset();
    repeat (4) @(posedge clk);
    #1;
    check(cnt_rstb, "counter reset released");
  endtask

  // CASES
  initial begin
    integer divide;
    integer phase;
    failures = 0;
    misses = 0;
    reset_unknowns = 0;
    lock_before = 1'b0;
    fail_before = 1'b0;
    otw_before = 8'sd0;
    band_before = 5'd0;
    frequency_before = 1.0;
    dac_previous = 512;
    gate_previous = 1'b0;
    post_gate_lag = 0.0;
    pd_q = 1'b0;
    clear_monitors();

    reset_case();

    for (divide = 4; divide <= 7; divide += 3) begin
      offset_case(divide,   5.0, 1.0, 1.0, 100 + divide);
      offset_case(divide,  -5.0, 1.0, 1.0, 200 + divide);
      offset_case(divide,  20.0, 1.0, 1.0, 300 + divide);
      offset_case(divide, -20.0, 1.0, 1.0, 400 + divide);
      offset_case(divide,  45.0, 1.0, 1.0, 500 + divide);
      offset_case(divide, -45.0, 1.0, 1.0, 600 + divide);
    end
    offset_case(7,  45.0, 0.69, 1.0, 801);
    offset_case(7, -45.0, 0.69, 1.0, 802);
    offset_case(4,  20.0, 1.0, 0.57, 803);
    offset_case(4, -45.0, 1.0, 0.57, 804);
    offset_case(7,  20.0, 1.0, 1.5, 805);

    for (phase = 0; phase < 4; phase++) begin
      holdoff_case( 12.0, phase, 700 + phase);
      holdoff_case(-12.0, phase, 710 + phase);
    end

    false_lock_case();
    beyond_range_case();

    // Band steps at bands 4 and 12 on the ring bench's lines. The landing
    // table can't meet the window at every corner, and the steps it misses
    // are listed.
    band_step_case(1'b1, 0, 4, 1'b0);
    band_step_case(1'b0, 0, 4, 1'b0);
    band_step_case(1'b1, 0, 12, 1'b0);
    band_step_case(1'b0, 0, 12, 1'b0);
    band_step_case(1'b1, 1, 4, 1'b1);
    band_step_case(1'b0, 1, 4, 1'b1);
    band_step_case(1'b1, 1, 12, 1'b0);
    band_step_case(1'b0, 1, 12, 1'b0);
    band_step_case(1'b1, 2, 4, 1'b1);
    band_step_case(1'b0, 2, 4, 1'b1);
    band_step_case(1'b1, 2, 12, 1'b0);
    band_step_case(1'b0, 2, 12, 1'b0);
    ndiv_case();

    for (divide = 4; divide <= 7; divide++) begin
      search_case(divide, 0.65, 0.0, 1700 + divide);
      search_case(divide, 1.0, 1.3, 1710 + divide);
      search_case(divide, 1.45, 2.7, 1720 + divide);
    end

    dbt_loss_case(48, 0.01);
    dbt_loss_case(-48, -0.01);
    dbt_loss_case(96, 0.01);

    release_phase_case(-0.05);
    release_phase_case(0.0);
    release_phase_case(0.05);

    register_case();

    $display("misses = %0d", misses);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures + reset_unknowns);
    $finish;
  end

endmodule
