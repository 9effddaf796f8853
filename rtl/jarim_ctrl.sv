// Control logic of the JARIM multiplying DLL, clocked on the falling reference edge.
module jarim_ctrl (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              tc,
  input  logic              pd_q,
  input  logic              enable,
  input  logic              cal_enable,
  input  logic              restart,
  input  logic [2:0]        ndiv,
  input  logic signed [7:0] otw_preset,
  input  logic [2:0]        gain,
  input  logic              preset_en,
  input  logic [4:0]        band_preset,
  input  logic [15:0]       code_preset,
  input  logic signed [7:0] otw_start,
  input  logic signed [7:0] dbt_start,
  input  logic [1:0]        cal_state_preset,
  output logic [4:0]        band,
  output logic [9:0]        dac,
  output logic [6:0]        dtc_ref,
  output logic [6:0]        dtc_osc,
  output logic              gate,
  output logic [2:0]        n,
  output logic              cnt_rstb,
  output logic              lock,
  output logic              cal_done,
  output logic              cal_fail,
  output logic              fallback,
  output logic signed [7:0] otw,
  output logic signed [7:0] dbt,
  output logic [15:0]       code
);

  // START CODES
  logic [15:0]       code_load;
  logic signed [7:0] otw_load;
  logic signed [7:0] dbt_load;
  logic              preset_cal;

  assign preset_cal = preset_en && cal_enable;
  assign code_load  = preset_en ? code_preset : 16'h8000;
  assign otw_load   = preset_cal ? otw_start : otw_preset;
  assign dbt_load   = preset_cal ? dbt_start : 8'sd0;

  // N TO THE COUNTER
  // A change is found between two registered copies, so that one landing
  // on a clock edge is still seen.
  logic [2:0] n_held;
  logic [2:0] n_before;
  logic       ndiv_change;
  logic       idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_held   <= 3'd4;
      n_before <= 3'd4;
    end else begin
      n_held   <= ndiv;
      n_before <= idle ? ndiv : n_held;
    end
  end

  assign ndiv_change = !idle && (n_held != n_before);

  // BLOCKS
  logic              acquire_start;
  logic              acquiring;
  logic              on_rail;
  logic              band_step;
  logic              lock_run;
  logic              lock_preset;
  logic              step_one;
  logic              step_two;
  logic              returning;
  logic              gate_held;
  logic              post_gate;
  logic              holdoff;
  logic              boost;
  logic [3:0]        boost_shift;
  logic              step_one_finished;
  logic              step_two_finished;
  logic              returned;
  logic [15:0]       code_held;
  logic [9:0]        dac_held;
  logic [4:0]        band_held;
  logic signed [7:0] otw_held;
  logic signed [7:0] dbt_held;

  sequencer sequencer (
    .clk,
    .rst_n,
    .enable,
    .restart,
    .cal_enable,
    .preset_en,
    .cal_state_preset,
    .ndiv_change,
    .lock,
    .acquiring,
    .band_step,
    .step_one_finished,
    .step_two_finished,
    .returned,
    .cal_fail,
    .idle,
    .acquire_start,
    .lock_run,
    .lock_preset,
    .step_one,
    .step_two,
    .returning,
    .cal_done,
    .fallback,
    .cnt_rstb
  );

  integral_path integral_path (
    .clk,
    .rst_n,
    .load        (idle),
    .code_load,
    .band_load   (band_preset),
    .acquire_start,
    .boost,
    .boost_shift,
    .gain,
    .pd_q,
    .skip        (post_gate),
    .dbt         (dbt_held),
    .code        (code_held),
    .dac         (dac_held),
    .band        (band_held),
    .acquiring,
    .on_rail,
    .band_step
  );

  offset_cal offset_cal (
    .clk,
    .rst_n,
    .load        (idle),
    .otw_load,
    .dbt_load,
    .otw_preset,
    .step_one,
    .step_two,
    .returning,
    .pd_q,
    .gate        (gate_held),
    .post_gate,
    .otw         (otw_held),
    .dbt         (dbt_held),
    .holdoff,
    .boost,
    .boost_shift,
    .step_one_finished,
    .step_two_finished,
    .returned,
    .cal_fail
  );

  lock_detect lock_detect (
    .clk,
    .rst_n,
    .tc,
    .run         (lock_run),
    .lock_preset,
    .pd_q,
    .skip        (post_gate),
    .mask        (holdoff),
    .dbt         (dbt_held),
    .on_rail,
    .lock
  );

  // OUTPUTS
  // While idle, and so from reset on, the analog side sees the start codes
  // rather than the reset values of the registers.
  assign band = idle ? band_preset : band_held;
  assign dac  = idle ? code_load[15:6] : dac_held;
  assign code = idle ? code_load : code_held;
  assign otw  = idle ? otw_load : otw_held;
  assign dbt  = idle ? dbt_load : dbt_held;
  assign n    = idle ? ndiv : n_held;
  assign gate = gate_held;

  assign dtc_ref = (otw > 8'sd0) ? otw[6:0] : 7'd0;
  assign dtc_osc = (otw == -8'sd128) ? 7'd127 : (otw < 8'sd0) ? 7'(-otw) : 7'd0;

endmodule
