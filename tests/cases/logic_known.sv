module logic_known;
  initial begin
    $display("FAIL at 1.000 us: planted");
    $display("result: 7 checks, 2 failures");
    $finish;
  end
endmodule
