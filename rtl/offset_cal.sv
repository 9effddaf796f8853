// Two-step offset calibration on the post-gate detector sample, with the return to the preset OTW.
module offset_cal (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,            // hold at the start codes, clear cal_fail
  input  logic signed [7:0] otw_load,
  input  logic signed [7:0] dbt_load,
  input  logic signed [7:0] otw_preset,
  input  logic              clear_dbt,
  input  logic              step_one,
  input  logic              step_two,
  input  logic              returning,
  input  logic              pd_q,            // registered detector sample
  output logic              gate,
  output logic              post_gate,       // pd_q is a post-gate sample
  output logic              gate_before,     // post_gate a clock ahead
  output logic signed [7:0] otw,
  output logic signed [7:0] dbt,
  output logic              holdoff,
  output logic              boost,
  output logic [3:0]        boost_shift,     // gain as a shift of the sign
  output logic              step_one_finished,
  output logic              step_two_finished,
  output logic              returned,
  output logic              cal_fail
);

  localparam logic [7:0]         LFSR_SEED        = 8'hB5;
  localparam logic [4:0]         HOLDOFF          = 5'd26;       // 2 to reach the gain, 12 boosted, 12 at tracking gain
  localparam logic [4:0]         HOLDOFF_TRACK    = 5'd14;
  localparam logic signed [8:0]  OTW_END          = 9'sd127;     // usable end, either sign
  localparam logic [5:0]         STEP_TWO_SAMPLES = 6'd32;
  localparam logic signed [15:0] DBT_END          = 16'sd12288;  // 96 with 7 fraction bits

  logic [7:0]        lfsr;
  logic              move_pending;   // move decided
  logic              move_apply;     // target formed, applied next clock
  logic [3:0]        interval;
  logic [4:0]        holdoff_count;
  logic signed [3:0] votes;
  logic [1:0]        vote_count;
  logic [1:0]        step_log;       // step one move of 1 << step_log codes
  logic [1:0]        reversals;
  logic              last_up;
  logic              have_direction;
  logic [5:0]        step_two_count;
  logic signed [14:0] dbt_accumulator; // 7 fraction bits

  assign dbt      = dbt_accumulator[14:7];
  assign returned = returning && !holdoff && (otw == otw_preset);

  // HOLD-OFF GAIN
  // The boost starts at a quarter of the move (in codes) LSB a sample and
  // halves every 3 cycles. It slews the move even at half the nominal fine
  // gain, and what dither it leaves is well below one code.
  logic [3:0] boost_start;
  logic [1:0] boost_stage;

  assign holdoff     = (|holdoff_count) || move_pending || move_apply;
  assign boost       = holdoff_count > HOLDOFF_TRACK;
  assign boost_stage = (holdoff_count > 5'd23) ? 2'd0 :
                       (holdoff_count > 5'd20) ? 2'd1 :
                       (holdoff_count > 5'd17) ? 2'd2 : 2'd3;
  assign boost_shift = boost_start - {2'b00, boost_stage};

  // GATE SEQUENCE
  logic       gating;
  logic       gate_now;
  logic       lfsr_feedback;
  logic [3:0] next_interval;

  assign gating        = (step_one && !step_one_finished && !cal_fail) || (step_two && !step_two_finished);
  assign gate_now      = gating && !holdoff && (interval == 4'd0);
  assign lfsr_feedback = lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3];
  assign next_interval = 4'd5 + {2'b00, lfsr[1:0]} + {3'b000, lfsr[2]};   // 6 to 10 cycles apart

  // POST-GATE SAMPLE
  // The post-gate sample carries twice the period error less the offset,
  // so at lock pd_q = 1 there means the effective offset is positive and
  // the reference side needs more delay (OTW up).
  logic              sample_valid;
  logic signed [3:0] votes_next;
  logic              decide;
  logic              tie;
  logic              up;
  logic              reversal;
  logic              freeze;

  assign sample_valid = post_gate && !holdoff;
  assign votes_next   = votes + (pd_q ? 4'sd1 : -4'sd1);
  assign decide       = step_one && !step_one_finished && !cal_fail && sample_valid && (vote_count == 2'd3);
  assign tie          = (votes_next == 4'sd0);
  assign up           = (votes_next > 4'sd0);
  assign reversal     = tie || (have_direction && (up != last_up));
  assign freeze       = decide && reversal && (reversals == 2'd3);

  // OTW MOVES
  // A move is decided on one clock, its target is formed on the next and
  // tested and applied on the third, which keeps the vote, the add and the
  // end test in separate paths.
  logic signed [8:0] move_pending_size;
  logic              move_pending_return;
  logic [3:0]        move_pending_shift;
  logic              move_apply_return;
  logic signed [8:0] return_distance;
  logic [1:0]        move_log;
  logic [3:0]        move_size;
  logic [3:0]        return_size;
  logic              step_one_move;
  logic              return_move;

  assign move_log      = (reversal && step_log != 2'd0) ? step_log - 2'd1 : step_log;
  assign move_size     = 4'd1 << move_log;
  assign step_one_move = decide && !freeze && !tie;

  assign return_size = (return_distance > 9'sd8)  ? 4'd8 :
                       (return_distance < -9'sd8) ? 4'd8 :
                       (return_distance < 0) ? 4'(-return_distance) : 4'(return_distance);
  assign return_move = returning && !holdoff && (return_distance != 9'sd0);

  logic signed [8:0] move;

  assign move = return_move ? ((return_distance < 0) ? -$signed({5'd0, return_size}) : $signed({5'd0, return_size}))
                            : (up ? $signed({5'd0, move_size}) : -$signed({5'd0, move_size}));

  logic [3:0] hold_size;
  logic [3:0] hold_shift;

  assign hold_size  = return_move ? return_size : move_size;
  assign hold_shift = (hold_size > 4'd4) ? 4'd10 :
                      (hold_size > 4'd2) ? 4'd9 :
                      (hold_size > 4'd1) ? 4'd8 : 4'd7;

  logic signed [8:0] otw_target;
  logic              otw_at_end;

  assign otw_at_end = (otw_target >= OTW_END) || (otw_target <= -OTW_END);

  // STEP TWO
  // The sample, the two halves of the sum and the clamp take a clock each.
  // Post-gate samples come at least six clocks apart, so this costs nothing.
  logic signed [9:0]  dbt_sample;
  logic               dbt_sampled;
  logic signed [15:0] dbt_sum;
  logic [8:0]         dbt_sum_low;
  logic signed [6:0]  dbt_high_step;
  logic               dbt_update;
  logic               dbt_added;
  logic               dbt_pending;

  assign dbt_update = step_two && !step_two_finished && sample_valid;

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr                <= LFSR_SEED;
      interval            <= 4'd5;
      gate                <= 1'b0;
      gate_before         <= 1'b0;
      post_gate           <= 1'b0;
      otw                 <= '0;
      dbt_accumulator     <= '0;
      holdoff_count       <= '0;
      boost_start         <= 4'd10;
      move_pending        <= 1'b0;
      move_pending_size   <= '0;
      move_pending_return <= 1'b0;
      move_pending_shift  <= '0;
      move_apply          <= 1'b0;
      move_apply_return   <= 1'b0;
      otw_target          <= '0;
      return_distance     <= '0;
      votes               <= '0;
      vote_count          <= '0;
      step_log            <= 2'd3;
      reversals           <= '0;
      last_up             <= 1'b0;
      have_direction      <= 1'b0;
      step_one_finished   <= 1'b0;
      step_two_count      <= '0;
      step_two_finished   <= 1'b0;
      cal_fail            <= 1'b0;
      dbt_sample          <= '0;
      dbt_sampled         <= 1'b0;
      dbt_sum             <= '0;
      dbt_sum_low         <= '0;
      dbt_high_step       <= '0;
      dbt_added           <= 1'b0;
      dbt_pending         <= 1'b0;
    end else if (load) begin
      lfsr                <= LFSR_SEED;
      interval            <= 4'd5;
      gate                <= 1'b0;
      gate_before         <= 1'b0;
      post_gate           <= 1'b0;
      otw                 <= otw_load;
      dbt_accumulator     <= {dbt_load, 7'd0};
      holdoff_count       <= '0;
      boost_start         <= 4'd10;
      move_pending        <= 1'b0;
      move_pending_size   <= '0;
      move_pending_return <= 1'b0;
      move_pending_shift  <= '0;
      move_apply          <= 1'b0;
      move_apply_return   <= 1'b0;
      otw_target          <= '0;
      return_distance     <= '0;
      votes               <= '0;
      vote_count          <= '0;
      step_log            <= 2'd3;
      reversals           <= '0;
      last_up             <= 1'b0;
      have_direction      <= 1'b0;
      step_one_finished   <= 1'b0;
      step_two_count      <= '0;
      step_two_finished   <= 1'b0;
      cal_fail            <= 1'b0;
      dbt_sample          <= '0;
      dbt_sampled         <= 1'b0;
      dbt_sum             <= '0;
      dbt_sum_low         <= '0;
      dbt_high_step       <= '0;
      dbt_added           <= 1'b0;
      dbt_pending         <= 1'b0;
    end else begin
      gate        <= gate_now;
      gate_before <= gate;
      post_gate   <= gate_before;

      if (gate_now) begin
        interval <= next_interval;
        lfsr     <= {lfsr[6:0], lfsr_feedback};
      end else if (gating && !holdoff && interval != 4'd0) begin
        interval <= interval - 4'd1;
      end

      if (|holdoff_count)
        holdoff_count <= holdoff_count - 5'd1;

      // Step one search
      if (!step_one) begin
        votes             <= '0;
        vote_count        <= '0;
        step_log          <= 2'd3;
        reversals         <= '0;
        have_direction    <= 1'b0;
        step_one_finished <= 1'b0;
      end else if (!step_one_finished && !cal_fail && sample_valid) begin
        if (vote_count != 2'd3) begin
          votes      <= votes_next;
          vote_count <= vote_count + 2'd1;
        end else begin
          votes      <= '0;
          vote_count <= '0;
          if (freeze) begin
            step_one_finished <= 1'b1;
          end else begin
            if (reversal) begin
              reversals <= reversals + 2'd1;
              step_log  <= move_log;
            end
            if (!tie) begin
              last_up        <= up;
              have_direction <= 1'b1;
            end
          end
        end
      end

      return_distance     <= {otw_preset[7], otw_preset} - {otw[7], otw};
      move_pending        <= step_one_move || return_move;
      move_pending_size   <= move;
      move_pending_return <= return_move;
      move_pending_shift  <= hold_shift;
      move_apply          <= move_pending;
      move_apply_return   <= move_pending_return;
      otw_target          <= {otw[7], otw} + move_pending_size;

      // The hold-off starts a clock before the move reaches the DTCs, because
      // the integral path takes a gain change three clocks after it is asked
      // for and the first sample that sees the move two clocks after it.
      if (move_pending) begin
        holdoff_count <= HOLDOFF;
        boost_start   <= move_pending_shift;
      end

      if (move_apply) begin
        if (otw_at_end && !move_apply_return) begin
          otw      <= (otw_target > 0) ? OTW_END[7:0] : -OTW_END[7:0];
          cal_fail <= 1'b1;
        end else begin
          otw <= otw_target[7:0];
        end
      end

      // Step two loop
      if (!step_two) begin
        step_two_count    <= '0;
        step_two_finished <= 1'b0;
      end else if (dbt_update) begin
        step_two_count <= step_two_count + 6'd1;
        if (step_two_count == STEP_TWO_SAMPLES - 6'd1)
          step_two_finished <= 1'b1;
      end

      dbt_sample    <= (pd_q ? -10'sd128 : 10'sd128) + {{2{dbt[7]}}, dbt};
      dbt_sampled   <= dbt_update;
      dbt_sum_low   <= {1'b0, dbt_accumulator[7:0]} + {1'b0, dbt_sample[5:0], 2'b00};
      dbt_high_step <= {{3{dbt_sample[9]}}, dbt_sample[9:6]};
      dbt_added     <= dbt_sampled;
      dbt_sum       <= {{dbt_accumulator[14], dbt_accumulator[14:8]} + {dbt_high_step[6], dbt_high_step}
                        + {7'd0, dbt_sum_low[8]}, dbt_sum_low[7:0]};
      dbt_pending   <= dbt_added && step_two;

      if (dbt_pending) begin
        if (dbt_sum > DBT_END)
          dbt_accumulator <= DBT_END[14:0];
        else if (dbt_sum < -DBT_END)
          dbt_accumulator <= -DBT_END[14:0];
        else
          dbt_accumulator <= dbt_sum[14:0];
      end

      if (returning || clear_dbt)
        dbt_accumulator <= '0;
    end
  end

endmodule
