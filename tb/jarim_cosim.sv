// d_cosim wrapper of jarim_ctrl with one input and one output vector.
module jarim_cosim (
  input  logic  [3:0] in,
  output logic [31:0] out
);

  // CONFIGURATION
  // Read from jarim_cosim.hex in the working directory, so one build serves
  // every run: at the start, and again each time reset is asserted, so a
  // bench can restart the loop from new codes with the analog blocks
  // running. Word order: enable, cal_enable, restart, ndiv,
  // otw_preset, gain, preset_en, band_preset, code_preset, otw_start,
  // dbt_start, cal_state_preset. Every word is first set to a value no
  // 16-bit word can take. A short file then holds the logic in reset and
  // replaces the trace with a line that names the missing word, which no
  // trace reader accepts. A stop from inside the shim hangs ngspice instead.
  localparam int          WORDS   = 12;
  localparam logic [16:0] MISSING = 17'h10000;

  logic [16:0] config_word [0:WORDS-1];
  logic        config_ok;
  integer      config_missing;

  task automatic read_config();
    for (int i = 0; i < WORDS; i++)
      config_word[i] = MISSING;
    $readmemh("jarim_cosim.hex", config_word);
    config_ok = 1'b1;
    config_missing = -1;
    for (int i = WORDS - 1; i >= 0; i--) begin
      if (config_word[i] == MISSING) begin
        config_ok = 1'b0;
        config_missing = i;
      end
    end
  endtask

  logic clk, rst_n, tc, pd_q, rst_n_logic;
  assign {clk, rst_n, tc, pd_q} = in;

  initial read_config();
  always @(negedge rst_n) read_config();
  assign rst_n_logic = rst_n && config_ok;

  logic        [4:0] band;
  logic        [9:0] dac;
  logic        [6:0] dtc_ref, dtc_osc;
  logic              gate, cnt_rstb, lock, cal_done, cal_fail, fallback, searching;
  logic        [2:0] n;
  logic signed [7:0] otw, dbt;
  logic       [15:0] code;
  logic       [15:0] reg_read_data;

  // The register fields come from the tie-offs, so the loop starts from the
  // file's codes before the first clock edge. restart holds the loop idle.
  jarim_ctrl ctrl (
    .clk, .rst_n (rst_n_logic), .tc, .pd_q,
    .reg_write        (1'b0),
    .reg_address      (4'd0),
    .reg_write_data   (16'd0),
    .reg_read_data,
    .reset_enable     (config_word[0][0] && !config_word[2][0]),
    .reset_cal_enable (config_word[1][0]),
    .reset_ndiv       (config_word[3][2:0]),
    .reset_otw_preset (config_word[4][7:0]),
    .reset_gain       (config_word[5][2:0]),
    .preset_en        (config_word[6][0]),
    .band_preset      (config_word[7][4:0]),
    .code_preset      (config_word[8][15:0]),
    .otw_start        (config_word[9][7:0]),
    .dbt_start        (config_word[10][7:0]),
    .cal_state_preset (config_word[11][1:0]),
    .band, .dac, .dtc_ref, .dtc_osc, .gate, .n, .cnt_rstb,
    .lock, .cal_done, .cal_fail, .fallback, .searching, .otw, .dbt, .code
  );

  // OUTPUT VECTOR
  // The shim handles at most 32 bits a vector, so the DTC pair leaves as
  // sign and magnitude. Only one side is ever nonzero, so the deck rebuilds
  // dtc_ref = magnitude AND NOT sign and dtc_osc = magnitude AND sign.
  logic [6:0] dtc_magnitude;
  logic       dtc_sign;

  assign dtc_magnitude = dtc_ref | dtc_osc;
  assign dtc_sign = |dtc_osc;

  assign out = {fallback, cal_fail, cal_done, lock, cnt_rstb, n, gate,
                dtc_sign, dtc_magnitude, dac, band};

  // TRACE
  // One stdout line a clock with the state before the edge. The shim gives
  // the model neither SPICE time nor working file handles, so the lines are
  // numbered by clock cycle and go out through $display.
  integer cycle = 0, tc_count = 0;

  always @(posedge tc) tc_count <= tc_count + 1;

  always @(posedge clk) begin
    if (!config_ok)
      $display("jarim_cosim error: jarim_cosim.hex has no word %0d", config_missing);
    else
      $display("jarim_cosim %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
               cycle, rst_n, pd_q, tc_count, band, dac, dtc_ref, dtc_osc, gate, n,
               cnt_rstb, lock, cal_done, cal_fail, fallback, otw, dbt, code);
    // A bench that drives ngspice through a pipe reads each line as it comes.
    $fflush();
    cycle <= cycle + 1;
  end

endmodule
