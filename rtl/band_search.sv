// Band search by successive approximation on TC counts at modulus 4.
module band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tc,            // asynchronous, TC domain
  input  logic       start,
  input  logic       run,
  input  logic [2:0] ndiv,
  output logic [4:0] band,
  output logic [9:0] start_code,    // acquisition start, valid with done
  output logic       done
);

  localparam logic [6:0] COUNT_ON  = 7'd1;
  localparam logic [6:0] COUNT_OFF = 7'd65;     // 64 cycles counted
  localparam logic [6:0] STEP_LAST = 7'd73;

  // TC DOMAIN GRAY COUNTER
  // The Gray copy changes on the same TC edge as the count, so it is final
  // when the stop shows on the TC side.
  logic       count_enable;
  logic       run_meta;
  logic       run_tc;
  logic [8:0] tc_binary;
  logic [8:0] tc_gray;
  logic [8:0] tc_binary_next;

  assign tc_binary_next = tc_binary + 9'd1;

  always_ff @(posedge tc or negedge rst_n) begin
    if (!rst_n) begin
      run_meta  <= 1'b0;
      run_tc    <= 1'b0;
      tc_binary <= '0;
      tc_gray   <= '0;
    end else begin
      run_meta <= count_enable;
      run_tc   <= run_meta;
      if (run_tc) begin
        tc_binary <= tc_binary_next;
        tc_gray   <= tc_binary_next ^ (tc_binary_next >> 1);
      end
    end
  end

  // FREEZE ACKNOWLEDGE
  // The count is read only after the TC side has shown it stopped on six
  // successive clocks. By then the Gray code has passed the synchroniser
  // and the three registered steps below without a change.
  logic       ack_meta;
  logic       ack;
  logic [4:0] ack_history;
  logic [8:0] gray_meta;
  logic [8:0] gray_sync;
  logic [8:0] count_binary;
  logic [8:0] count_start;
  logic [8:0] count;
  logic [8:0] target;
  logic       fast;
  logic [8:0] distance;
  logic [9:0] count_error;                              // signed
  logic       frozen;

  assign target = {2'b00, ndiv, 4'd0};                  // 16 N counts of TC at modulus 4
  assign frozen = !count_enable && !ack && (ack_history == 5'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ack_meta     <= 1'b0;
      ack          <= 1'b0;
      ack_history  <= '0;
      gray_meta    <= '0;
      gray_sync    <= '0;
      count_binary <= '0;
      count        <= '0;
      fast         <= 1'b0;
      distance     <= '0;
      count_error  <= '0;
    end else begin
      ack_meta    <= run_tc;
      ack         <= ack_meta;
      ack_history <= {ack_history[3:0], ack};
      gray_meta   <= tc_gray;
      gray_sync   <= gray_meta;
      for (int i = 0; i < 9; i++)
        count_binary[i] <= ^(gray_sync >> i);
      count    <= count_binary - count_start;
      fast     <= (count >= target);
      distance <= (count >= target) ? count - target : target - count;
      count_error <= {1'b0, count} - {1'b0, target};
    end
  end

  // START CODE FROM THE COUNT
  // A ring that starts slow by more than half a period in N periods slips
  // under injection and never pulls in, while one that starts fast always
  // does. The count error is therefore turned into codes with the least
  // fine span the ring bench measures (20.8 %) when the band is slow and
  // with the largest (38 %) when it is fast, so the start lands on the fast
  // side of the target for every span in between. One count is 1/(16 N) of
  // the frequency.
  logic [6:0]  codes_slow;
  logic [6:0]  codes_fast;
  logic [6:0]  codes_per_count;
  logic [3:0]  error_size;
  logic [10:0] correction;
  logic [9:0]  count_start_code;
  logic        band_slow;

  assign band_slow = count_error[9];

  always_comb begin
    case (ndiv)
      3'd5:    begin codes_slow = 7'd62; codes_fast = 7'd33; end
      3'd6:    begin codes_slow = 7'd52; codes_fast = 7'd28; end
      3'd7:    begin codes_slow = 7'd44; codes_fast = 7'd24; end
      default: begin codes_slow = 7'd77; codes_fast = 7'd42; end
    endcase
    if ($signed(count_error) > 10'sd15 || $signed(count_error) < -10'sd15)
      error_size = 4'd15;
    else if (band_slow)
      error_size = 4'(-count_error);
    else
      error_size = 4'(count_error);
    codes_per_count = band_slow ? codes_slow : codes_fast;
    correction      = {7'd0, error_size} * {4'd0, codes_per_count};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count_start_code <= 10'd512;
    else if (band_slow)
      count_start_code <= (correction > 11'd511) ? 10'd1023 : 10'd512 + 10'(correction);
    else
      count_start_code <= (correction > 11'd512) ? 10'd0 : 10'(10'd512 - correction);
  end

  // SEARCH STEPS
  logic [2:0] step;
  logic [6:0] cycle;
  logic [4:0] result;
  logic [4:0] trial;
  logic [4:0] fifth_band;
  logic [8:0] fifth_distance;
  logic [9:0] fifth_start_code;
  logic       hold;

  assign trial = result | (5'd16 >> step);

  // Steps hold at their first and last cycle until the counter is frozen.
  logic at_first;
  logic at_last;

  assign hold = (at_first || at_last) && !frozen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step             <= '0;
      cycle            <= '0;
      result           <= '0;
      band             <= 5'd16;
      count_enable     <= 1'b0;
      at_first         <= 1'b1;
      at_last          <= 1'b0;
      count_start      <= '0;
      fifth_distance   <= '0;
      fifth_band       <= '0;
      fifth_start_code <= 10'd512;
      start_code       <= 10'd512;
      done             <= 1'b0;
    end else if (start || !run) begin
      step         <= '0;
      cycle        <= '0;
      result       <= '0;
      band         <= 5'd16;
      count_enable <= 1'b0;
      at_first     <= 1'b1;
      at_last      <= 1'b0;
      done         <= 1'b0;
    end else if (!done && !hold) begin
      cycle    <= at_last ? 7'd0 : cycle + 7'd1;
      at_first <= at_last;
      at_last  <= (cycle == STEP_LAST - 7'd1);

      if (at_first)
        count_start <= count_binary;
      if (cycle == COUNT_ON)
        count_enable <= 1'b1;
      if (cycle == COUNT_OFF)
        count_enable <= 1'b0;

      // Successive approximation, then the nearer of the fifth band and its neighbour
      if (at_last) begin
        step <= step + 3'd1;
        if (step < 3'd5) begin
          if (fast)
            result <= trial;
          if (step == 3'd4) begin
            fifth_distance   <= distance;
            fifth_band       <= trial;
            fifth_start_code <= count_start_code;
            band             <= fast ? ((trial == 5'd31) ? 5'd30 : trial + 5'd1) : trial - 5'd1;
          end else begin
            band <= (fast ? trial : result) | (5'd8 >> step);
          end
        end else begin
          if (distance >= fifth_distance) begin
            band       <= fifth_band;
            start_code <= fifth_start_code;
          end else begin
            start_code <= count_start_code;
          end
          done <= 1'b1;
        end
      end
    end
  end

endmodule
