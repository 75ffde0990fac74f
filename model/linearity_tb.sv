// Drives the real-number model with a sine or a list of DC currents and writes OUT for the linearity records.
`timescale 1ns/1ps

module boomr_model_linearity_tb;

  localparam real PI        = 3.141592653589793;
  localparam real DRIVE_NS  = 50.0;     // update interval of the sine, the model's own step
  localparam real SETTLE_NS = 500.0e3;  // over 50 time constants of the slowest fitted pole
  localparam int  SAMPLES   = 200;      // a period, so that a sample falls every 100 drive steps
  localparam int  PERIODS   = 4;

  real  iin = 0.0;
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

  string mode, out_path, currents_path;
  real   bias_a, amplitude_a, frequency_hz, current_a;
  int    range_1m, out_file, in_file;
  real   period_ns, start_ns;

  // SINE
  // Samples fall halfway between the model's updates, away from the step at
  // which both processes run.
  task automatic sine_run();
    period_ns = 1.0e9 / frequency_hz;
    iin = bias_a;
    #(SETTLE_NS);
    start_ns = $realtime;
    fork
      forever begin
        iin = bias_a + amplitude_a * $sin(2.0 * PI * ($realtime - start_ns) / period_ns);
        #(DRIVE_NS);
      end
    join_none
    #(2.0 * period_ns + DRIVE_NS / 2.0);
    repeat (SAMPLES * PERIODS) begin
      $fdisplay(out_file, "%.12e", vout);
      #(period_ns / SAMPLES);
    end
    disable fork;
  endtask

  // DC POINTS
  task automatic dc_run();
    in_file = $fopen(currents_path, "r");
    if (in_file == 0) $fatal(1, "cannot read %0s", currents_path);
    while ($fscanf(in_file, "%f", current_a) == 1) begin
      iin = current_a;
      #(SETTLE_NS);
      $fdisplay(out_file, "%.9e %.9e", current_a, vout);
    end
    $fclose(in_file);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", out_path)
        || !$value$plusargs("range1m=%d", range_1m))
      $fatal(1, "needs +mode, +out and +range1m");
    sel1m = (range_1m != 0);
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "cannot write %0s", out_path);

    if (mode == "sine") begin
      if (!$value$plusargs("bias=%f", bias_a) || !$value$plusargs("amplitude=%f", amplitude_a)
          || !$value$plusargs("frequency=%f", frequency_hz))
        $fatal(1, "a sine needs +bias, +amplitude and +frequency");
      sine_run();
    end else if (mode == "dc") begin
      if (!$value$plusargs("currents=%s", currents_path))
        $fatal(1, "DC points need +currents");
      dc_run();
    end else begin
      $fatal(1, "unknown mode %0s", mode);
    end

    $fclose(out_file);
    $display("linearity run done");
    $finish;
  end

endmodule
