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
  localparam logic [13:0]        LOSS_RUN = 14'd8192;    // 64 signs
  localparam logic [7:0]         DBT_END  = 8'd96;       // bound of step two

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
  // counts runs of equal signs. A sample of the sign that DBT favours counts
  // |sign + DBT|, the other sign a whole sign. At DBT's bound the locked loop
  // gives the favoured sign 7 times in 8, and a bound of 64 bare signs drops
  // such a lock.
  logic [7:0]  dbt_size;
  logic [7:0]  favoured_weight;
  logic        favoured_sign;    // pd_q that DBT favours
  logic [7:0]  run_weight;
  logic [13:0] run_measure;      // 1/128 of a sign
  logic        run_sign;
  logic        run_long;

  assign dbt_size   = dbt[7] ? 8'(-dbt) : 8'(dbt);
  assign run_weight = (pd_q == favoured_sign) ? favoured_weight : 8'd128;
  assign run_long   = (run_measure >= LOSS_RUN);

  // The weight follows DBT a clock late, which keeps the magnitude out of the
  // run's add. A preset DBT beyond the bound counts as the bound, so a stuck
  // sign still ends lock within 256 samples.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      favoured_sign   <= 1'b1;
      favoured_weight <= 8'd128;
    end else begin
      favoured_sign   <= !dbt[7];
      favoured_weight <= 8'd128 - ((dbt_size > DBT_END) ? DBT_END : dbt_size);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_measure <= '0;
      run_sign    <= 1'b0;
    end else if (!run || mask) begin
      run_measure <= '0;
      run_sign    <= pd_q;
    end else if (!skip) begin
      run_sign <= pd_q;
      if (pd_q != run_sign)
        run_measure <= {6'd0, run_weight};
      else if (!run_long)
        run_measure <= run_measure + {6'd0, run_weight};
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
