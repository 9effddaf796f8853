// Known-answer runs of the behavioural loop model, for its tests.
`timescale 1ns/1fs

module loop_model_check;

  logic       clk;
  logic       reference;
  logic       tc;
  logic       pd_q;
  logic       sel;
  logic [4:0] band;
  logic [9:0] dac;
  logic [6:0] dtc_ref;
  logic [6:0] dtc_osc;
  logic       gate;
  logic [2:0] n;
  logic       cnt_rstb;

  assign clk = ~reference;

  loop_model model (.*);

  integer tc_start;
  integer early;

  // Counts over 100 reference cycles after 20 to settle
  task automatic measure(input string name);
    repeat (20) @(posedge clk);
    tc_start = model.tc_edges;
    model.error_sum = 0.0;
    model.error_count = 0;
    early = 0;
    repeat (100) begin
      @(posedge clk);
      early = early + pd_q;
    end
    $display("%s_tc = %0d", name, model.tc_edges - tc_start);
    $display("%s_early = %0d", name, early);
    $display("%s_error_ps = %0.3f", name, model.error_count > 0 ? model.error_sum / model.error_count : 0.0);
  endtask

  initial begin
    string parameters;
    if (!$value$plusargs("params=%s", parameters))
      $fatal(1, "loop_model_check: no +params=FILE");
    model.read_parameters(parameters);
    model.clear_case();
    band = 5'd0;
    dac = 10'd767;
    dtc_ref = 7'd0;
    dtc_osc = 7'd0;
    gate = 1'b1;
    n = 3'd4;
    cnt_rstb = 1'b0;
    model.restart_request = 1'b1;
    repeat (3) @(posedge clk);
    cnt_rstb = 1'b1;

    // Free run at modulus 4, GATE high
    measure("free");

    // Injection at N = 7, ring 1 % fast and 1 % slow
    n = 3'd7;
    gate = 1'b0;
    model.pinned_mhz = 707.0;
    measure("fast");
    model.pinned_mhz = 693.0;
    measure("slow");

    // Exact ring, offset of 20 ps, then trimmed past it by the reference-side DTC
    model.pinned_mhz = 700.0;
    model.offset_ps = 20.0;
    measure("offset");
    dtc_ref = 7'd30;
    measure("trimmed");
    $display("loop_model_check end");
    $finish;
  end

endmodule
