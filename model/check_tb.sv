// Settles the real-number model at the specification's test currents and prints its DC transimpedance.
`timescale 1ns/1ps

module boomr_model_check_tb;

  localparam real SETTLE_NS = 500.0e3;  // over 50 time constants of the slowest fitted pole

  real  iin;
  logic sel1m;
  real  vout;

  boomr_model #(
`include "boomr_model_fit.svh"
  ) dut (
    .iin(iin),
    .sel1m_c(sel1m),
    .sel1m_r(sel1m),
    .vout(vout)
  );

  task automatic settle(input real current, output real level);
    iin = current;
    #(SETTLE_NS);
    level = vout;
  endtask

  real low_v, high_v;

  initial begin
    // 10 MOHM RANGE
    sel1m = 1'b0;
    settle(5.0e-9, low_v);
    settle(45.0e-9, high_v);
    $display("tz10_mohm = %.9e", (high_v - low_v) / 40.0e-9 / 1.0e6);

    // 1 MOHM RANGE
    sel1m = 1'b1;
    settle(50.0e-9, low_v);
    settle(450.0e-9, high_v);
    $display("tz1_mohm = %.9e", (high_v - low_v) / 400.0e-9 / 1.0e6);
    $finish;
  end

endmodule
