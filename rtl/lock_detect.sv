// Lock and loss-of-lock detection from the detector sum and the TC count over 64 reference cycles.
module lock_detect (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              tc,              // asynchronous, TC domain
  input  logic              run,
  input  logic              lock_preset,
  input  logic              pd_q,
  input  logic              skip,            // post-gate sample
  input  logic              mask,            // OTW moving
  input  logic signed [7:0] dbt,
  input  logic              on_rail,
  output logic              lock
);

  localparam logic signed [15:0] LOCK_SUM = 16'sd2048;   // 16 signs
  localparam logic signed [15:0] LOSS_SUM = 16'sd6144;   // 48 signs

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
      tc_gray   <= tc_binary_next ^ (tc_binary_next >> 1);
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

  // WINDOW SUM
  logic [5:0]         window_count;
  logic               window_end;
  logic signed [15:0] sum;
  logic signed [15:0] sum_next;
  logic signed [9:0]  sample;
  logic               rail_seen;
  logic [7:0]         tc_in_window;
  logic               count_ok;
  logic               sum_small;
  logic               sum_large;
  logic               first_window;

  assign window_end   = &window_count;
  assign sample       = (pd_q ? -10'sd128 : 10'sd128) + {{2{dbt[7]}}, dbt};
  assign sum_next     = skip ? sum : sum + {{6{sample[9]}}, sample};
  assign tc_in_window = tc_count - tc_window_start;
  assign count_ok     = (tc_in_window >= 8'd63) && (tc_in_window <= 8'd65);
  assign sum_small    = (sum_next <= LOCK_SUM) && (sum_next >= -LOCK_SUM);
  assign sum_large    = (sum_next > LOSS_SUM) || (sum_next < -LOSS_SUM);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_count    <= '0;
      sum             <= '0;
      rail_seen       <= 1'b0;
      tc_window_start <= '0;
      first_window    <= 1'b1;
      lock            <= 1'b0;
    end else if (!run) begin
      window_count    <= '0;
      sum             <= '0;
      rail_seen       <= 1'b0;
      tc_window_start <= tc_count;
      first_window    <= 1'b1;
      lock            <= lock_preset;
    end else begin
      window_count <= window_count + 6'd1;

      if (window_end || mask)
        sum <= '0;
      else
        sum <= sum_next;

      if (window_end) begin
        first_window    <= 1'b0;
        rail_seen       <= 1'b0;
        tc_window_start <= tc_count;
      end else if (on_rail) begin
        rail_seen <= 1'b1;
      end

      // Lock and loss
      // The counter leaves reset inside the first window, so that window's TC count
      // can drop no lock. Taking lock still needs a full count.
      if (lock) begin
        if ((sum_large && !mask) || on_rail || (window_end && !count_ok && !first_window))
          lock <= 1'b0;
      end else if (window_end && sum_small && !rail_seen && !on_rail && count_ok) begin
        lock <= 1'b1;
      end
    end
  end

endmodule
