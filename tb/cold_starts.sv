// Seeded cold starts of jarim_ctrl around the behavioural loop, for the tail of the cold-start time.
`timescale 1ns/1fs

// Each start runs from reset with the register tie-offs of an integration (GAIN 3, OTW_PRESET 0,
// preset_en 0) through the band search and both calibration steps, at one N, one noise seed and one
// ring start phase. The detector offset, the detector's own noise and the ring's period jitter come
// as plusargs from the model bench at its corner:
//
//   +params=FILE        band lines, DTC LSB and multiplexer delays (tb/loop_model.sv's format)
//   +offset4=PS .. +offset7=PS
//                       detector offset at N = 4 .. 7 in the logic convention, the replaced-cycle
//                       error that OTW must remove
//   +pd_noise_ps=PS     detector and reference noise, drawn once a decision
//   +ring_jitter_ps=PS  ring period jitter at N = 7, drawn each period and scaled by sqrt(7/N), so
//                       that a post-gate sample, whose ring has run 2N periods, carries twice the
//                       ring's share of an injected cycle
//   +seeds=K            starts at each N, seeds 1 .. K
//   +n=N                only this N (default all of 4 .. 7)
//
// One line a start, then "cold_starts end". A start is done at the first clock edge from which
// lock and cal_done hold for HELD_CYCLES, with neither cal_fail nor fallback; a start not done
// within LIMIT_CYCLES prints done=-1. The residual is the mean replaced-cycle error (ps, a long
// replaced cycle positive) over the held cycles, "none" for a start not done.
module cold_starts;

  localparam integer LIMIT_CYCLES = 2500;   // 25 us, past the specification's 20 us
  localparam integer HELD_CYCLES  = 100;

  logic              clk;
  logic              rst_n;
  logic              tc;
  logic              pd_q;
  logic [2:0]        ndiv;
  logic [15:0]       reg_read_data;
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

  // The register port is idle and the tie-offs are an integration's.
  jarim_ctrl dut (
    .clk,
    .rst_n,
    .tc,
    .pd_q,
    .reg_write        (1'b0),
    .reg_address      (4'd4),
    .reg_write_data   (16'd0),
    .reg_read_data,
    .reset_enable     (1'b1),
    .reset_cal_enable (1'b1),
    .reset_ndiv       (ndiv),
    .reset_otw_preset (8'sd0),
    .reset_gain       (3'd3),
    .preset_en        (1'b0),
    .band_preset      (5'd16),
    .code_preset      (16'h8000),
    .otw_start        (8'sd0),
    .dbt_start        (8'sd0),
    .cal_state_preset (2'd0),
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

  function automatic real required_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "cold_starts: no +%s=VALUE", name);
    return value;
  endfunction

  initial begin : starts
    string  parameters;
    integer seeds;
    integer only_n;
    integer divide;
    integer k;
    integer cycle;
    integer held;
    integer done;
    integer step_one_start;
    integer step_two_start;
    real    offset [4:7];
    real    pd_noise;
    real    ring_jitter;
    string  residual;

    rst_n = 1'b0;
    ndiv = 3'd7;
    if (!$value$plusargs("params=%s", parameters))
      $fatal(1, "cold_starts: no +params=FILE");
    if (!$value$plusargs("seeds=%d", seeds) || seeds < 1)
      $fatal(1, "cold_starts: no +seeds=K of one or more");
    if (!$value$plusargs("n=%d", only_n))
      only_n = 0;
    if (only_n != 0 && (only_n < 4 || only_n > 7))
      $fatal(1, "cold_starts: +n=%0d is not 4 to 7", only_n);
    for (divide = 4; divide <= 7; divide++)
      offset[divide] = required_real($sformatf("offset%0d", divide));
    pd_noise = required_real("pd_noise_ps");
    ring_jitter = required_real("ring_jitter_ps");
    if (pd_noise < 0.0 || ring_jitter < 0.0)
      $fatal(1, "cold_starts: a noise figure is negative");
    model.clear_case();
    model.read_parameters(parameters);

    for (divide = 4; divide <= 7; divide++) begin
      if (only_n == 0 || only_n == divide) begin
        for (k = 1; k <= seeds; k++) begin
          rst_n = 1'b0;
          ndiv = 3'(divide);
          model.clear_case();
          model.offset_ps = offset[divide];
          model.pd_noise_ps = pd_noise;
          model.ring_jitter_ps = ring_jitter * $sqrt(7.0 / divide);
          model.seed = 7919 * divide + k;
          model.start_phase = 0.05 + 0.9 * ((k * 37) % 101) / 101.0;
          model.restart_request = 1'b1;
          repeat (3) @(posedge reference);
          #2.0;
          rst_n = 1'b1;

          cycle = 0;
          held = 0;
          done = -1;
          step_one_start = -1;
          step_two_start = -1;
          while (held < HELD_CYCLES && (cycle < LIMIT_CYCLES || done > 0)) begin
            @(posedge clk);
            #1.5;
            cycle = cycle + 1;
            if (dut.step_one && step_one_start < 0)
              step_one_start = cycle;
            if (dut.step_two && step_one_start >= 0 && step_two_start < 0)
              step_two_start = cycle;
            if (lock === 1'b1 && cal_done === 1'b1 && cal_fail === 1'b0 && fallback === 1'b0) begin
              if (held == 0) begin
                done = cycle;
                model.error_count = 0;
                model.error_sum = 0.0;
              end
              held = held + 1;
            end else begin
              held = 0;
              done = -1;
            end
          end
          if (held < HELD_CYCLES || model.error_count == 0) begin
            done = -1;
            residual = "none";
          end else begin
            residual = $sformatf("%0.3f", model.error_sum / model.error_count);
          end
          $display("start n=%0d seed=%0d done=%0d step_one=%0d step_two=%0d otw=%0d dbt=%0d cal_fail=%0d residual=%s",
                   divide, k, done, step_one_start, step_two_start, otw, dbt, cal_fail, residual);
        end
      end
    end
    $display("cold_starts end");
    $finish(0);
  end

endmodule
