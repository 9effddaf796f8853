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
  input  logic              pd_q,            // registered detector sample
  input  logic              skip_next,       // next sample is a post-gate sample
  input  logic signed [7:0] dbt,
  output logic [15:0]       code,
  output logic [9:0]        dac,
  output logic [4:0]        band_out,        // changes with the DAC code
  output logic              acquiring,
  output logic              on_rail,
  output logic              band_step
);

  // The accumulator has 10 guard bits, so DBT (1/128 of a sign) at the
  // smallest tracking gain (1/512 LSB) is not truncated, 6 fraction bits to
  // the modulator, 10 integer bits to the DAC and two bits above that catch
  // an overrun past either rail.
  localparam int WIDTH = 28;
  localparam logic [3:0] ACQUIRE_SHIFT = 4'd11;   // 4 LSB a sample

  logic [8:0] acquire_count;
  logic [3:0] rail_count;
  logic [4:0] band;

  assign acquiring = |acquire_count;

  // SAMPLE AND GAIN
  // Both possible increments are prepared ahead of the sample, and a gain or
  // DBT change reaches the accumulator three clocks after it is asked for.
  logic signed [9:0]       sample_early;
  logic signed [9:0]       sample_late;
  logic [3:0]              shift;
  logic signed [WIDTH-1:0] increment_early;
  logic signed [WIDTH-1:0] increment_late;

  assign sample_early = 10'sd128 + {{2{dbt[7]}}, dbt};    // ring slow, code up
  assign sample_late  = -10'sd128 + {{2{dbt[7]}}, dbt};   // ring fast, code down

  // The acquisition gain steps down to 1 and 1/4 LSB for its last 128
  // cycles, so tracking starts without the slew that 4 LSB leaves.
  always_comb begin
    if (acquire_count > 9'd128)
      shift = ACQUIRE_SHIFT;
    else if (acquire_count > 9'd64)
      shift = ACQUIRE_SHIFT - 4'd2;
    else if (acquiring)
      shift = ACQUIRE_SHIFT - 4'd4;
    else if (boost)
      shift = boost_shift;
    else
      shift = 4'd7 - {1'b0, gain};
  end

  // BALANCED DIGITS
  // The increment is cut into signed digits for the guard bits, the fraction
  // and the integer part, each within half its range, so a small increment of
  // either sign touches only the low parts. The other digits are also kept
  // less one and plus one (and two), so no carry needs a second adder.
  typedef struct packed {
    logic signed [9:0]  guard;
    logic signed [6:0]  fraction_less;
    logic signed [6:0]  fraction;
    logic signed [6:0]  fraction_more;
    logic signed [11:0] whole_less;
    logic signed [11:0] whole;
    logic signed [11:0] whole_more;
    logic signed [11:0] whole_more_two;
  } digits_t;

  function automatic digits_t split(input logic signed [WIDTH-1:0] value);
    logic signed [WIDTH-11:0] rest_fraction;
    logic signed [WIDTH-17:0] rest_whole;
    rest_fraction        = value[WIDTH-1:10] + {{(WIDTH-11){1'b0}}, value[9]};
    rest_whole           = rest_fraction[WIDTH-11:6] + {{(WIDTH-17){1'b0}}, rest_fraction[5]};
    split.guard          = value[9:0];
    split.fraction_less  = {rest_fraction[5], rest_fraction[5:0]} - 7'sd1;
    split.fraction       = {rest_fraction[5], rest_fraction[5:0]};
    split.fraction_more  = {rest_fraction[5], rest_fraction[5:0]} + 7'sd1;
    split.whole_less     = rest_whole - 12'sd1;
    split.whole          = rest_whole;
    split.whole_more     = rest_whole + 12'sd1;
    split.whole_more_two = rest_whole + 12'sd2;
  endfunction

  // A post-gate sample must not move the accumulator, so its digits are
  // cleared a clock ahead.
  digits_t digits_ring_slow;
  digits_t digits_ring_fast;
  digits_t digits_slow_next;
  digits_t digits_fast_next;
  logic signed [6:0] fraction_digit_slow;          // with the pending guard carry
  logic signed [6:0] fraction_digit_fast;

  assign digits_slow_next = skip_next ? split(28'sd0) : split(increment_early);
  assign digits_fast_next = skip_next ? split(28'sd0) : split(increment_late);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      increment_early  <= '0;
      increment_late   <= '0;
      digits_ring_slow <= '0;
      digits_ring_fast <= '0;
    end else begin
      increment_early  <= WIDTH'(sample_early) <<< shift;
      increment_late   <= WIDTH'(sample_late) <<< shift;
      digits_ring_slow <= digits_slow_next;
      digits_ring_fast <= digits_fast_next;
    end
  end

  // ACCUMULATOR
  // The guard bits pass their carry or borrow to the fraction a clock later,
  // which leaves the value short by at most 1/64 LSB for a clock. The
  // fraction, the modulator and the integer part are added at once, the
  // integer part as a choice of precomputed sums, so the DAC follows the
  // sample on the same clock.
  logic [9:0]        guard;
  logic [5:0]        fraction;
  logic [11:0]       whole;
  logic [5:0]        sigma_delta;

  // RAILS
  logic       over, under;
  logic [9:0] integer_code;
  logic [5:0] fraction_code;
  logic       rail_high, rail_low;

  assign under         = whole[11];
  assign over          = !whole[11] && whole[10];
  assign integer_code  = under ? 10'd0 : over ? 10'd1023 : whole[9:0];
  assign fraction_code = under ? 6'd0 : over ? 6'd63 : fraction;
  assign rail_high     = &integer_code;
  assign rail_low      = ~|integer_code;
  assign on_rail       = rail_high | rail_low;
  assign code          = {integer_code, fraction_code};

  // NEXT VALUE FOR EITHER SAMPLE
  // Both results are formed from registers and the sample picks one at the
  // flip-flop inputs.
  typedef struct packed {
    logic [9:0]        guard;
    logic signed [1:0] guard_carry;
    logic [5:0]        fraction;
    logic [11:0]       whole;
    logic [5:0]        sigma_delta;
    logic [9:0]        dac;
  } next_t;

  // Twelve-bit add as two six-bit halves, the upper half formed for both
  // carries, so the carry chain is six bits long.
  function automatic logic [11:0] add_whole(input logic [11:0] a, input logic [11:0] b);
    logic [6:0] low_sum;
    logic [5:0] high_sum;
    logic [5:0] high_sum_carry;
    low_sum        = {1'b0, a[5:0]} + {1'b0, b[5:0]};
    high_sum       = a[11:6] + b[11:6];
    high_sum_carry = a[11:6] + b[11:6] + 6'd1;
    add_whole      = {low_sum[6] ? high_sum_carry : high_sum, low_sum[5:0]};
  endfunction

  function automatic logic [9:0] dac_clamp(input logic [11:0] sum);
    dac_clamp = sum[11] ? 10'd0 : sum[10] ? 10'd1023 : sum[9:0];
  endfunction

  /* verilator lint_off UNUSEDSIGNAL */
  function automatic next_t advance(input digits_t step, input logic signed [6:0] fraction_digit,
                                    input logic [9:0] guard_now, input logic [5:0] fraction_now,
                                    input logic [11:0] whole_now, input logic [5:0] sigma_delta_now);
    logic signed [11:0] guard_sum;
    logic signed [7:0]  fraction_sum;   // fraction and its carry
    logic signed [8:0]  modulator_sum;  // modulator state plus the new fraction, and both carries
    logic [11:0]        whole_less;
    logic [11:0]        whole_same;
    logic [11:0]        whole_more;
    logic [11:0]        whole_more_two;
    logic [11:0]        whole_sum;

    guard_sum      = $signed({2'b00, guard_now}) + {{2{step.guard[9]}}, step.guard};
    fraction_sum   = $signed({2'b00, fraction_now}) + {fraction_digit[6], fraction_digit};
    modulator_sum  = $signed({3'b000, sigma_delta_now}) + $signed({3'b000, fraction_now})
                     + {{2{fraction_digit[6]}}, fraction_digit};

    // The fraction carries -1 to 1 into the integer part, the fraction and the
    // modulator together -1 to 2 into the DAC code. The carries only select.
    whole_less     = add_whole(whole_now, step.whole_less);
    whole_same     = add_whole(whole_now, step.whole);
    whole_more     = add_whole(whole_now, step.whole_more);
    whole_more_two = add_whole(whole_now, step.whole_more_two);
    case (fraction_sum[7:6])
      2'b11:   whole_sum = whole_less;
      2'b01:   whole_sum = whole_more;
      default: whole_sum = whole_same;
    endcase
    case (modulator_sum[8:6])
      3'b111:  advance.dac = dac_clamp(whole_less);
      3'b001:  advance.dac = dac_clamp(whole_more);
      3'b010:  advance.dac = dac_clamp(whole_more_two);
      default: advance.dac = dac_clamp(whole_same);
    endcase

    advance.guard       = guard_sum[9:0];
    advance.guard_carry = guard_sum[11:10];
    advance.fraction    = fraction_sum[5:0];
    advance.whole       = whole_sum;
    advance.sigma_delta = modulator_sum[5:0];
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  next_t next_ring_slow;
  next_t next_ring_fast;
  next_t next_value;

  assign next_ring_slow = advance(digits_ring_slow, fraction_digit_slow, guard, fraction, whole, sigma_delta);
  assign next_ring_fast = advance(digits_ring_fast, fraction_digit_fast, guard, fraction, whole, sigma_delta);

  // FRACTION DIGIT WITH THE GUARD CARRY
  // The guard carry that the next clock's fraction takes is known on this
  // clock, so the fraction digit is picked with it a clock ahead.
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic signed [6:0] with_carry(input digits_t step, input logic signed [1:0] carry);
    with_carry = (carry < 0) ? step.fraction_less : (carry == 2'sd1) ? step.fraction_more : step.fraction;
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  assign next_value = pd_q ? next_ring_fast : next_ring_slow;

  // BAND STEP
  // The new band starts at a code taken from the ring bench's band lines at
  // the tt, slow and fast corners, the code that keeps the frequency within
  // -0.5 to +1 % of the one before the step at every corner where that can
  // be done, and otherwise comes nearest to it. The band ratios move too much
  // between corners for one band law, and a ratio of two search counts is
  // good only to 2/(16 N) of the frequency, more than that window.
  // tests/test_logic.py builds the table from those lines.
  function automatic logic [9:0] code_after_step_down(input logic [4:0] from_band);
    case (from_band)
      5'd1:  return 10'd510;
      5'd2:  return 10'd504;
      5'd3:  return 10'd598;
      5'd4:  return 10'd569;
      5'd5:  return 10'd673;
      5'd6:  return 10'd670;
      5'd7:  return 10'd730;
      5'd8:  return 10'd692;
      5'd9:  return 10'd773;
      5'd10: return 10'd769;
      5'd11: return 10'd809;
      5'd12: return 10'd787;
      5'd13: return 10'd835;
      5'd14: return 10'd824;
      5'd15: return 10'd856;
      5'd16: return 10'd804;
      5'd17: return 10'd871;
      5'd18: return 10'd866;
      5'd19: return 10'd884;
      5'd20: return 10'd869;
      5'd21: return 10'd895;
      5'd22: return 10'd889;
      5'd23: return 10'd906;
      5'd24: return 10'd885;
      5'd25: return 10'd912;
      5'd26: return 10'd914;
      5'd27: return 10'd923;
      5'd28: return 10'd907;
      5'd29: return 10'd932;
      5'd30: return 10'd921;
      5'd31: return 10'd938;
      default: return 10'd1023;
    endcase
  endfunction

  function automatic logic [9:0] code_after_step_up(input logic [4:0] from_band);
    case (from_band)
      5'd0:  return 10'd530;
      5'd1:  return 10'd522;
      5'd2:  return 10'd419;
      5'd3:  return 10'd437;
      5'd4:  return 10'd328;
      5'd5:  return 10'd332;
      5'd6:  return 10'd266;
      5'd7:  return 10'd301;
      5'd8:  return 10'd228;
      5'd9:  return 10'd230;
      5'd10: return 10'd193;
      5'd11: return 10'd214;
      5'd12: return 10'd170;
      5'd13: return 10'd169;
      5'd14: return 10'd158;
      5'd15: return 10'd188;
      5'd16: return 10'd138;
      5'd17: return 10'd143;
      5'd18: return 10'd122;
      5'd19: return 10'd136;
      5'd20: return 10'd118;
      5'd21: return 10'd119;
      5'd22: return 10'd106;
      5'd23: return 10'd129;
      5'd24: return 10'd99;
      5'd25: return 10'd102;
      5'd26: return 10'd88;
      5'd27: return 10'd107;
      5'd28: return 10'd85;
      5'd29: return 10'd92;
      5'd30: return 10'd83;
      default: return 10'd0;
    endcase
  endfunction

  logic step_down, step_up;

  assign step_down = (rail_count == 4'd15) && rail_high && (band != 5'd0);
  assign step_up   = (rail_count == 4'd15) && rail_low && (band != 5'd31);

  logic [4:0] band_next;

  assign band_next = step_down ? band - 5'd1 : step_up ? band + 5'd1 : band;

  // RELOAD
  // A band step or an overrun past a rail reloads the accumulator a clock
  // after it is seen, which keeps the rail test out of the adder paths. The
  // two bits above the code take the overrun meanwhile. The codes of equal
  // frequency are looked up a clock ahead, since the band changes only on a
  // step.
  logic       reload;
  logic [4:0] reload_band;
  logic [9:0] reload_code;
  logic [5:0] reload_fraction;
  logic [9:0] code_down;
  logic [9:0] code_up;

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      guard               <= '0;
      fraction            <= '0;
      whole               <= '0;
      sigma_delta         <= '0;
      band                <= '0;
      band_out            <= '0;
      dac                 <= '0;
      rail_count          <= '0;
      acquire_count       <= '0;
      band_step           <= 1'b0;
      code_down           <= '0;
      code_up             <= '0;
      reload              <= 1'b0;
      reload_band         <= '0;
      reload_code         <= '0;
      reload_fraction     <= '0;
      fraction_digit_slow <= '0;
      fraction_digit_fast <= '0;
    end else if (load) begin
      guard               <= '0;
      fraction            <= code_load[5:0];
      whole               <= {2'b00, code_load[15:6]};
      sigma_delta         <= '0;
      band                <= band_load;
      band_out            <= band_load;
      dac                 <= code_load[15:6];
      rail_count          <= '0;
      acquire_count       <= acquire_start ? 9'd256 : 9'd0;
      band_step           <= 1'b0;
      code_down           <= code_after_step_down(band_load);
      code_up             <= code_after_step_up(band_load);
      reload              <= 1'b0;
      reload_band         <= band_load;
      reload_code         <= '0;
      reload_fraction     <= '0;
      fraction_digit_slow <= digits_slow_next.fraction;
      fraction_digit_fast <= digits_fast_next.fraction;
    end else begin
      code_down <= code_after_step_down(band);
      code_up   <= code_after_step_up(band);

      reload          <= !reload && (step_down || step_up || over || under);
      reload_band     <= band_next;
      reload_code     <= step_down ? code_down : step_up ? code_up : over ? 10'd1023 : 10'd0;
      reload_fraction <= (!step_down && !step_up && over) ? 6'd63 : 6'd0;

      if (reload) begin
        guard               <= '0;
        fraction            <= reload_fraction;
        whole               <= {2'b00, reload_code};
        dac                 <= reload_code;
        fraction_digit_slow <= digits_slow_next.fraction;
        fraction_digit_fast <= digits_fast_next.fraction;
      end else begin
        guard               <= next_value.guard;
        fraction            <= next_value.fraction;
        whole               <= next_value.whole;
        dac                 <= next_value.dac;
        fraction_digit_slow <= with_carry(digits_slow_next, next_value.guard_carry);
        fraction_digit_fast <= with_carry(digits_fast_next, next_value.guard_carry);
      end
      sigma_delta <= next_value.sigma_delta;

      if (reload) begin
        band     <= reload_band;
        band_out <= reload_band;
      end
      band_step <= step_down | step_up;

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
