// Register block on a plain synchronous port, with reset values from tie-off inputs.
module registers (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              reg_write,
  input  logic [3:0]        reg_address,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0]       reg_write_data,      // upper byte unused
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0]       reg_read_data,

  input  logic              reset_enable,
  input  logic              reset_cal_enable,
  input  logic [2:0]        reset_ndiv,
  input  logic signed [7:0] reset_otw_preset,
  input  logic [2:0]        reset_gain,

  input  logic              lock,
  input  logic              cal_done,
  input  logic              cal_fail,
  input  logic              fallback,
  input  logic              searching,
  input  logic [4:0]        band,
  input  logic signed [7:0] otw,
  input  logic signed [7:0] dbt,
  input  logic [15:0]       code,

  output logic              enable,
  output logic              cal_enable,
  output logic              restart,       // one cycle
  output logic [2:0]        ndiv,
  output logic signed [7:0] otw_preset,
  output logic [2:0]        gain
);

  localparam logic [3:0] CTRL       = 4'd0;
  localparam logic [3:0] NDIV       = 4'd1;
  localparam logic [3:0] OTW_PRESET = 4'd2;
  localparam logic [3:0] GAIN       = 4'd3;
  localparam logic [3:0] STATUS     = 4'd4;
  localparam logic [3:0] BAND       = 4'd5;
  localparam logic [3:0] OTW        = 4'd6;
  localparam logic [3:0] DBT        = 4'd7;
  localparam logic [3:0] CODE       = 4'd8;

  // WRITABLE FIELDS
  // A field follows its tie-off until the register is first written.
  logic              ctrl_written, ndiv_written, otw_preset_written, gain_written;
  logic [1:0]        ctrl_value;
  logic [2:0]        ndiv_value;
  logic signed [7:0] otw_preset_value;
  logic [2:0]        gain_value;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_written       <= 1'b0;
      ndiv_written       <= 1'b0;
      otw_preset_written <= 1'b0;
      gain_written       <= 1'b0;
      ctrl_value         <= '0;
      ndiv_value         <= '0;
      otw_preset_value   <= '0;
      gain_value         <= '0;
      restart            <= 1'b0;
    end else begin
      restart <= reg_write && (reg_address == CTRL) && reg_write_data[2];

      if (reg_write) begin
        case (reg_address)
          CTRL: begin
            ctrl_written <= 1'b1;
            ctrl_value   <= reg_write_data[1:0];
          end
          NDIV: begin
            ndiv_written <= 1'b1;
            ndiv_value   <= reg_write_data[2:0];
          end
          OTW_PRESET: begin
            otw_preset_written <= 1'b1;
            otw_preset_value   <= reg_write_data[7:0];
          end
          GAIN: begin
            gain_written <= 1'b1;
            gain_value   <= reg_write_data[2:0];
          end
          default: ;
        endcase
      end
    end
  end

  logic [2:0] ndiv_raw;

  assign enable     = ctrl_written ? ctrl_value[0] : reset_enable;
  assign cal_enable = ctrl_written ? ctrl_value[1] : reset_cal_enable;
  assign ndiv_raw   = ndiv_written ? ndiv_value : reset_ndiv;
  assign ndiv       = ndiv_raw[2] ? ndiv_raw : 3'd4;
  assign otw_preset = otw_preset_written ? otw_preset_value : reset_otw_preset;
  assign gain       = gain_written ? gain_value : reset_gain;

  // READ
  // The read-only registers are copies taken on every clock, so the read
  // path is only the address multiplexer. A read shows them one clock late.
  logic [4:0]  status_copy;
  logic [4:0]  band_copy;
  logic [7:0]  otw_copy;
  logic [7:0]  dbt_copy;
  logic [15:0] code_copy;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      status_copy <= '0;
      band_copy   <= '0;
      otw_copy    <= '0;
      dbt_copy    <= '0;
      code_copy   <= '0;
    end else begin
      status_copy <= {searching, fallback, cal_fail, cal_done, lock};
      band_copy   <= band;
      otw_copy    <= otw;
      dbt_copy    <= dbt;
      code_copy   <= code;
    end
  end

  always_comb begin
    case (reg_address)
      CTRL:       reg_read_data = {14'd0, cal_enable, enable};
      NDIV:       reg_read_data = {13'd0, ndiv};
      OTW_PRESET: reg_read_data = {8'd0, otw_preset};
      GAIN:       reg_read_data = {13'd0, gain};
      STATUS:     reg_read_data = {11'd0, status_copy};
      BAND:       reg_read_data = {11'd0, band_copy};
      OTW:        reg_read_data = {8'd0, otw_copy};
      DBT:        reg_read_data = {8'd0, dbt_copy};
      CODE:       reg_read_data = code_copy;
      default:    reg_read_data = '0;
    endcase
  end

endmodule
