// Reset test of the range sequencer: no output may be unknown or floating in or after reset.
`timescale 1ns/1ps

module boomr_range_ctrl_reset_tb;

  localparam real PERIOD_NS    = 1000.0;
  localparam int  RUN_CLOCKS   = 2100;   // past the settle count, so ready rises
  localparam int  RESET_CLOCKS = 4;
  localparam int  REPORT_LIMIT = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic range_req = 1'b0;
  logic sel1m_c, sel1m_r, ready;

  boomr_range_ctrl dut (
    .clk(clk),
    .rst_n(rst_n),
    .range_req(range_req),
    .sel1m_c(sel1m_c),
    .sel1m_r(sel1m_r),
    .ready(ready)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // CHECK COUNT
  int checks = 0;
  int failures = 0;

  // Icarus 13 flags a concatenation of known bits as unknown, so each output
  // is tested on its own.
  function automatic bit unknown(input logic value);
    return $isunknown(value);
  endfunction

  task automatic check_known(input string what);
    checks++;
    if (unknown(sel1m_c) || unknown(sel1m_r) || unknown(ready)) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("FAIL at %0.3f us: %s: sel1m_c %b, sel1m_r %b, ready %b",
                 $realtime / 1000.0, what, sel1m_c, sel1m_r, ready);
    end
  endtask

  // Checks 1 ns after each rising edge and at each falling edge.
  task automatic run_checked(input int clocks, input string what);
    repeat (clocks) begin
      @(posedge clk);
      #1;
      check_known(what);
      @(negedge clk);
      check_known(what);
    end
  endtask

  // RESET AND RUN WITH RANGE AT ONE LEVEL
  // RANGE moves while reset is held, and the outputs must stay known.
  task automatic reset_and_run(input logic level);
    #(PERIOD_NS / 4.0);
    rst_n = 1'b0;
    #1;
    check_known($sformatf("1 ns into reset, RANGE %b", range_req));
    run_checked(RESET_CLOCKS, "in reset");
    range_req = ~level;
    #1;
    check_known("in reset, RANGE moved");
    run_checked(RESET_CLOCKS, "in reset");
    range_req = level;
    #1;
    check_known("in reset, RANGE moved back");
    run_checked(RESET_CLOCKS, "in reset");

    #(PERIOD_NS / 4.0);
    rst_n = 1'b1;
    #1;
    check_known("1 ns after reset");
    run_checked(RUN_CLOCKS, $sformatf("after reset, RANGE %b", level));
    checks++;
    if (ready !== 1'b1) begin
      failures++;
      $display("FAIL at %0.3f us: ready not high %0d clocks after reset, RANGE %b",
               $realtime / 1000.0, RUN_CLOCKS, level);
    end
  endtask

  // SEQUENCE
  // Reset falls after time zero, because a fall at time zero races the flops'
  // sensitivity lists.
  initial begin
    // the detector itself
    checks += 4;
    if (!unknown(1'bx) || !unknown(1'bz) || unknown(1'b0) || unknown(1'b1)) begin
      failures += 4;
      $display("FAIL: the unknown detector misreads x, z, 0 or 1");
    end

    #200;
    reset_and_run(1'b0);
    reset_and_run(1'b1);
    reset_and_run(1'b0);

    $display("result: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
