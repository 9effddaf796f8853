// Stand-in for jarim_ctrl with known outputs, for the tests of the reset test.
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

  logic [7:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else
      count <= count + 8'd1;
  end

  assign reg_read_data = {8'd0, count};
  assign band          = band_preset;
  assign dac           = code_preset[15:6];
  assign dtc_ref       = '0;
  assign dtc_osc       = '0;
  assign gate          = 1'b0;
  assign n             = reset_ndiv;
  assign cnt_rstb      = rst_n;
  assign lock          = count[7];
  assign cal_done      = 1'b0;
  assign cal_fail      = 1'b0;
  assign fallback      = 1'b0;
  assign searching     = 1'b0;
  assign otw           = otw_start;
  assign code          = code_preset;

  // UNKNOWN_DBT makes dbt unknown for one clock in 256
`ifdef UNKNOWN_DBT
  assign dbt = (count == 8'd40) ? 8'bx : 8'sd0;
`else
  assign dbt = 8'sd0;
`endif

endmodule
