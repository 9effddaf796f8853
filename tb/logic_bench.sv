// Self-checking testbench of jarim_ctrl with its loops closed around the behavioural ring and detector.
`timescale 1ns/1fs

module logic_bench;

  localparam integer COLD_START_CYCLES  = 2000;   // 20 us of reference
  localparam integer HOLD_SETTLE_CYCLES = 400;
  localparam integer HOLD_CYCLES        = 1000000;

  // Timing noise of an injected cycle: detector_total_sigma_ps of `signoff sim
  // signoff/jarim.toml model --corner tt` (schematic, model fitted on the lean band
  // law of benches/lean_ring.py), 2.5766 ps, split as the budget adds it. The
  // detector's own noise and the reference buffer's twice take 0.60 ps, as in the
  // budget's tt runs, and are drawn once a decision. The rest is the ring's jitter
  // over N = 7 periods, drawn a ring period at a time, so a post-gate sample, whose
  // ring has run 2N periods, sees 3.59 ps.
  localparam real    PD_NOISE_PS       = 0.60;
  localparam real    RING_JITTER_PS    = 0.9471;   // a ring period at N = 7

  // DUT
  logic              clk;
  logic              rst_n;
  logic              tc;
  logic              pd_q;
  logic              reg_write;
  logic [3:0]        reg_address;
  logic [15:0]       reg_write_data;
  logic [15:0]       reg_read_data;
  logic              reset_enable;
  logic              reset_cal_enable;
  logic [2:0]        reset_ndiv;
  logic signed [7:0] reset_otw_preset;
  logic [2:0]        reset_gain;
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
  logic              searching;
  logic signed [7:0] otw;
  logic signed [7:0] dbt;
  logic [15:0]       code;

  jarim_ctrl dut (
    .clk,
    .rst_n,
    .tc,
    .pd_q,
    .reg_write,
    .reg_address,
    .reg_write_data,
    .reg_read_data,
    .reset_enable,
    .reset_cal_enable,
    .reset_ndiv,
    .reset_otw_preset,
    .reset_gain,
    .preset_en,
    .band_preset,
    .code_preset,
    .otw_start,
    .dbt_start,
    .cal_state_preset,
    .band,
    .dac,
    .dtc_ref,
    .dtc_osc,
    .gate,
    .n,
    .cnt_rstb,
    .lock,
    .cal_done,
    .cal_fail,
    .fallback,
    .searching,
    .otw,
    .dbt,
    .code
  );

  // LOOP MODEL
  logic reference;
  logic sel;

  loop_model model (
    .clk,
    .band,
    .dac,
    .dtc_ref,
    .dtc_osc,
    .gate,
    .n,
    .cnt_rstb,
    .reference,
    .tc,
    .pd_q,
    .sel
  );

  assign clk = ~reference;

  // CHECKS
  // A calibration check of the calibration cases also counts in calibration_failures,
  // and its FAIL line ends in "(calibration)".
  string  case_name;
  integer failures;
  integer calibration_failures;
  integer checks;

  task automatic check(input logic condition, input string what);
    checks = checks + 1;
    if (condition !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic check_calibration(input logic counted, input logic condition, input string what);
    if (!counted) begin
      check(condition, what);
    end else begin
      checks = checks + 1;
      if (condition !== 1'b1) begin
        failures = failures + 1;
        calibration_failures = calibration_failures + 1;
        $display("FAIL %s: %s (calibration)", case_name, what);
      end
    end
  endtask

  // MONITORS
  integer cycle;
  integer unknown_cycles;
  integer lock_rises;
  integer lock_falls;
  integer falls_after_lock;
  integer first_lock;
  integer done_cycle;
  integer fail_rises;
  integer fallback_lock;
  integer fallback_lock_rises;
  integer step_one_start;
  integer step_two_start;
  integer search_runs;
  integer search_end;
  integer search_begin;
  integer search_gate_low;
  integer search_injections;
  integer band_after_search;
  integer band_steps;
  real    band_step_jump;
  real    band_step_from_mhz;
  real    band_step_transient;
  logic   band_step_split;
  integer band_step_cycle;
  integer otw_low;
  integer otw_high;
  integer return_largest_move;
  integer return_closest_moves;
  integer otw_last_move;
  integer gates_in_fallback;
  integer searches_after_fallback;
  integer falls_in_fallback;
  integer rises_after_fall;
  logic   lock_before;
  logic   searching_before;
  logic   fail_before;
  logic   fallback_before;
  logic [4:0] band_before;
  logic [9:0] dac_before;
  logic signed [7:0] otw_before;

  function automatic logic outputs_unknown();
    return (^band === 1'bx) || (^dac === 1'bx) || (^dtc_ref === 1'bx) || (^dtc_osc === 1'bx) ||
           (^gate === 1'bx) || (^n === 1'bx) || (^cnt_rstb === 1'bx) || (^lock === 1'bx) ||
           (^cal_done === 1'bx) || (^cal_fail === 1'bx) || (^fallback === 1'bx) ||
           (^searching === 1'bx) || (^otw === 1'bx) || (^dbt === 1'bx) || (^code === 1'bx) ||
           (^reg_read_data === 1'bx);
  endfunction

  task automatic clear_monitors();
    cycle = 0;
    unknown_cycles = 0;
    lock_rises = 0;
    lock_falls = 0;
    falls_after_lock = 0;
    first_lock = -1;
    done_cycle = -1;
    fail_rises = 0;
    fallback_lock = -1;
    fallback_lock_rises = 0;
    step_one_start = -1;
    step_two_start = -1;
    search_runs = 0;
    search_end = -1;
    search_begin = -1;
    search_gate_low = 0;
    search_injections = 0;
    band_after_search = -1;
    band_steps = 0;
    band_step_jump = 0.0;
    band_step_from_mhz = 0.0;
    band_step_transient = 0.0;
    band_step_split = 1'b0;
    band_step_cycle = -1;
    otw_low = 127;
    otw_high = -128;
    return_largest_move = 0;
    return_closest_moves = 100000;
    otw_last_move = -100000;
    gates_in_fallback = 0;
    searches_after_fallback = 0;
    falls_in_fallback = 0;
    rises_after_fall = 0;
    lock_before = lock;
    searching_before = searching;
    fail_before = cal_fail;
    fallback_before = fallback;
    band_before = band;
    dac_before = dac;
    otw_before = otw;
    model.lost_edges = 0;
    model.longest_period = 0.0;
  endtask

  always @(posedge sel)
    if (searching === 1'b1)
      search_injections = search_injections + 1;

  always @(posedge clk) begin
    #1;
    cycle = cycle + 1;
    if (outputs_unknown())
      unknown_cycles = unknown_cycles + 1;

    if (lock && !lock_before) begin
      lock_rises = lock_rises + 1;
      if (first_lock < 0)
        first_lock = cycle;
      if (fallback)
        fallback_lock_rises = fallback_lock_rises + 1;
      if (lock_falls > 0)
        rises_after_fall = rises_after_fall + 1;
    end
    if (!lock && lock_before) begin
      lock_falls = lock_falls + 1;
      if (first_lock >= 0)
        falls_after_lock = falls_after_lock + 1;
      if (fallback_lock >= 0)
        falls_in_fallback = falls_in_fallback + 1;
    end
    if (cal_done && lock && done_cycle < 0)
      done_cycle = cycle;
    if (cal_fail && !fail_before)
      fail_rises = fail_rises + 1;
    if (fallback && lock && fallback_lock < 0)
      fallback_lock = cycle;
    if (dut.step_one && step_one_start < 0)
      step_one_start = cycle;
    if (dut.step_two && step_one_start >= 0 && step_two_start < 0)
      step_two_start = cycle;

    if (searching) begin
      if (!searching_before)
        search_runs = search_runs + 1;
      if (search_begin < 0)
        search_begin = cycle;
      if (!gate)
        search_gate_low = search_gate_low + 1;
      if (fallback_lock >= 0)
        searches_after_fallback = searches_after_fallback + 1;
    end
    if (!searching && searching_before) begin
      search_end = cycle;
      band_after_search = band;
    end

    // Jump taken three cycles after the step, once the DAC code has followed
    if (band != band_before && !searching && !searching_before && cycle > 2) begin
      band_steps = band_steps + 1;
      band_step_cycle = cycle;
      band_step_from_mhz = model.ring_mhz(band_before, dac_before);
      band_step_transient = model.ring_mhz(band, dac) / band_step_from_mhz - 1.0;
      band_step_split = (dac == dac_before);
    end
    if (band_step_cycle > 0 && cycle == band_step_cycle + 3)
      band_step_jump = model.ring_mhz(band, dac) / band_step_from_mhz - 1.0;

    if (otw < otw_low)
      otw_low = otw;
    if (otw > otw_high)
      otw_high = otw;
    if (otw != otw_before) begin
      if (cal_fail && fail_before) begin
        if (otw - otw_before > return_largest_move)
          return_largest_move = otw - otw_before;
        if (otw_before - otw > return_largest_move)
          return_largest_move = otw_before - otw;
        if (cycle - otw_last_move < return_closest_moves)
          return_closest_moves = cycle - otw_last_move;
      end
      otw_last_move = cycle;
    end
    if (fallback && gate)
      gates_in_fallback = gates_in_fallback + 1;

    lock_before = lock;
    searching_before = searching;
    fail_before = cal_fail;
    fallback_before = fallback;
    band_before = band;
    dac_before = dac;
    otw_before = otw;
  end

  // REGISTERS
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_address = address;
    reg_write_data = data;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
    reg_address = 4'd4;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    reg_address = address;
    #0.001;
    data = reg_read_data;
  endtask

  // LOOP HELPERS
  function automatic real target_mhz(input integer divide);
    return 100.0 * divide;
  endfunction

  // Ring frequency of the loop's balance
  function automatic real lock_mhz(input integer divide, input real offset, input integer otw_code);
    real effective;
    effective = offset - model.dtc_lsb_ps * otw_code;
    return divide * 1.0e6 / (10000.0 - effective);
  endfunction

  function automatic integer otw_target(input real offset);
    real ratio;
    ratio = offset / model.dtc_lsb_ps;
    return $rtoi(ratio + (ratio >= 0.0 ? 0.5 : -0.5));
  endfunction

  // Band nearest at mid-scale
  function automatic integer nearest_band(input real mhz);
    integer b;
    integer best;
    real    distance;
    real    best_distance;
    best = 0;
    best_distance = 1.0e9;
    for (b = 0; b < 32; b++) begin
      distance = model.ring_mhz(b, 511.5) - mhz;
      if (distance < 0.0)
        distance = -distance;
      if (distance < best_distance) begin
        best_distance = distance;
        best = b;
      end
    end
    return best;
  endfunction

  function automatic real band_distance(input integer b, input real mhz);
    real distance;
    distance = model.ring_mhz(b, 511.5) - mhz;
    return (distance < 0.0) ? -distance : distance;
  endfunction

  function automatic logic [15:0] code_at(input integer b, input real mhz);
    real code;
    code = model.code_for(b, mhz);
    if (code < 0.0)
      code = 0.0;
    if (code > 1023.0)
      code = 1023.0;
    return 16'($rtoi(code * 64.0));
  endfunction

  task automatic run_cycles(input integer count);
    repeat (count) @(posedge clk);
    #1.5;
  endtask

  // Cycle of calibration done, -1 past the limit
  task automatic wait_for_done(input integer limit, output integer taken);
    integer i;
    taken = -1;
    for (i = 0; i < limit && taken < 0; i++) begin
      @(posedge clk);
      #1.5;
      if (cal_done && lock)
        taken = cycle;
    end
  endtask

  // White period jitter gives the same ring jitter over a reference cycle at
  // every N, so a period at N carries sqrt(7/N) of the N = 7 figure.
  function automatic real ring_jitter(input integer divide);
    return RING_JITTER_PS * $sqrt(7.0 / divide);
  endfunction

  // CASE SET-UP
  // The ring restarts at a seeded phase while reset is held. Reset is then
  // released at the given time after a REF rising edge.
  task automatic setup(input string name, input integer divide, input real offset, input integer case_seed);
    case_name = name;
    rst_n = 1'b0;
    reg_write = 1'b0;
    reg_address = 4'd4;
    reg_write_data = 16'd0;
    reset_enable = 1'b1;
    reset_cal_enable = 1'b1;
    reset_ndiv = 3'(divide);
    reset_otw_preset = 8'sd0;
    reset_gain = 3'd3;
    preset_en = 1'b0;
    band_preset = 5'd16;
    code_preset = 16'h8000;
    otw_start = 8'sd0;
    dbt_start = 8'sd0;
    cal_state_preset = 2'd0;
    model.offset_ps = offset;
    model.speed = 1.0;
    model.fine_scale = 1.0;
    model.drift = 1.0;
    model.pinned_mhz = 0.0;
    model.ring_jitter_ps = ring_jitter(divide);
    model.pd_noise_ps = PD_NOISE_PS;
    model.force_alternate = 1'b0;
    model.start_in_lock = 1'b0;
    model.seed = case_seed;
    model.start_phase = 0.37;
  endtask

  task automatic preset_loop(input integer divide, input real offset, input integer otw_code,
                             input integer dbt_code, input logic [1:0] state);
    integer b;
    real    mhz;
    mhz = lock_mhz(divide, offset, otw_code);
    b = nearest_band(mhz);
    preset_en = 1'b1;
    band_preset = 5'(b);
    code_preset = code_at(b, mhz);
    otw_start = 8'(otw_code);
    dbt_start = 8'(dbt_code);
    cal_state_preset = state;
    model.start_in_lock = 1'b1;
  endtask

  task automatic start(input real release_phase);
    model.restart_request = 1'b1;
    repeat (3) @(posedge reference);
    #(release_phase);
    clear_monitors();
    rst_n = 1'b1;
  endtask

  // CALIBRATION TALLY
  // Over every cold start that ends locked and calibrated
  integer tally_runs;
  integer tally_error [0:3];    // OTW 0, 1, 2, and 3 or more codes off
  integer tally_dbt_largest;
  integer tally_dbt_over;       // |DBT| over 64
  integer tally_step_one_least;
  integer tally_step_one_most;
  integer tally_done_most;

  task automatic clear_tally();
    tally_runs = 0;
    tally_error = '{0, 0, 0, 0};
    tally_dbt_largest = 0;
    tally_dbt_over = 0;
    tally_step_one_least = 100000;
    tally_step_one_most = 0;
    tally_done_most = 0;
  endtask

  task automatic add_tally(input integer error, input integer taken, input integer step_one_cycles);
    integer size;
    size = (error < 0) ? -error : error;
    tally_runs = tally_runs + 1;
    tally_error[(size > 3) ? 3 : size] = tally_error[(size > 3) ? 3 : size] + 1;
    if ((dbt < 0 ? -dbt : dbt) > tally_dbt_largest)
      tally_dbt_largest = (dbt < 0) ? -dbt : dbt;
    if (dbt > 64 || dbt < -64)
      tally_dbt_over = tally_dbt_over + 1;
    if (step_one_cycles < tally_step_one_least)
      tally_step_one_least = step_one_cycles;
    if (step_one_cycles > tally_step_one_most)
      tally_step_one_most = step_one_cycles;
    if (taken > tally_done_most)
      tally_done_most = taken;
  endtask

  // COLD START
  // From reset through the band search and both calibration steps. The
  // calibration checks of a counted run also count in calibration_failures.
  task automatic cold_start(input string name, input integer divide, input real offset, input real ring_speed,
                            input integer case_seed, input logic counted);
    integer taken;
    integer best;
    integer target;
    integer step_one_cycles;
    real    slack;
    setup(name, divide, offset, case_seed);
    model.speed = ring_speed;
    model.start_phase = 0.1 + 0.8 * ((case_seed * 37) % 100) / 100.0;
    start(2.0);
    wait_for_done(COLD_START_CYCLES, taken);
    run_cycles(300);
    best = nearest_band(target_mhz(divide));
    slack = 2.0 * target_mhz(divide) / (16.0 * divide);
    target = otw_target(offset);
    step_one_cycles = (step_one_start >= 0 && step_two_start >= 0) ? step_two_start - step_one_start : -1;
    $display("case %s: N=%0d offset %0.1f ps speed %0.2f: search ends %0d band %0d (nearest %0d), lock %0d, step one %0d to %0d (%0d cycles), done %0d, otw %0d (target %0d, error %0d codes), dbt %0d, lock falls %0d",
             name, divide, offset, ring_speed, search_end, band_after_search, best, first_lock, step_one_start,
             step_two_start, step_one_cycles, taken, otw, target, otw - target, dbt, falls_after_lock);
    if (taken > 0 && lock && cal_done)
      add_tally(otw - target, taken, step_one_cycles);
    check(search_runs == 1 && search_end > 0, "one band search");
    check(search_gate_low == 0 && search_injections == 0, "GATE high throughout the band search");
    check(band_after_search >= 0 && band_distance(band_after_search, target_mhz(divide)) <=
          band_distance(best, target_mhz(divide)) + slack, "band search keeps the nearest band");
    check_calibration(counted, taken > 0 && taken <= COLD_START_CYCLES, "locked and calibrated within 20 us");
    check_calibration(counted, lock && cal_done && !cal_fail && !fallback, "locked and calibrated at the end");
    check_calibration(counted, falls_after_lock == 0, "lock held from first lock on");
    check_calibration(counted, otw - target <= 2 && target - otw <= 2, "OTW within two codes of the offset");
    check_calibration(counted, otw_high < 127 && otw_low > -127, "OTW never at its end");
    check(unknown_cycles == 0, "no unknown output");
    check(model.lost_edges == 0, "no lost output edge");
  endtask

  // BAND SEARCH WITH TC ASYNCHRONOUS
  task automatic search_case(input string name, input integer divide, input real ring_speed, input real phase,
                             input integer case_seed);
    integer i;
    integer best;
    real    slack;
    setup(name, divide, 0.0, case_seed);
    model.speed = ring_speed;
    model.start_phase = phase;
    start(7.3);
    for (i = 0; i < 900 && search_end < 0; i++)
      @(posedge clk);
    #1.5;
    best = nearest_band(target_mhz(divide));
    slack = 2.0 * target_mhz(divide) / (16.0 * divide);
    $display("case %s: N=%0d speed %0.3f phase %0.2f: search from %0d to %0d, band %0d at %0.1f MHz mid-scale, nearest %0d at %0.1f MHz",
             name, divide, ring_speed, phase, search_begin, search_end, band_after_search,
             model.ring_mhz(band_after_search < 0 ? 0 : band_after_search, 511.5), best, model.ring_mhz(best, 511.5));
    check(search_begin > 0 && search_end > search_begin && search_end - search_begin <= 6 * 74 + 20,
          "search ends within six steps");
    check(band_after_search >= 0 && band_distance(band_after_search, target_mhz(divide)) <=
          band_distance(best, target_mhz(divide)) + slack, "band search keeps the nearest band");
    check(search_gate_low == 0 && search_injections == 0, "GATE high throughout the band search");
    check(model.lost_edges == 0, "no lost output edge");
  endtask

  // OFFSET BEYOND THE TRIM
  task automatic beyond_trim_case();
    integer i;
    integer fallback_at;
    setup("beyond trim", 7, 1.3 * 127.0 * model.dtc_lsb_ps, 1010);
    reset_otw_preset = 8'sd10;
    start(2.0);
    for (i = 0; i < 6000 && fallback_lock < 0; i++)
      @(posedge clk);
    #1.5;
    fallback_at = fallback_lock;
    run_cycles(2000);
    $display("case %s: offset %0.1f ps: cal_fail rises %0d, locked in fallback at %0d, otw %0d, dbt %0d, largest return move %0d, closest return moves %0d cycles, lock rises in fallback %0d, searches after %0d",
             case_name, model.offset_ps, fail_rises, fallback_at, otw, dbt, return_largest_move, return_closest_moves,
             fallback_lock_rises, searches_after_fallback);
    check_calibration(1'b1, fail_rises == 1 && cal_fail, "cal_fail set once and held");
    check_calibration(1'b1, fallback_at > 0 && fallback_at <= 6000, "locked in fallback within 6000 cycles");
    check_calibration(1'b1, fallback && lock && otw == reset_otw_preset && dbt == 0,
                      "fallback at the preset OTW with DBT zero");
    check_calibration(1'b1, fallback_lock_rises <= 1 && falls_in_fallback == 0 && lock,
                      "locks once in fallback and holds");
    check_calibration(1'b1, return_largest_move <= 8 && return_closest_moves >= 20,
                      "OTW returns through moves and hold-offs");
    check_calibration(1'b1, gates_in_fallback == 0 && searches_after_fallback == 0, "no gating or search in fallback");
    check(unknown_cycles == 0, "no unknown output");
    check(model.lost_edges == 0, "no lost output edge");

    write_register(4'd0, 16'h0007);
    run_cycles(3);
    check_calibration(1'b1, !cal_fail && !fallback, "restart clears cal_fail");
  endtask

  // STEP TWO FROM OTW TWO CODES OFF
  // Without step two the loop keeps the two-code error. Step two must move
  // DBT and bring the replaced-cycle error under 1.05 ps.
  task automatic step_two_case(input integer divide, input integer off_codes, input integer case_seed);
    integer target;
    integer taken;
    real    with_step;
    real    without_step;
    target = otw_target(20.0);

    setup($sformatf("step two, OTW %0d codes off", off_codes), divide, 20.0, case_seed);
    preset_loop(divide, 20.0, target + off_codes, 0, 2'd2);
    start(2.0);
    run_cycles(600);
    model.error_sum = 0.0;
    model.error_count = 0;
    run_cycles(1500);
    without_step = model.error_sum / model.error_count;
    check(model.lost_edges == 0, "no lost output edge without step two");

    setup($sformatf("step two, OTW %0d codes off", off_codes), divide, 20.0, case_seed);
    preset_loop(divide, 20.0, target + off_codes, 0, 2'd1);
    start(2.0);
    wait_for_done(2000, taken);
    run_cycles(600);
    model.error_sum = 0.0;
    model.error_count = 0;
    run_cycles(1500);
    with_step = model.error_sum / model.error_count;
    $display("case %s: N=%0d OTW %0d codes off: replaced-cycle error %0.2f ps without step two, %0.2f ps with it (DBT %0d, done %0d)",
             case_name, divide, off_codes, without_step, with_step, dbt, taken);
    check(without_step > 1.5 || without_step < -1.5, "two-code error seen without step two");
    check(taken > 0 && dbt != 0, "step two ends and moves DBT");
    check(with_step < 1.05 && with_step > -1.05, "error under 1.05 ps after step two");
    check(lock && falls_after_lock == 0, "lock held through step two");
    check(model.lost_edges == 0, "no lost output edge");
  endtask

  // BAND STEP IN SERVICE
  // The ring drifts slowly enough for the tracking gain to follow until the
  // DAC reaches a rail. At the fitted fine gain the new band must start at
  // the frequency it left. At 0.7 and 1.3 times that gain no table can, and
  // the loop must still take the new band over.
  task automatic band_step_case(input logic slowing, input real fine, input integer case_seed);
    integer i;
    integer relock;
    real    mhz;
    integer b;
    string  direction;
    direction = slowing ? "down" : "up";
    setup($sformatf("band step %s, fine gain x%0.1f", direction, fine), 7, 0.0, case_seed);
    model.fine_scale = fine;
    mhz = target_mhz(7);
    b = nearest_band(mhz);
    preset_en = 1'b1;
    band_preset = 5'(b);
    cal_state_preset = 2'd2;
    model.start_in_lock = 1'b1;
    model.speed = 1.0;
    model.speed = mhz / model.line_mhz(b, slowing ? 1012.0 : 11.0);
    code_preset = code_at(b, mhz);
    start(2.0);
    for (i = 0; i < 8000 && band_steps == 0; i++) begin
      @(posedge clk);
      model.drift = model.drift * (slowing ? 0.999999 : 1.000001);
    end
    relock = -1;
    for (i = 0; i < 3000 && relock < 0; i++) begin
      @(posedge clk);
      #1.5;
      if (lock)
        relock = i;
    end
    run_cycles(1500);
    $display("case %s: band %0d to %0d, steps %0d, frequency jump %0.3f %% (first cycle %0.3f %%), relock after %0d cycles, searches %0d, lock %0d, lost edges %0d, longest OUT period %0.3f ring periods",
             case_name, b, band, band_steps, 100.0 * band_step_jump, 100.0 * band_step_transient, relock, search_runs, lock,
             model.lost_edges, model.longest_period);
    check(band_steps == 1 && band == (slowing ? b - 1 : b + 1), "one band step toward the rail");
    check(!band_step_split, "band and DAC code change on the same edge");
    if (fine == 1.0)
      check(band_step_jump > -0.005 && band_step_jump < 0.01, "frequency kept within -0.5 to +1 % across the step");
    check(relock >= 0 && relock < 1000 && search_runs == 0, "relock within 1000 cycles without a band search");
    check(lock, "locked at the end");
    check(model.lost_edges == 0, "no lost output edge");
  endtask

  // REPLACED-CYCLE MEAN
  // Mean replaced-cycle error over the last 64 injected windows, while a case
  // watches it. The largest mean is taken once the window is full.
  localparam integer REPLACED_WINDOW = 64;

  logic   watch_replaced = 1'b0;
  real    replaced_window [0:REPLACED_WINDOW-1];
  integer replaced_slot;
  integer replaced_filled;
  integer replaced_seen;
  real    replaced_sum;
  real    replaced_largest;

  task automatic clear_replaced();
    replaced_slot = 0;
    replaced_filled = 0;
    replaced_seen = model.replacements;
    replaced_sum = 0.0;
    replaced_largest = 0.0;
  endtask

  always @(posedge clk) begin
    real mean;
    #1;
    if (watch_replaced && model.replacements != replaced_seen) begin
      replaced_seen = model.replacements;
      if (!model.error_post_gate) begin
        if (replaced_filled == REPLACED_WINDOW)
          replaced_sum = replaced_sum - replaced_window[replaced_slot];
        else
          replaced_filled = replaced_filled + 1;
        replaced_window[replaced_slot] = model.error_ps;
        replaced_sum = replaced_sum + model.error_ps;
        replaced_slot = (replaced_slot + 1) % REPLACED_WINDOW;
        mean = replaced_sum / REPLACED_WINDOW;
        if (replaced_filled == REPLACED_WINDOW && (mean > replaced_largest || -mean > replaced_largest))
          replaced_largest = (mean < 0.0) ? -mean : mean;
      end
    end
  end

  // BAND STEP WITH CALIBRATION DONE
  // The loop starts in step two at the offset's code of a 20 ps offset and
  // drifts into a band step once calibrated. OTW and DBT are kept and step one
  // resumes at one code. The case line gives the largest 64-cycle mean of the
  // replaced-cycle error from the step, which holds the step itself, and from
  // the relock on.
  task automatic band_step_kept_case(input logic slowing, input integer case_seed);
    integer i;
    integer b;
    integer relock;
    integer redone;
    integer otw_kept;
    integer dbt_kept;
    integer dbt_relock;
    integer fall;
    integer otw_move;
    integer falls_before_step;
    logic   calibrated;
    logic   calibrated_before;
    integer largest_move;
    real    mhz;
    real    largest_from_step;
    string  direction;
    direction = slowing ? "down" : "up";
    setup($sformatf("band step %s, calibration kept", direction), 7, 20.0, case_seed);
    mhz = lock_mhz(7, 20.0, otw_target(20.0));
    b = nearest_band(mhz);
    preset_en = 1'b1;
    band_preset = 5'(b);
    otw_start = 8'(otw_target(20.0));
    dbt_start = 8'sd0;
    cal_state_preset = 2'd1;
    model.start_in_lock = 1'b1;
    model.speed = 1.0;
    model.speed = mhz / model.line_mhz(b, slowing ? 1012.0 : 11.0);
    code_preset = code_at(b, mhz);
    start(2.0);
    otw_kept = otw;
    dbt_kept = dbt;
    calibrated = 1'b0;
    calibrated_before = 1'b0;
    falls_before_step = 0;
    for (i = 0; i < 8000 && band_steps == 0; i++) begin
      @(posedge clk);
      #1.5;
      model.drift = model.drift * (slowing ? 0.999999 : 1.000001);
      if (band_steps == 0 && lock_falls > falls_before_step) begin
        if (falls_before_step == 0)
          calibrated = calibrated_before;
        falls_before_step = lock_falls;
      end
      calibrated_before = cal_done && lock;
      if (falls_before_step == 0 && cal_done && lock) begin
        otw_kept = otw;
        dbt_kept = dbt;
      end
    end
    // The DAC dithering onto its rail drops lock before the step
    check(band_steps == 1 && calibrated, "calibrated until lock fell at the rail");

    clear_replaced();
    watch_replaced = 1'b1;
    largest_move = 0;
    fall = lock ? -1 : 0;
    relock = -1;
    dbt_relock = 0;
    for (i = 0; i < 3000 && relock < 0; i++) begin
      @(posedge clk);
      #1.5;
      otw_move = otw - otw_kept;
      if (otw_move > largest_move || -otw_move > largest_move)
        largest_move = (otw_move < 0) ? -otw_move : otw_move;
      if (!lock && fall < 0)
        fall = i;
      if (lock && fall >= 0) begin
        relock = i;
        dbt_relock = dbt;
      end
    end
    largest_from_step = replaced_largest;
    replaced_largest = 0.0;
    redone = -1;
    for (i = 0; i < 2500; i++) begin
      @(posedge clk);
      #1.5;
      otw_move = otw - otw_kept;
      if (otw_move > largest_move || -otw_move > largest_move)
        largest_move = (otw_move < 0) ? -otw_move : otw_move;
      if (replaced_largest > largest_from_step)
        largest_from_step = replaced_largest;
      if (redone < 0 && cal_done && lock)
        redone = relock + 1 + i;
    end
    watch_replaced = 1'b0;
    $display("case %s: band %0d to %0d, relock after %0d cycles, calibrated again %0d cycles after the step, otw %0d before the step and %0d after (largest move %0d), dbt %0d before, %0d at the relock, %0d at the end, largest 64-cycle mean of the replaced-cycle error %0.2f ps from the step and %0.2f ps from the relock, searches %0d, lost edges %0d",
             case_name, b, band, relock, redone, otw_kept, otw, largest_move, dbt_kept, dbt_relock, dbt,
             largest_from_step, replaced_largest, search_runs, model.lost_edges);
    check(band == (slowing ? b - 1 : b + 1), "one band step toward the rail");
    check(relock >= 0 && relock < 1000 && search_runs == 0, "relock within 1000 cycles without a band search");
    check(dbt_relock == dbt_kept, "DBT kept through the re-acquisition");
    check(redone > 0 && lock && cal_done, "calibrated again and locked at the end");
    check(largest_move <= 1, "OTW kept within one code");
    check(replaced_largest < 3.0, "64-cycle mean of the replaced-cycle error under 3 ps from the relock on");
    check(model.lost_edges == 0, "no lost output edge");
  endtask

  // NDIV CHANGE IN LOCK
  task automatic ndiv_case();
    integer i;
    integer written;
    integer fall;
    integer taken;
    integer runs_before;
    cold_start("ndiv change", 7, model.fit_offset_ps * -1.0, 1.0, 1301, 1'b0);
    case_name = "ndiv change";
    runs_before = search_runs;
    written = cycle;
    write_register(4'd1, 16'd6);
    model.ring_jitter_ps = ring_jitter(6);
    fall = -1;
    for (i = 0; i < 200 && fall < 0; i++) begin
      @(posedge clk);
      #1.5;
      if (!lock)
        fall = cycle - written;
    end
    done_cycle = -1;
    wait_for_done(COLD_START_CYCLES, taken);
    run_cycles(300);
    $display("case %s: 7 to 6: lock dropped after %0d cycles, searches %0d, done %0d cycles after the write, n %0d, ring %0.2f MHz",
             case_name, fall, search_runs - runs_before, taken < 0 ? -1 : taken - written, n, model.frequency_mhz);
    check(fall >= 0 && fall <= 130, "lock dropped by the end of the first full window");
    check(search_runs - runs_before == 1, "band search reruns");
    check(search_gate_low == 0 && search_injections == 0, "GATE high throughout the band search");
    check(taken > 0 && n == 3'd6 && lock && cal_done, "locked and calibrated at N 6");
    check(model.frequency_mhz > 597.0 && model.frequency_mhz < 603.0, "ring at 600 MHz");
    check(model.lost_edges == 0, "no lost output edge");
  endtask

  // FREQUENCY STEP WITH DBT SET
  task automatic frequency_step_case(input integer dbt_code, input real step, input integer case_seed);
    integer i;
    integer fall;
    integer relock;
    setup(step > 0.0 ? "frequency step up, DBT set" : "frequency step down, DBT set", 7, 0.0, case_seed);
    preset_loop(7, 0.0, 0, dbt_code, 2'd2);
    start(2.0);
    run_cycles(400);
    check(lock, "locked before the step");
    model.drift = 1.0 + step;
    fall = -1;
    for (i = 0; i < 400 && fall < 0; i++) begin
      @(posedge clk);
      #1.5;
      if (!lock)
        fall = i;
    end
    relock = -1;
    for (i = 0; i < 4000 && relock < 0; i++) begin
      @(posedge clk);
      #1.5;
      if (lock)
        relock = i;
    end
    $display("case %s: DBT %0d, step %0.1f %%: lock fell after %0d cycles, relock after %0d cycles",
             case_name, dbt_code, 100.0 * step, fall, relock);
    check(fall >= 0 && fall <= 200, "lock falls within 200 cycles of the step");
    check(relock >= 0, "relock after the step");
    check(model.lost_edges == 0, "no lost output edge");
  endtask

  // CALIBRATED LOCK AT DBT'S BOUND
  // Step two can leave DBT at its bound when OTW ends two codes off, and the loop
  // then balances with the favoured sign 7 times in 8. Runs are measured from
  // pd_q as the logic samples it, in samples and in the rule's measure, where
  // a favoured sample counts 128 - |DBT| and the other sign 128.
  task automatic dbt_hold_case(input integer dbt_code, input integer off_codes, input integer case_seed);
    integer i;
    integer dbt_size;
    logic   favoured;
    integer weight;
    integer favoured_count;
    logic   run_sign;
    integer run_samples;
    integer run_measure;
    integer longest_samples;
    integer longest_measure;
    integer largest_measure;
    integer runs_of_64;
    integer falls_before;
    integer first_drop;
    string  first_text;
    setup($sformatf("calibrated hold, DBT %0d", dbt_code), 7, 20.0, case_seed);
    preset_loop(7, 20.0, otw_target(20.0) + off_codes, dbt_code, 2'd2);
    start(2.0);
    run_cycles(HOLD_SETTLE_CYCLES);
    check(lock && cal_done && dbt == dbt_code, "locked and calibrated before the hold");

    dbt_size = (dbt_code < 0) ? -dbt_code : dbt_code;
    falls_before = lock_falls;
    favoured_count = 0;
    run_sign = pd_q;
    run_samples = 0;
    run_measure = 0;
    longest_samples = 0;
    longest_measure = 0;
    largest_measure = 0;
    runs_of_64 = 0;
    first_drop = -1;
    for (i = 0; i < HOLD_CYCLES; i++) begin
      @(posedge clk);
      #1.5;
      if (!lock && first_drop < 0)
        first_drop = i;
      favoured = (dbt_code > 0) ? pd_q : !pd_q;
      weight = favoured ? 128 - dbt_size : 128;
      if (favoured)
        favoured_count = favoured_count + 1;
      if (pd_q != run_sign) begin
        run_sign = pd_q;
        run_samples = 0;
        run_measure = 0;
      end
      run_samples = run_samples + 1;
      run_measure = run_measure + weight;
      if (run_samples == 64)
        runs_of_64 = runs_of_64 + 1;
      if (run_samples > longest_samples) begin
        longest_samples = run_samples;
        longest_measure = run_measure;
      end
      if (run_measure > largest_measure)
        largest_measure = run_measure;
    end

    if (first_drop < 0)
      first_text = "none";
    else
      first_text = $sformatf("after %0d cycles", first_drop);
    $display("case %s: OTW %0d codes off, %0d cycles: lock drops %0d, first drop %s, favoured sign %0.4f of samples, longest run %0d samples (measure %0.2f signs), largest run measure %0.2f signs of 64, runs of 64 equal signs %0d, DBT at the end %0d",
             case_name, off_codes, HOLD_CYCLES, lock_falls - falls_before, first_text, $itor(favoured_count) / HOLD_CYCLES,
             longest_samples, longest_measure / 128.0, largest_measure / 128.0, runs_of_64, dbt);
    check(lock_falls == 0, "lock never dropped in the hold");
    check(lock && cal_done && dbt == dbt_code && search_runs == 0, "still locked and calibrated at the end");
    check($itor(favoured_count) / HOLD_CYCLES > 0.87 && $itor(favoured_count) / HOLD_CYCLES < 0.88,
          "favoured sign 7 times in 8");
    check(model.lost_edges == 0, "no lost output edge");
  endtask

  // WRONG FREQUENCY, ALTERNATING SIGNS
  // The ring is stuck 10 % slow, beyond the pull of the injection, and the
  // detector alternates, so only the TC count can refuse lock.
  task automatic false_lock_case();
    setup("false lock from reset", 7, 0.0, 909);
    model.pinned_mhz = 0.9 * target_mhz(7);
    model.force_alternate = 1'b1;
    start(2.0);
    run_cycles(4000);
    $display("case %s: lock rises %0d, dac %0d, band %0d, TC edges %0d", case_name, lock_rises, dac, band, model.tc_edges);
    check(lock_rises == 0, "no lock on a ring 10 % slow");
    check(model.lost_edges == 0, "no lost output edge from reset");

    setup("false lock from preset", 7, 0.0, 910);
    preset_loop(7, 0.0, 0, 0, 2'd2);
    model.pinned_mhz = 0.9 * target_mhz(7);
    model.force_alternate = 1'b1;
    start(2.0);
    run_cycles(3000);
    $display("case %s: lock falls %0d, lock rises after the fall %0d, lock %0d", case_name, lock_falls, rises_after_fall,
             lock);
    check(lock_falls >= 1 && !lock && rises_after_fall == 0, "preset lock dropped and not taken again");
    check(model.lost_edges == 0, "no lost output edge from the preset");
  endtask

  // RESET RELEASE AT EVERY PHASE
  task automatic reset_phase_case();
    integer step;
    real    phase;
    integer b;
    logic   start_codes;
    integer bad_start;
    integer bad_run;
    bad_start = 0;
    bad_run = 0;
    for (step = 0; step < 40; step++) begin
      phase = 0.25 * step;
      setup("reset release phase", 7, 0.0, 1400 + step);
      preset_loop(7, 0.0, 0, 0, 2'd2);
      b = band_preset;
      start(phase);
      start_codes = 1'b1;
      repeat (4) begin
        @(posedge clk);
        #1.5;
        if (band != band_preset || dac != code_preset[15:6] || otw != 8'sd0)
          start_codes = 1'b0;
      end
      run_cycles(300);
      if (!start_codes) begin
        bad_start = bad_start + 1;
        $display("case %s: release %0.2f ns after REF: start codes lost", case_name, phase);
      end
      if (!(lock && band == b && band_steps == 0 && search_runs == 0 && lock_falls == 0 && unknown_cycles == 0 &&
            model.lost_edges == 0)) begin
        bad_run = bad_run + 1;
        $display("case %s: release %0.2f ns after REF: lock %0d falls %0d band %0d (preset %0d) searches %0d unknown %0d lost edges %0d",
                 case_name, phase, lock, lock_falls, band, b, search_runs, unknown_cycles, model.lost_edges);
      end
    end
    $display("case %s: 40 phases, start codes lost in %0d, loop disturbed in %0d", case_name, bad_start, bad_run);
    check(bad_start == 0, "start codes on the outputs after release at every phase");
    check(bad_run == 0, "preset lock held after release at every phase");
  endtask

  // REGISTER READ-BACK
  task automatic register_case();
    logic [15:0] status;
    logic [15:0] band_read;
    case_name = "registers";
    read_register(4'd4, status);
    read_register(4'd5, band_read);
    check(status[4:0] == {searching, fallback, cal_fail, cal_done, lock}, "STATUS reads the status outputs");
    check(band_read[4:0] == band, "BAND reads the band output");
    reg_address = 4'd4;
  endtask

  // CASES
  initial begin : cases
    string  parameters;
    integer divide;
    integer step;
    real    fitted;
    failures = 0;
    calibration_failures = 0;
    checks = 0;
    cycle = 0;
    clear_tally();
    rst_n = 1'b0;
    setup("set-up", 7, 0.0, 1);

    if (!$value$plusargs("params=%s", parameters))
      $fatal(1, "logic_bench: no +params=FILE");
    model.read_parameters(parameters);
    fitted = -model.fit_offset_ps;
    $display("model: offset %0.2f ps, DTC LSB %0.3f ps, t_mux_inj %0.1f ps, t_mux_osc %0.1f ps, band 0 %0.1f to %0.1f MHz, band 31 %0.1f to %0.1f MHz",
             fitted, model.dtc_lsb_ps, model.t_mux_inj_ps, model.t_mux_osc_ps, model.band_low_mhz[0],
             model.band_high_mhz[0], model.band_low_mhz[31], model.band_high_mhz[31]);

    for (divide = 4; divide <= 7; divide++)
      cold_start($sformatf("cold start N%0d", divide), divide, fitted, 1.0, 10 + divide, 1'b1);
    register_case();

    // Finer steps at N = 7, where the bands are furthest apart
    for (divide = 4; divide <= 7; divide++)
      for (step = 0; step <= 16; step += (divide == 7) ? 1 : 2)
        cold_start($sformatf("speed %0.2f N%0d", 0.65 + 0.05 * step, divide), divide, fitted, 0.65 + 0.05 * step,
                   100 + 20 * divide + step, 1'b0);

    for (step = 0; step < 12; step++)
      search_case($sformatf("TC asynchronous %0d", step), 4 + step % 4, 0.83 + 0.0317 * step, 0.09 * step + 0.03,
                  300 + step);

    beyond_trim_case();

    for (divide = 4; divide <= 7; divide += 3) begin
      cold_start($sformatf("offset +5 ps N%0d", divide), divide, 5.0, 1.0, 500 + divide, 1'b1);
      cold_start($sformatf("offset -5 ps N%0d", divide), divide, -5.0, 1.0, 510 + divide, 1'b1);
      cold_start($sformatf("offset +20 ps N%0d", divide), divide, 20.0, 1.0, 520 + divide, 1'b1);
      cold_start($sformatf("offset -20 ps N%0d", divide), divide, -20.0, 1.0, 530 + divide, 1'b1);
      cold_start($sformatf("offset +45 ps N%0d", divide), divide, 45.0, 1.0, 540 + divide, 1'b1);
      cold_start($sformatf("offset -45 ps N%0d", divide), divide, -45.0, 1.0, 550 + divide, 1'b1);
    end

    step_two_case(7, 2, 600);
    step_two_case(7, -2, 601);
    band_step_case(1'b1, 1.0, 700);
    band_step_case(1'b0, 1.0, 701);
    band_step_case(1'b1, 1.3, 702);
    band_step_case(1'b0, 1.3, 703);
    band_step_case(1'b1, 0.7, 704);
    band_step_case(1'b0, 0.7, 705);
    band_step_kept_case(1'b1, 710);
    band_step_kept_case(1'b0, 711);
    ndiv_case();
    frequency_step_case(48, 0.01, 800);
    frequency_step_case(-48, -0.01, 801);
    false_lock_case();
    reset_phase_case();
    dbt_hold_case(96, 2, 820);
    dbt_hold_case(-96, -2, 821);

    $display("calibration tally: %0d cold starts calibrated, OTW 0, 1, 2 and 3 or more codes off in %0d, %0d, %0d and %0d, |DBT| up to %0d (over 64 in %0d), step one %0d to %0d cycles, done by cycle %0d",
             tally_runs, tally_error[0], tally_error[1], tally_error[2], tally_error[3], tally_dbt_largest,
             tally_dbt_over, tally_step_one_least, tally_step_one_most, tally_done_most);
    $display("checks = %0d", checks);
    $display("calibration_failures = %0d", calibration_failures);
    $display("failures = %0d", failures);
    $display("logic_bench end");
    $finish;
  end

endmodule

// Reset test: every output of jarim_ctrl must be known during and after reset, for every release phase.
module logic_reset;

  // DUT
  logic              clk;
  logic              rst_n;
  logic              tc;
  logic              pd_q;
  logic              reg_write;
  logic [3:0]        reg_address;
  logic [15:0]       reg_write_data;
  logic [15:0]       reg_read_data;
  logic              reset_enable;
  logic              reset_cal_enable;
  logic [2:0]        reset_ndiv;
  logic signed [7:0] reset_otw_preset;
  logic [2:0]        reset_gain;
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
  logic              searching;
  logic signed [7:0] otw;
  logic signed [7:0] dbt;
  logic [15:0]       code;

  jarim_ctrl dut (.*);

  // CLOCKS AND INPUTS
  logic       tc_running;
  logic [7:0] lfsr;

  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  initial begin
    tc = 1'b0;
    forever begin
      #1.185;
      tc = tc_running ? ~tc : 1'b0;
    end
  end

  always @(negedge clk) begin
    lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
    pd_q <= lfsr[0];
  end

  // UNKNOWN OUTPUTS
  integer unknowns;
  integer samples;
  real    phase;

  task automatic note(input logic unknown, input string port);
    if (unknown) begin
      unknowns = unknowns + 1;
      $display("unknown %s at %0.3f ns, release phase %0.2f ns", port, $realtime, phase);
    end
  endtask

  task automatic sample();
    samples = samples + 1;
    note(^band === 1'bx, "band");
    note(^dac === 1'bx, "dac");
    note(^dtc_ref === 1'bx, "dtc_ref");
    note(^dtc_osc === 1'bx, "dtc_osc");
    note(^gate === 1'bx, "gate");
    note(^n === 1'bx, "n");
    note(^cnt_rstb === 1'bx, "cnt_rstb");
    note(^lock === 1'bx, "lock");
    note(^cal_done === 1'bx, "cal_done");
    note(^cal_fail === 1'bx, "cal_fail");
    note(^fallback === 1'bx, "fallback");
    note(^searching === 1'bx, "searching");
    note(^otw === 1'bx, "otw");
    note(^dbt === 1'bx, "dbt");
    note(^code === 1'bx, "code");
    note(^reg_read_data === 1'bx, "reg_read_data");
  endtask

  // RELEASE PHASES
  // Reset is asserted in the middle of operation and released at 0.5 ns
  // steps over a clock period, the clock edges included. Every third run
  // has TC stopped, as with a ring that has not started.
  initial begin : phases
    integer step;
    rst_n = 1'b0;
    unknowns = 0;
    samples = 0;
    phase = 0.0;
    lfsr = 8'hA7;
    tc_running = 1'b1;
    reg_write = 1'b0;
    reg_address = 4'd4;
    reg_write_data = 16'd0;
    reset_enable = 1'b1;
    reset_cal_enable = 1'b1;
    reset_ndiv = 3'd7;
    reset_otw_preset = 8'sd0;
    reset_gain = 3'd3;
    preset_en = 1'b0;
    band_preset = 5'd12;
    code_preset = 16'd38400;
    otw_start = 8'sd5;
    dbt_start = 8'sd0;
    cal_state_preset = 2'd0;
    #0.5;
    sample();

    for (step = 0; step < 20; step++) begin
      phase = 0.5 * step;
      @(posedge clk);
      #3.1;
      rst_n = 1'b0;
      tc_running = (step % 3 != 2);
      preset_en = step[0];
      cal_state_preset = 2'(step % 4);
      reg_address = 4'(step % 9);
      #0.3;
      sample();
      repeat (3) begin
        @(posedge clk);
        #1;
        sample();
      end
      @(posedge clk);
      if (phase > 0.0)
        #(phase);
      rst_n = 1'b1;
      repeat (400) begin
        @(posedge clk);
        #1;
        sample();
        @(negedge clk);
        #1;
        sample();
      end
    end

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("logic_reset end");
    $finish;
  end

endmodule
