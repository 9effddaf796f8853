// Integral path of the loop, with the delta-sigma DAC drive and band stepping on a rail.
module integral_path (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,            // hold at the start codes
  input  logic [15:0]       code_load,
  input  logic [4:0]        band_load,
  input  logic              acquire_start,
  input  logic              boost,           // hold-off gain after an OTW move
  input  logic [3:0]        boost_shift,
  input  logic [2:0]        gain,
  input  logic              pd_q,
  input  logic              skip,            // post-gate sample
  input  logic signed [7:0] dbt,
  output logic [15:0]       code,
  output logic [9:0]        dac,
  output logic [4:0]        band,
  output logic              acquiring,
  output logic              on_rail,
  output logic              band_step
);

  // Ten guard bits below the code keep DBT (1/128 of a sign) and the
  // smallest tracking gain (1/512 LSB) from being truncated.
  localparam int GUARD = 10;
  localparam int WIDTH = 16 + GUARD;
  localparam logic [3:0] ACQUIRE_SHIFT = 4'd11;   // 4 LSB a sample

  logic [WIDTH-1:0] accumulator;
  logic [8:0]       acquire_count;
  logic [5:0]       sigma_delta;
  logic [3:0]       rail_count;

  assign code      = accumulator[WIDTH-1:GUARD];
  assign acquiring = |acquire_count;

  // RAILS
  logic [9:0] integer_code;
  logic       rail_high, rail_low;

  assign integer_code = accumulator[WIDTH-1 -: 10];
  assign rail_high    = &integer_code;
  assign rail_low     = ~|integer_code;
  assign on_rail      = rail_high | rail_low;

  // SAMPLE AND GAIN
  logic signed [9:0]       sample;
  logic [3:0]              shift;
  logic signed [WIDTH+1:0] increment;
  logic signed [WIDTH+1:0] sum;
  logic [WIDTH-1:0]        accumulated;

  assign sample = (pd_q ? -10'sd128 : 10'sd128) + {{2{dbt[7]}}, dbt};

  always_comb begin
    if (acquiring)
      shift = ACQUIRE_SHIFT;
    else if (boost)
      shift = boost_shift;
    else
      shift = 4'd7 - {1'b0, gain};
  end

  assign increment = skip ? '0 : ({{(WIDTH-8){sample[9]}}, sample} <<< shift);
  assign sum       = $signed({2'b00, accumulator}) + increment;

  logic [WIDTH-1:0] sum_low;

  assign sum_low     = sum[WIDTH-1:0];
  assign accumulated = (sum < 0) ? '0 : (sum > $signed({2'b00, {WIDTH{1'b1}}})) ? '1 : sum_low;

  // BAND STEP
  // The new band starts at the code of equal frequency, rounded to the
  // faster side, from the nominal band law (f(0)/f(31) = 5.4, capacitance
  // linear in the code) and a DAC LSB of 0.019 % of frequency.
  function automatic logic [9:0] code_after_step_down(input logic [4:0] from_band);
    case (from_band)
      5'd1:  return 10'd306;
      5'd2:  return 10'd385;
      5'd3:  return 10'd449;
      5'd4:  return 10'd501;
      5'd5:  return 10'd544;
      5'd6:  return 10'd581;
      5'd7:  return 10'd612;
      5'd8:  return 10'd640;
      5'd9:  return 10'd664;
      5'd10: return 10'd685;
      5'd11: return 10'd704;
      5'd12: return 10'd720;
      5'd13: return 10'd735;
      5'd14: return 10'd749;
      5'd15: return 10'd762;
      5'd16: return 10'd773;
      5'd17: return 10'd783;
      5'd18: return 10'd793;
      5'd19: return 10'd802;
      5'd20: return 10'd810;
      5'd21: return 10'd818;
      5'd22: return 10'd825;
      5'd23: return 10'd831;
      5'd24: return 10'd838;
      5'd25: return 10'd843;
      5'd26: return 10'd849;
      5'd27: return 10'd854;
      5'd28: return 10'd859;
      5'd29: return 10'd863;
      5'd30: return 10'd868;
      5'd31: return 10'd872;
      default: return 10'd1023;
    endcase
  endfunction

  function automatic logic [9:0] code_after_step_up(input logic [4:0] from_band);
    case (from_band)
      5'd0:  return 10'd675;
      5'd1:  return 10'd591;
      5'd2:  return 10'd526;
      5'd3:  return 10'd473;
      5'd4:  return 10'd431;
      5'd5:  return 10'd395;
      5'd6:  return 10'd365;
      5'd7:  return 10'd339;
      5'd8:  return 10'd316;
      5'd9:  return 10'd297;
      5'd10: return 10'd279;
      5'd11: return 10'd264;
      5'd12: return 10'd250;
      5'd13: return 10'd238;
      5'd14: return 10'd226;
      5'd15: return 10'd216;
      5'd16: return 10'd207;
      5'd17: return 10'd198;
      5'd18: return 10'd190;
      5'd19: return 10'd183;
      5'd20: return 10'd176;
      5'd21: return 10'd170;
      5'd22: return 10'd164;
      5'd23: return 10'd159;
      5'd24: return 10'd154;
      5'd25: return 10'd149;
      5'd26: return 10'd144;
      5'd27: return 10'd140;
      5'd28: return 10'd136;
      5'd29: return 10'd132;
      5'd30: return 10'd129;
      default: return 10'd0;
    endcase
  endfunction

  logic             step_down, step_up;
  logic [WIDTH-1:0] accumulator_next;
  logic [4:0]       band_next;

  assign step_down = (rail_count == 4'd15) && rail_high && (band != 5'd0);
  assign step_up   = (rail_count == 4'd15) && rail_low && (band != 5'd31);

  always_comb begin
    accumulator_next = accumulated;
    band_next        = band;
    if (step_down) begin
      accumulator_next = {code_after_step_down(band), 16'd0};
      band_next        = band - 5'd1;
    end else if (step_up) begin
      accumulator_next = {code_after_step_up(band), 16'd0};
      band_next        = band + 5'd1;
    end
  end

  // DELTA-SIGMA ONTO THE DAC LSB
  logic [6:0] sigma_delta_sum;
  logic [9:0] integer_next;

  assign sigma_delta_sum = {1'b0, sigma_delta} + {1'b0, accumulator_next[GUARD +: 6]};
  assign integer_next    = accumulator_next[WIDTH-1 -: 10];

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator   <= '0;
      band          <= '0;
      dac           <= '0;
      sigma_delta   <= '0;
      rail_count    <= '0;
      acquire_count <= '0;
      band_step     <= 1'b0;
    end else if (load) begin
      accumulator   <= {code_load, {GUARD{1'b0}}};
      band          <= band_load;
      dac           <= code_load[15:6];
      sigma_delta   <= '0;
      rail_count    <= '0;
      acquire_count <= acquire_start ? 9'd256 : 9'd0;
      band_step     <= 1'b0;
    end else begin
      accumulator <= accumulator_next;
      band        <= band_next;
      sigma_delta <= sigma_delta_sum[5:0];
      dac         <= (&integer_next) ? integer_next : integer_next + {9'd0, sigma_delta_sum[6]};
      band_step   <= step_down | step_up;

      if (!on_rail || step_down || step_up)
        rail_count <= '0;
      else if (rail_count != 4'd15)
        rail_count <= rail_count + 4'd1;

      if (acquire_start)
        acquire_count <= 9'd256;
      else if (acquiring)
        acquire_count <= acquire_count - 9'd1;
    end
  end

endmodule
