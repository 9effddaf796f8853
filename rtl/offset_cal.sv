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
  input  logic              resume,          // step one starts at one code on the kept OTW and DBT
  input  logic              pd_q,            // registered detector sample
  output logic              gate,
  output logic              post_gate,       // pd_q is a post-gate sample
  output logic              gate_before,     // post_gate a clock ahead
  output logic signed [7:0] otw,
  output logic signed [7:0] dbt,
  output logic              holdoff,
  output logic              settling,        // loss-of-lock tests masked while the loop settles
  output logic              boost,
  output logic [3:0]        boost_shift,     // gain as a shift of the sign
  output logic              step_one_finished,
  output logic              step_two_finished,
  output logic              returned,
  output logic              cal_fail
);

  localparam logic [7:0]         LFSR_SEED        = 8'hB5;
  localparam logic [2:0]         FIRST_STEP       = 3'd6;        // 7.4 ps at 1.23 ps a code, 8.1 ps at 1.35
  // p = 0.63 one code off (1.23 ps against 3.6 ps rms): 16 % wrong there after 8 samples, 9 at balance, 3 far off
  localparam logic signed [10:0] VOTE_END         = 11'sd384;    // 3 signs
  localparam logic [3:0]         GAIN_LAG         = 4'd2;
  localparam logic [3:0]         SETTLE_SAMPLES   = 4'd8;
  localparam logic signed [11:0] SETTLE_BOUND     = 12'sd512;    // 4 signs
  localparam logic signed [8:0]  OTW_END          = 9'sd127;     // usable end, either sign
  localparam logic [5:0]         STEP_TWO_SAMPLES = 6'd32;
  // Once a reversal has bracketed the balance (or from the start of a resumed step one, which
  // moves a code at a time), step one ends after 48 counted samples even without its reversal at
  // one code. That bounds its time near the balance, where a sum of three takes 9 samples on
  // average and one in six points the wrong way. Before the first reversal the moves run to the
  // balance or to the end of OTW, which sets cal_fail.
  localparam logic [6:0]         NEAR_SAMPLES     = 7'd48;
  localparam logic signed [15:0] DBT_END          = 16'sd12288;  // 96 with 7 fraction bits

  logic [7:0]         lfsr;
  logic               move_pending;   // move decided
  logic               move_apply;     // target formed, applied next clock
  logic [3:0]         interval;
  logic [3:0]         holdoff_count;
  logic signed [10:0] votes;          // 1/128 of a sign
  logic [2:0]         step_size;
  logic               last_up;
  logic               have_direction;
  logic [5:0]         step_two_count;
  logic [6:0]         near_count;      // samples counted since the balance was bracketed
  logic signed [14:0] dbt_accumulator; // 7 fraction bits

  assign dbt = dbt_accumulator[14:7];

  // HOLD-OFF GAIN
  // The boost starts at a quarter of the move (in codes) LSB a sample and
  // halves every 3 cycles down to 1/4 LSB, so a larger move takes more
  // stages. The count ends two cycles after the boost, when its last sample
  // has reached the accumulator.
  assign holdoff     = (|holdoff_count) || move_pending || move_apply;
  assign boost       = holdoff_count > GAIN_LAG;
  assign boost_shift = (holdoff_count > 4'd11) ? 4'd10 :
                       (holdoff_count > 4'd8)  ? 4'd9 :
                       (holdoff_count > 4'd5)  ? 4'd8 : 4'd7;

  // SETTLE CONDITION
  // After a move, and on entering a step, gating waits for 8 samples in a row
  // whose sum of sign plus DBT stays within 4 signs. A sum that leaves the
  // bound starts the count again. Loss of lock is not masked meanwhile.
  logic               calibrating;
  logic signed [9:0]  dbt_sample;     // sign plus DBT, also the step-two sample
  logic               settled;
  logic [3:0]         settle_count;
  logic signed [11:0] settle_sum;
  logic               settle_sampled;
  logic signed [11:0] settle_next;
  logic               settle_out;

  assign calibrating = step_one || step_two || returning;

  // SETTLE MASK
  // The boost of a hold-off can leave the loop a few LSB past its new code,
  // since the detector sees the DAC some three samples late, and the tracking
  // gain of 1/32 LSB then takes up to about a hundred samples to take it back.
  // A run of one sign that long would drop lock and restart the search for
  // lock. So after a hold-off, and when a step starts, the loss-of-lock tests
  // stay masked until the settle count has passed, for at most 127 cycles;
  // a loop that has not settled by then loses lock.
  localparam logic [6:0] SETTLE_MASK_CYCLES = 7'd127;
  logic [6:0] unsettled_cycles;

  assign settling = calibrating && !settled && (unsettled_cycles != SETTLE_MASK_CYCLES);
  assign settle_next = settle_sum + {{2{dbt_sample[9]}}, dbt_sample};
  assign settle_out  = (settle_next > SETTLE_BOUND) || (settle_next < -SETTLE_BOUND);

  // GATE SEQUENCE
  // The interval also runs during a hold-off, so the first gate after a
  // move comes as soon as the loop has settled.
  logic       gating;
  logic       gate_now;
  logic       lfsr_feedback;
  logic [3:0] next_interval;

  assign gating        = (step_one && !step_one_finished && !cal_fail) || (step_two && !step_two_finished);
  assign gate_now      = gating && !holdoff && settled && (interval == 4'd0);
  assign lfsr_feedback = lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3];
  assign next_interval = 4'd4 + {2'b00, lfsr[1:0]} + {3'b000, lfsr[2]};   // 5 to 9 cycles apart

  // POST-GATE SAMPLE
  // The post-gate sample carries twice the period error less the offset,
  // so at lock pd_q = 1 there means the effective offset is positive and
  // the reference side needs more delay (OTW up). A kept DBT balances the
  // post-gate signs at -DBT/128, as step two left them, so a vote is the
  // sign less DBT.
  logic               sample_valid;
  logic               vote_up;
  logic signed [10:0] vote_rise;
  logic signed [10:0] vote_fall;
  logic signed [10:0] votes_up;
  logic signed [10:0] votes_down;
  logic signed [10:0] votes_next;
  logic               counting;
  logic               decide;
  logic               reversal;
  logic               final_move;

  assign sample_valid = post_gate && !holdoff && settled;
  assign vote_up      = pd_q;
  assign votes_up     = votes + vote_rise;
  assign votes_down   = votes + vote_fall;
  assign votes_next   = vote_up ? votes_up : votes_down;
  assign counting     = step_one && !step_one_finished && !cal_fail && sample_valid;
  assign decide       = counting && (vote_up ? (votes_up >= VOTE_END) : (votes_down <= -VOTE_END));
  assign reversal     = have_direction && (vote_up != last_up);
  assign final_move   = reversal && (step_size == 3'd1);

  // OTW MOVES
  // A move is decided on one clock, its target is formed on the next and
  // tested and applied on the third, which keeps the vote, the add and the
  // end test in separate paths. Every decision moves OTW, and the first
  // reversal at one code, or a decision on the last of NEAR_SAMPLES
  // samples, is the last move.
  logic signed [8:0] move_pending_size;
  logic              move_pending_return;
  logic [3:0]        move_pending_hold;
  logic              move_apply_return;
  logic signed [8:0] return_distance;
  logic [3:0]        move_size;
  logic [3:0]        return_size;
  logic              return_move;

  assign move_size = (reversal && !final_move) ? {2'b00, step_size[2:1]} : {1'b0, step_size};

  assign return_size = (return_distance > 9'sd8)  ? 4'd8 :
                       (return_distance < -9'sd8) ? 4'd8 :
                       (return_distance < 0) ? 4'(-return_distance) : 4'(return_distance);
  assign return_move = returning && !holdoff && settled && (return_distance != 9'sd0);
  assign returned    = returning && !holdoff && settled && (otw == otw_preset);

  logic signed [8:0] move;

  assign move = return_move ? ((return_distance < 0) ? -$signed({5'd0, return_size}) : $signed({5'd0, return_size}))
                            : (vote_up ? $signed({5'd0, move_size}) : -$signed({5'd0, move_size}));

  logic [3:0] hold_size;
  logic [3:0] hold_cycles;

  assign hold_size   = return_move ? return_size : move_size;
  assign hold_cycles = (hold_size > 4'd4) ? 4'd12 + GAIN_LAG :
                       (hold_size > 4'd2) ? 4'd9 + GAIN_LAG :
                       (hold_size > 4'd1) ? 4'd6 + GAIN_LAG : 4'd3 + GAIN_LAG;

  logic signed [8:0] otw_target;
  logic              otw_at_end;

  assign otw_at_end = (otw_target >= OTW_END) || (otw_target <= -OTW_END);

  // STEP TWO
  // The sample, the two halves of the sum and the clamp take a clock each.
  // Post-gate samples come at least five clocks apart, so this costs nothing.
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
      unsettled_cycles    <= '0;
      settled             <= 1'b0;
      settle_count        <= '0;
      settle_sum          <= '0;
      settle_sampled      <= 1'b0;
      move_pending        <= 1'b0;
      move_pending_size   <= '0;
      move_pending_return <= 1'b0;
      move_pending_hold   <= '0;
      move_apply          <= 1'b0;
      move_apply_return   <= 1'b0;
      otw_target          <= '0;
      return_distance     <= '0;
      votes               <= '0;
      vote_rise           <= 11'sd128;
      vote_fall           <= -11'sd128;
      step_size           <= FIRST_STEP;
      last_up             <= 1'b0;
      have_direction      <= 1'b0;
      step_one_finished   <= 1'b0;
      step_two_count      <= '0;
      near_count          <= '0;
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
      unsettled_cycles    <= '0;
      settled             <= 1'b0;
      settle_count        <= '0;
      settle_sum          <= '0;
      settle_sampled      <= 1'b0;
      move_pending        <= 1'b0;
      move_pending_size   <= '0;
      move_pending_return <= 1'b0;
      move_pending_hold   <= '0;
      move_apply          <= 1'b0;
      move_apply_return   <= 1'b0;
      otw_target          <= '0;
      return_distance     <= '0;
      votes               <= '0;
      vote_rise           <= 11'sd128;
      vote_fall           <= -11'sd128;
      step_size           <= FIRST_STEP;
      last_up             <= 1'b0;
      have_direction      <= 1'b0;
      step_one_finished   <= 1'b0;
      step_two_count      <= '0;
      near_count          <= '0;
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
      end else if (gating && interval != 4'd0) begin
        interval <= interval - 4'd1;
      end

      if (|holdoff_count)
        holdoff_count <= holdoff_count - 4'd1;

      if (!calibrating || holdoff || settled)
        unsettled_cycles <= '0;
      else if (unsettled_cycles != SETTLE_MASK_CYCLES)
        unsettled_cycles <= unsettled_cycles + 7'd1;

      // Settle count
      settle_sampled <= calibrating && !holdoff && !settled && !post_gate;

      if (!calibrating || move_pending) begin
        settled      <= 1'b0;
        settle_count <= '0;
        settle_sum   <= '0;
      end else if (settle_sampled && !holdoff && !settled) begin
        if (settle_out) begin
          settle_count <= '0;
          settle_sum   <= '0;
        end else begin
          settle_count <= settle_count + 4'd1;
          settle_sum   <= settle_next;
          if (settle_count == SETTLE_SAMPLES - 4'd1)
            settled <= 1'b1;
        end
      end

      // Step one search
      vote_rise <= 11'sd128 - {{3{dbt[7]}}, dbt};
      vote_fall <= -11'sd128 - {{3{dbt[7]}}, dbt};

      if (!step_one)
        near_count <= '0;
      else if (counting && step_size != FIRST_STEP)
        near_count <= near_count + 7'd1;

      if (!step_one) begin
        votes             <= '0;
        step_size         <= resume ? 3'd1 : FIRST_STEP;
        have_direction    <= 1'b0;
        step_one_finished <= 1'b0;
      end else if (counting && step_size != FIRST_STEP && near_count == NEAR_SAMPLES - 7'd1) begin
        // The last sample: a move it decides is still made.
        votes             <= '0;
        step_one_finished <= 1'b1;
      end else if (decide) begin
        votes          <= '0;
        last_up        <= vote_up;
        have_direction <= 1'b1;
        if (final_move)
          step_one_finished <= 1'b1;
        else if (reversal)
          step_size <= step_size >> 1;
      end else if (counting) begin
        votes <= votes_next;
      end

      return_distance     <= {otw_preset[7], otw_preset} - {otw[7], otw};
      move_pending        <= decide || return_move;
      move_pending_size   <= move;
      move_pending_return <= return_move;
      move_pending_hold   <= hold_cycles;
      move_apply          <= move_pending;
      move_apply_return   <= move_pending_return;
      otw_target          <= {otw[7], otw} + move_pending_size;

      // The hold-off starts a clock before the move reaches the DTCs, because
      // the integral path takes a gain change three clocks after it is asked
      // for and the first sample that sees the move two clocks after it.
      if (move_pending)
        holdoff_count <= move_pending_hold;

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
