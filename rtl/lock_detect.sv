// Lock and loss-of-lock detection from the detector sum and the TC count over 64 reference cycles.
module lock_detect (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              tc,              // asynchronous, TC domain
  input  logic              run,
  input  logic              lock_preset,
  input  logic              pd_q,            // registered detector sample
  input  logic              skip,            // post-gate sample
  input  logic              mask,            // OTW moving
  input  logic signed [7:0] dbt,
  input  logic              on_rail,
  output logic              lock
);

  localparam logic signed [15:0] LOCK_SUM = 16'sd2048;   // 16 signs
  localparam logic signed [15:0] LOSS_SUM = 16'sd6144;   // 48 signs
  localparam logic [6:0]         LOSS_RUN = 7'd64;      // equal signs in a row

  // TC DOMAIN GRAY COUNTER
  logic [7:0] tc_binary;
  logic [7:0] tc_gray;
  logic [7:0] tc_binary_next;

  assign tc_binary_next = tc_binary + 8'd1;

  always_ff @(posedge tc or negedge rst_n) begin
    if (!rst_n) begin
      tc_binary <= '0;
      tc_gray   <= '0;
    end else begin
      tc_binary <= tc_binary_next;
      tc_gray   <= tc_binary ^ (tc_binary >> 1);
    end
  end

  // SYNCHRONISER
  // The Gray code changes one bit per TC edge, so a sample taken during a
  // change reads either the old or the new count.
  logic [7:0] tc_meta;
  logic [7:0] tc_sync;
  logic [7:0] tc_count;
  logic [7:0] tc_window_start;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tc_meta <= '0;
      tc_sync <= '0;
    end else begin
      tc_meta <= tc_gray;
      tc_sync <= tc_meta;
    end
  end

  always_comb begin
    for (int i = 0; i < 8; i++)
      tc_count[i] = ^(tc_sync >> i);
  end

  // SIGN RUN
  // DBT can bias the window sum toward a stuck sign, so loss of lock also
  // looks at the bare sign. DBT is bounded to 3/4 of a sign, where the
  // locked loop repeats a sign about 7 times in a row.
  logic [6:0] run_length;
  logic       run_sign;
  logic       run_long;

  assign run_long = (run_length == LOSS_RUN);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_length <= '0;
      run_sign   <= 1'b0;
    end else if (!run || mask) begin
      run_length <= '0;
      run_sign   <= pd_q;
    end else if (!skip) begin
      run_sign <= pd_q;
      if (pd_q != run_sign)
        run_length <= 7'd1;
      else if (!run_long)
        run_length <= run_length + 7'd1;
    end
  end

  // WINDOW SUM
  // The sample, the sum and the window's TC count are each registered, so
  // a window is judged one clock after it ends.
  logic [5:0]         window_count;
  logic               window_end;
  logic signed [15:0] sum;
  logic signed [9:0]  sample;
  logic [7:0]         tc_binary_sync;
  logic               rail_seen;
  logic               first_window;
  logic               window_ready;
  logic               window_first;
  logic               window_rail;
  logic signed [15:0] window_sum;
  logic [7:0]         window_tc;
  logic               count_ok;
  logic               sum_small;
  logic               sum_large;

  assign window_end = &window_count;
  assign count_ok   = (window_tc >= 8'd63) && (window_tc <= 8'd65);
  assign sum_small  = (window_sum <= LOCK_SUM) && (window_sum >= -LOCK_SUM);
  assign sum_large  = (sum > LOSS_SUM) || (sum < -LOSS_SUM);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_count    <= '0;
      sum             <= '0;
      sample          <= '0;
      tc_binary_sync  <= '0;
      rail_seen       <= 1'b0;
      tc_window_start <= '0;
      first_window    <= 1'b1;
      window_ready    <= 1'b0;
      window_first    <= 1'b1;
      window_rail     <= 1'b0;
      window_sum      <= '0;
      window_tc       <= '0;
      lock            <= 1'b0;
    end else begin
      tc_binary_sync <= tc_count;
      sample         <= skip ? 10'sd0 : (pd_q ? -10'sd128 : 10'sd128) + {{2{dbt[7]}}, dbt};

      if (!run) begin
        window_count    <= '0;
        sum             <= '0;
        rail_seen       <= 1'b0;
        tc_window_start <= tc_binary_sync;
        first_window    <= 1'b1;
        window_ready    <= 1'b0;
        lock            <= lock_preset;
      end else begin
        window_count <= window_count + 6'd1;
        window_ready <= window_end;

        if (window_end || mask)
          sum <= '0;
        else
          sum <= sum + {{6{sample[9]}}, sample};

        if (window_end) begin
          window_sum      <= sum + {{6{sample[9]}}, sample};
          window_tc       <= tc_binary_sync - tc_window_start;
          window_first    <= first_window;
          window_rail     <= rail_seen || on_rail;
          first_window    <= 1'b0;
          rail_seen       <= 1'b0;
          tc_window_start <= tc_binary_sync;
        end else if (on_rail) begin
          rail_seen <= 1'b1;
        end

        // Lock and loss
        // The counter leaves reset inside the first window, so that window's TC count
        // can drop no lock. Taking lock still needs a full count.
        if (lock) begin
          if ((sum_large && !mask) || run_long || on_rail || (window_ready && !count_ok && !window_first))
            lock <= 1'b0;
        end else if (window_ready && sum_small && !window_rail && !on_rail && count_ok) begin
          lock <= 1'b1;
        end
      end
    end
  end

endmodule
