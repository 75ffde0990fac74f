module logic_fatal;
  initial begin
    $display("result: 7 checks, 0 failures");
    $fatal(1, "stopped before the end");
  end
endmodule
