// Self-checking testbench of the range sequencer driving the channel model.
`timescale 1ns/1ps

module boomr_range_ctrl_tb;

  localparam real PERIOD_NS     = 1000.0;  // 1 MHz housekeeping clock
  localparam int  STEP_CLOCKS   = 16;
  localparam int  SETTLE_CLOCKS = 2048;
  localparam int  SYNC_EDGES    = 2;       // sampling edge to the first select move
  localparam int  RESET_EDGES   = 2;       // release of RST_N to the first edge out of reset
  localparam int  READY_SPREAD  = 4;       // ready rises within this many clocks past the settle count
  localparam real TOLERANCE     = 0.01;    // OUT against the model's own transfer, share of the swing
  localparam real PI            = 3.141592653589793;
  localparam real PHOTO_A       = 45.0e-9; // standing photocurrent, in range on both settings
  localparam int  REPORT_LIMIT  = 40;

  // DESIGN AND CHANNEL MODEL
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic range_req = 1'b0;
  logic sel1m_c, sel1m_r, ready;
  real  iin_a = 0.0;
  real  vout_v;

  // The block keeps its own defaults, so the bench holds them to the counts above.
  boomr_range_ctrl dut (
    .clk(clk),
    .rst_n(rst_n),
    .range_req(range_req),
    .sel1m_c(sel1m_c),
    .sel1m_r(sel1m_r),
    .ready(ready)
  );

  boomr_model channel (
    .iin(iin_a),
    .sel1m_c(sel1m_c),
    .sel1m_r(sel1m_r),
    .vout(vout_v)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // CHECK COUNT
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= REPORT_LIMIT) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // MODEL TRANSFER
  // The expected OUT is the model's own DC transfer, so the bench follows its
  // fitted parameters.
  function automatic real transimpedance(input bit one_mohm);
    return one_mohm ? channel.TZ1_OHM : channel.TZ10_OHM;
  endfunction

  function automatic real transfer(input real current_a, input bit one_mohm);
    real swing_v, out_v, k2, k3;
    k2      = one_mohm ? channel.K2_1 : channel.K2_10;
    k3      = one_mohm ? channel.K3_1 : channel.K3_10;
    swing_v = transimpedance(one_mohm) * current_a;
    out_v   = channel.VREF_V + channel.VOS_V + swing_v + k2 * swing_v ** 2 + k3 * swing_v ** 3;
    if (out_v > channel.VOUT_MAX_V) out_v = channel.VOUT_MAX_V;
    if (out_v < channel.VOUT_MIN_V) out_v = channel.VOUT_MIN_V;
    return out_v;
  endfunction

  // twenty time constants of the range's output pole
  function automatic real settle_ns(input bit one_mohm);
    return 20.0e9 / (2.0 * PI * (one_mohm ? channel.BW1_HZ : channel.BW10_HZ)) + 2.0 * channel.STEP_NS;
  endfunction

  // EDGE COUNT AND SAMPLED RANGE
  // reference_edge is the clock edge that first sampled the present RANGE
  // level, or the first edge after reset, whichever came last.
  int   edge_count = 0;
  int   reference_edge = 0;
  logic range_seen = 1'b0;
  bit   in_reset = 1'b0;

  always @(posedge clk) begin
    edge_count++;
    if (!rst_n) begin
      in_reset   = 1'b1;
      range_seen = 1'b0;
    end else begin
      if (in_reset) begin
        in_reset       = 1'b0;
        reference_edge = edge_count;
      end
      if (range_req !== range_seen) begin
        range_seen     = range_req;
        reference_edge = edge_count;
      end
    end
  end

  // IMMEDIATE CHECKS
  // Judged 1 ns after any move of the pin or an output, before the next edge.
  bit armed = 1'b0;

  always @(range_req or sel1m_c or sel1m_r or ready) begin
    #1;
    if (armed) begin
      check(!(sel1m_r === 1'b1 && sel1m_c !== 1'b1), "sel1m_r high while sel1m_c is low");
      check(ready !== 1'b1 || (sel1m_c === range_req && sel1m_r === range_req),
            $sformatf("ready high with RANGE %b, sel1m_c %b, sel1m_r %b", range_req, sel1m_c, sel1m_r));
    end
  end

  // CLOCKED CHECKS
  // Outputs are sampled at every falling edge. The *_edge variables hold the
  // rising edge on which each output last moved.
  logic last_c = 1'b0, last_r = 1'b0, last_ready = 1'b0;
  int   c_rise_edge = 0, c_fall_edge = 0, r_rise_edge = 0, r_fall_edge = 0, ready_rise_edge = 0;
  int   select_moves = 0, c_falls = 0, r_rises = 0, ready_low_samples = 0;

  always @(negedge clk) begin
    if (!rst_n) begin
      check(sel1m_c === 1'b0 && sel1m_r === 1'b0 && ready === 1'b0, "outputs not all low in reset");
      last_c      = 1'b0;
      last_r      = 1'b0;
      last_ready  = 1'b0;
      r_fall_edge = edge_count;
    end else if (armed) begin
      if (sel1m_c !== last_c) begin
        select_moves++;
        if (sel1m_c) begin
          c_rise_edge = edge_count;
        end else begin
          c_fall_edge = edge_count;
          c_falls++;
          check(edge_count - r_fall_edge >= SETTLE_CLOCKS,
                $sformatf("sel1m_c fell %0d clocks after sel1m_r", edge_count - r_fall_edge));
        end
      end

      if (sel1m_r !== last_r) begin
        select_moves++;
        if (sel1m_r) begin
          r_rise_edge = edge_count;
          r_rises++;
          check(sel1m_c !== 1'b1 || edge_count - c_rise_edge >= STEP_CLOCKS,
                $sformatf("sel1m_r rose %0d clocks after sel1m_c", edge_count - c_rise_edge));
        end else begin
          r_fall_edge = edge_count;
        end
      end

      if (ready === 1'b1 && last_ready !== 1'b1) begin
        ready_rise_edge = edge_count;
        check(edge_count - reference_edge >= SETTLE_CLOCKS,
              $sformatf("ready rose %0d clocks after RANGE was sampled", edge_count - reference_edge));
      end
      if (ready !== 1'b1) ready_low_samples++;

      // a RANGE level held past the settle count must be ready
      if (range_req === range_seen && edge_count - reference_edge > SETTLE_CLOCKS + READY_SPREAD)
        check(ready === 1'b1, "ready low long after the last change");

      last_c     = sel1m_c;
      last_r     = sel1m_r;
      last_ready = ready;
    end
  end

  // STIMULUS TASKS
  // Moves RANGE offset_ns after a rising edge and checks ready 1 ns later.
  task automatic move_range(input logic level, input real offset_ns);
    logic settled_range;
    int   edge_before;
    @(posedge clk);
    #(offset_ns);
    settled_range = sel1m_r;
    edge_before   = edge_count;
    range_req     = level;
    #1;
    check(edge_count == edge_before, "a clock edge fell inside the ready check");
    if (level !== settled_range)
      check(ready === 1'b0, $sformatf("ready high 1 ns after RANGE moved to %b", level));
  endtask

  // Waits for the edge that samples RANGE, then returns it.
  task automatic wait_sampled(output int sampled_edge);
    @(posedge clk);
    #1;
    sampled_edge = reference_edge;
  endtask

  // Returns after the falling edge that samples the last of count edges.
  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
    #(PERIOD_NS * 0.75);
  endtask

  // Waits for ready, at most past the settle count, and reads OUT at once.
  task automatic wait_ready(input int from_edge, input string what, output int rise_edge);
    check(ready === 1'b0, {what, ": ready high before the wait"});
    while (ready !== 1'b1 && edge_count - from_edge <= SETTLE_CLOCKS + READY_SPREAD + 2)
      @(ready or posedge clk);
    #1;
    rise_edge = edge_count;
    check(ready === 1'b1, {what, ": ready never rose"});
    if (ready === 1'b1) begin
      check(rise_edge - from_edge >= SETTLE_CLOCKS && rise_edge - from_edge <= SETTLE_CLOCKS + READY_SPREAD,
            $sformatf("%s: ready rose %0d clocks after RANGE was sampled", what, rise_edge - from_edge));
      check_out(what);
    end
  endtask

  // OUT against the model's transfer on the range that RANGE asks for
  task automatic check_out(input string what);
    real expected_v, limit_v;
    expected_v = transfer(iin_a, range_req);
    limit_v    = TOLERANCE * transimpedance(range_req) * iin_a;
    check(vout_v - expected_v <= limit_v && expected_v - vout_v <= limit_v,
          $sformatf("%s: OUT %0.4f V against %0.4f V", what, vout_v, expected_v));
  endtask

  // Transimpedance as the slope between two photocurrents, against the
  // slope of the model's transfer over the same span.
  task automatic check_slope(input real low_a, input real high_a);
    real low_v, high_v, measured, expected;
    bit  one_mohm;
    one_mohm = range_req;
    iin_a    = low_a;
    #(settle_ns(one_mohm));
    low_v    = vout_v;
    iin_a    = high_a;
    #(settle_ns(one_mohm));
    high_v   = vout_v;
    measured = (high_v - low_v) / (high_a - low_a);
    expected = (transfer(high_a, one_mohm) - transfer(low_a, one_mohm)) / (high_a - low_a);
    check(ready === 1'b1, "ready fell while the photocurrent moved");
    check(measured >= expected * (1.0 - TOLERANCE) && measured <= expected * (1.0 + TOLERANCE),
          $sformatf("transimpedance %0.4g ohm against %0.4g ohm", measured, expected));
    iin_a = PHOTO_A;
    #(settle_ns(one_mohm));
  endtask

  // A RANGE pulse between two clock edges must start nothing.
  task automatic short_pulse(input real start_ns, input real stop_ns);
    logic settled_range;
    int   moves_before, low_before, edge_before;
    settled_range = range_req;
    moves_before  = select_moves;
    @(posedge clk);
    #(start_ns);
    edge_before = edge_count;
    range_req   = ~settled_range;
    #1;
    check(ready === 1'b0, "ready high 1 ns into a RANGE pulse");
    #(stop_ns - start_ns - 1.0);
    range_req = settled_range;
    #1;
    check(edge_count == edge_before, "the RANGE pulse spanned a clock edge");
    check(ready === 1'b1, "ready not back 1 ns after a RANGE pulse");
    low_before = ready_low_samples;
    wait_edges(SETTLE_CLOCKS + 2 * READY_SPREAD);
    check(select_moves == moves_before, "a RANGE pulse between edges moved a select");
    check(ready_low_samples == low_before, "ready fell at a clock edge after a RANGE pulse");
    check_out("after a RANGE pulse");
  endtask

  // MAIN SEQUENCE
  int sampled, first_sampled, ready_edge, moves_before, falls_before, rises_before;

  initial begin
    // Reset falls after time zero, because a fall at time zero races the
    // flops' sensitivity lists and the model's combinational blocks.
    #200;
    rst_n = 1'b0;
    iin_a = PHOTO_A;
    #1;
    armed = 1'b1;
    check(sel1m_c === 1'b0 && sel1m_r === 1'b0 && ready === 1'b0, "outputs 1 ns after reset");

    // reset and power-up on 10 Mohm
    wait_edges(4);
    rst_n = 1'b1;
    moves_before = select_moves;
    wait_sampled(sampled);
    wait_ready(sampled, "power-up", ready_edge);
    check(select_moves == moves_before && sel1m_c === 1'b0 && sel1m_r === 1'b0, "power-up left 10 Mohm");
    check_slope(5.0e-9, 45.0e-9);

    // short pulse on 10 Mohm
    short_pulse(300.0, 700.0);

    // change to 1 Mohm
    move_range(1'b1, 300.0);
    wait_sampled(sampled);
    wait_edges(SYNC_EDGES + STEP_CLOCKS + 2);
    check(c_rise_edge - sampled == SYNC_EDGES, $sformatf("to 1 Mohm: sel1m_c rose %0d clocks after RANGE was sampled", c_rise_edge - sampled));
    check(r_rise_edge - c_rise_edge == STEP_CLOCKS, $sformatf("to 1 Mohm: sel1m_r rose %0d clocks after sel1m_c", r_rise_edge - c_rise_edge));
    wait_ready(sampled, "to 1 Mohm", ready_edge);
    check(sel1m_c === 1'b1 && sel1m_r === 1'b1, "to 1 Mohm: selects");
    check_slope(50.0e-9, 450.0e-9);

    // short pulse on 1 Mohm, falling 5 ns before an edge
    short_pulse(400.0, 995.0);

    // change to 10 Mohm, RANGE moved 5 ns before an edge
    falls_before = c_falls;
    move_range(1'b0, 995.0);
    wait_sampled(sampled);
    wait_edges(SYNC_EDGES + 1);
    check(r_fall_edge - sampled == SYNC_EDGES, $sformatf("to 10 Mohm: sel1m_r fell %0d clocks after RANGE was sampled", r_fall_edge - sampled));
    check(sel1m_c === 1'b1, "to 10 Mohm: sel1m_c left before the settle count");
    wait_ready(sampled, "to 10 Mohm", ready_edge);
    check(c_falls == falls_before + 1 && c_fall_edge < ready_edge, "to 10 Mohm: sel1m_c did not fall before ready");
    check(sel1m_c === 1'b0 && sel1m_r === 1'b0, "to 10 Mohm: selects");
    check_slope(5.0e-9, 45.0e-9);

    // change to 1 Mohm reversed before sel1m_r moves
    rises_before = r_rises;
    move_range(1'b1, 300.0);
    wait_sampled(first_sampled);
    wait_edges(SYNC_EDGES + STEP_CLOCKS / 2);
    check(c_rise_edge - first_sampled == SYNC_EDGES && sel1m_c === 1'b1 && sel1m_r === 1'b0,
          "reversed to 10 Mohm early: sel1m_c not alone");
    move_range(1'b0, 300.0);
    wait_sampled(sampled);
    wait_ready(sampled, "reversed to 10 Mohm early", ready_edge);
    check(r_rises == rises_before, "reversed to 10 Mohm early: sel1m_r rose");
    check(sel1m_c === 1'b0 && sel1m_r === 1'b0, "reversed to 10 Mohm early: selects");

    // change to 1 Mohm reversed after sel1m_r moves
    move_range(1'b1, 300.0);
    wait_sampled(first_sampled);
    wait_edges(200);
    check(sel1m_c === 1'b1 && sel1m_r === 1'b1 && ready === 1'b0, "reversed to 10 Mohm late: state before the reversal");
    move_range(1'b0, 300.0);
    wait_sampled(sampled);
    wait_edges(SYNC_EDGES + 1);
    check(r_fall_edge - sampled == SYNC_EDGES, $sformatf("reversed to 10 Mohm late: sel1m_r fell %0d clocks after RANGE was sampled", r_fall_edge - sampled));
    check(sel1m_c === 1'b1, "reversed to 10 Mohm late: sel1m_c fell with sel1m_r");
    wait_ready(sampled, "reversed to 10 Mohm late", ready_edge);
    check(sel1m_c === 1'b0 && sel1m_r === 1'b0, "reversed to 10 Mohm late: selects");

    // change to 10 Mohm reversed while the bias moves
    move_range(1'b1, 300.0);
    wait_sampled(sampled);
    wait_ready(sampled, "to 1 Mohm again", ready_edge);
    falls_before = c_falls;
    move_range(1'b0, 600.0);
    wait_sampled(first_sampled);
    wait_edges(500);
    check(sel1m_c === 1'b1 && sel1m_r === 1'b0 && ready === 1'b0, "reversed to 1 Mohm: state before the reversal");
    move_range(1'b1, 600.0);
    wait_sampled(sampled);
    wait_edges(SYNC_EDGES + STEP_CLOCKS + 2);
    check(r_rise_edge - sampled == SYNC_EDGES + STEP_CLOCKS, $sformatf("reversed to 1 Mohm: sel1m_r rose %0d clocks after RANGE was sampled", r_rise_edge - sampled));
    wait_ready(sampled, "reversed to 1 Mohm", ready_edge);
    check(c_falls == falls_before, "reversed to 1 Mohm: sel1m_c fell");
    check(sel1m_c === 1'b1 && sel1m_r === 1'b1, "reversed to 1 Mohm: selects");

    // RANGE pulse across one clock edge on 1 Mohm
    // The pulse reaches the selects two edges later, so ready returns with
    // the pin and falls again when sel1m_r moves.
    falls_before = c_falls;
    move_range(1'b0, 700.0);
    move_range(1'b1, 200.0);
    wait_sampled(sampled);
    wait_edges(SYNC_EDGES);
    check(r_fall_edge - sampled == SYNC_EDGES - 1 && ready === 1'b0, "pulse across an edge: sel1m_r did not fall");
    wait_ready(sampled, "pulse across an edge", ready_edge);
    check(r_rise_edge - sampled == SYNC_EDGES + STEP_CLOCKS, $sformatf("pulse across an edge: sel1m_r rose %0d clocks after RANGE was sampled", r_rise_edge - sampled));
    check(c_falls == falls_before && sel1m_c === 1'b1 && sel1m_r === 1'b1, "pulse across an edge: selects");

    // reset on 1 Mohm, released with RANGE high
    #(PERIOD_NS / 3.0);
    rst_n = 1'b0;
    #1;
    check(sel1m_c === 1'b0 && sel1m_r === 1'b0 && ready === 1'b0, "outputs 1 ns after reset on 1 Mohm");
    wait_edges(5);
    rst_n = 1'b1;
    wait_sampled(sampled);

    // The block leaves reset on the second edge after the release, and its
    // range synchronizer samples the pin from there.
    sampled = sampled + RESET_EDGES;
    wait_edges(RESET_EDGES + SYNC_EDGES + STEP_CLOCKS + 2);
    check(c_rise_edge - sampled == SYNC_EDGES, $sformatf("released on 1 Mohm: sel1m_c rose %0d clocks after the first edge", c_rise_edge - sampled));
    check(r_rise_edge - c_rise_edge == STEP_CLOCKS, $sformatf("released on 1 Mohm: sel1m_r rose %0d clocks after sel1m_c", r_rise_edge - c_rise_edge));
    wait_ready(sampled, "released on 1 Mohm", ready_edge);

    // back to 10 Mohm
    move_range(1'b0, 500.0);
    wait_sampled(sampled);
    wait_ready(sampled, "back to 10 Mohm", ready_edge);
    check_slope(5.0e-9, 45.0e-9);

    $display("result: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
