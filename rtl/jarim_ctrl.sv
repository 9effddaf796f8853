// Control logic of the JARIM multiplying DLL, clocked on the falling reference edge.
module jarim_ctrl (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              tc,
  input  logic              pd_q,

  input  logic              reg_write,
  input  logic [3:0]        reg_address,
  input  logic [15:0]       reg_write_data,
  output logic [15:0]       reg_read_data,

  input  logic              reset_enable,
  input  logic              reset_cal_enable,
  input  logic [2:0]        reset_ndiv,
  input  logic signed [7:0] reset_otw_preset,
  input  logic [2:0]        reset_gain,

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
  output logic              searching,
  output logic signed [7:0] otw,
  output logic signed [7:0] dbt,
  output logic [15:0]       code
);

  // RESET SYNCHRONISER
  logic reset_meta;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // REGISTERS
  logic              enable;
  logic              cal_enable;
  logic              restart;
  logic [2:0]        ndiv;
  logic signed [7:0] otw_preset;
  logic [2:0]        gain;

  registers registers (
    .clk,
    .rst_n          (reset_n),
    .reg_write,
    .reg_address,
    .reg_write_data,
    .reg_read_data,
    .reset_enable,
    .reset_cal_enable,
    .reset_ndiv,
    .reset_otw_preset,
    .reset_gain,
    .lock,
    .cal_done,
    .cal_fail,
    .fallback,
    .searching,
    .band,
    .otw,
    .dbt,
    .code,
    .enable,
    .cal_enable,
    .restart,
    .ndiv,
    .otw_preset,
    .gain
  );

  // DETECTOR SAMPLE
  // pd_q settles after the reference rises, half a clock before it is used,
  // so it is registered once before any logic.
  logic pd_sample;
  logic post_gate;
  logic gate_before;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      pd_sample <= 1'b0;
    else
      pd_sample <= pd_q;
  end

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
  // A change is found between two registered copies, so that one landing on
  // a clock edge is still seen.
  logic [2:0] n_held;
  logic [2:0] n_before;
  logic       ndiv_change;
  logic       idle;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      n_held   <= 3'd4;
      n_before <= 3'd4;
    end else begin
      n_held   <= ndiv;
      n_before <= idle ? ndiv : n_held;
    end
  end

  assign ndiv_change = !idle && (n_held != n_before);

  // BLOCKS
  logic              search_start;
  logic              search_done;
  logic [4:0]        search_band;
  logic [9:0]        search_code;
  logic              acquire_start;
  logic              acquiring;
  logic              reacquire;
  logic              cal_kept;
  logic              on_rail;
  logic              band_step;
  logic              lock_run;
  logic              lock_preset;
  logic              step_one;
  logic              step_two;
  logic              returning;
  logic              gate_held;
  logic              holdoff;
  logic              settling;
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
    .rst_n       (reset_n),
    .enable,
    .restart,
    .cal_enable,
    .preset_en,
    .cal_state_preset,
    .ndiv_change,
    .search_done,
    .lock,
    .acquiring,
    .band_step,
    .step_one_finished,
    .step_two_finished,
    .returned,
    .cal_fail,
    .idle,
    .searching,
    .search_start,
    .acquire_start,
    .reacquire,
    .cal_kept,
    .lock_run,
    .lock_preset,
    .step_one,
    .step_two,
    .returning,
    .cal_done,
    .fallback,
    .cnt_rstb
  );

  band_search band_search (
    .clk,
    .rst_n       (reset_n),
    .tc,
    .start       (search_start),
    .run         (searching),
    .ndiv        (n_held),
    .band        (search_band),
    .start_code  (search_code),
    .done        (search_done)
  );

  integral_path integral_path (
    .clk,
    .rst_n       (reset_n),
    .load        (idle || searching),
    .code_load   (idle ? code_load : {search_code, 6'd0}),
    .band_load   (idle ? band_preset : search_band),
    .acquire_start,
    .boost,
    .boost_shift,
    .gain,
    .pd_q        (pd_sample),
    .skip_next   (gate_before),
    .dbt         (dbt_held),
    .code        (code_held),
    .dac         (dac_held),
    .band_out    (band_held),
    .acquiring,
    .on_rail,
    .band_step
  );

  offset_cal offset_cal (
    .clk,
    .rst_n       (reset_n),
    .load        (idle),
    .otw_load,
    .dbt_load,
    .otw_preset,
    .clear_dbt   (reacquire),
    .step_one,
    .step_two,
    .returning,
    .resume      (cal_kept),
    .pd_q        (pd_sample),
    .gate        (gate_held),
    .post_gate,
    .gate_before,
    .otw         (otw_held),
    .dbt         (dbt_held),
    .holdoff,
    .settling,
    .boost,
    .boost_shift,
    .step_one_finished,
    .step_two_finished,
    .returned,
    .cal_fail
  );

  lock_detect lock_detect (
    .clk,
    .rst_n       (reset_n),
    .tc,
    .run         (lock_run),
    .lock_preset,
    .pd_q        (pd_sample),
    .skip        (post_gate),
    .mask        (holdoff || settling),
    .dbt         (dbt_held),
    .on_rail,
    .lock
  );

  // OUTPUTS
  // While idle, and so from reset on, the analog side sees the start codes
  // rather than the reset values of the registers.
  assign band = idle ? band_preset : searching ? search_band : band_held;
  assign dac  = idle ? code_load[15:6] : searching ? 10'd512 : dac_held;
  assign code = idle ? code_load : searching ? 16'h8000 : code_held;
  assign otw  = idle ? otw_load : otw_held;
  assign dbt  = idle ? dbt_load : dbt_held;
  assign n    = idle ? ndiv : searching ? 3'd4 : n_held;
  assign gate = gate_held || searching;

  assign dtc_ref = (otw > 8'sd0) ? otw[6:0] : 7'd0;
  assign dtc_osc = (otw == -8'sd128) ? 7'd127 : (otw < 8'sd0) ? 7'(-otw) : 7'd0;

endmodule
