// Range sequencer of the BOOMR channel: synchronizes RANGE, orders the two selects and tells the host when the settle count after a change has run.
module boomr_range_ctrl #(
  parameter int STEP_CLOCKS   = 16,   // capacitor ahead of resistor, going to 1 Mohm
  parameter int SETTLE_CLOCKS = 2048  // settle count, 2 ms at 1 MHz
) (
  input  logic clk,
  input  logic rst_n,
  input  logic range_req,  // RANGE pin, high asks for 1 Mohm
  output logic sel1m_c,    // adds the 1 Mohm range's capacitor
  output logic sel1m_r,    // selects the 1 Mohm bias current
  output logic ready       // high once both selects are on the range that RANGE asks for and the settle count has run
);

  localparam int COUNT_BITS = $clog2(SETTLE_CLOCKS + 1);

  // RESET SYNCHRONIZER
  // RST_N comes from the host at any time. It clears every flop at once, and
  // the block leaves reset two edges after its release, all flops on one edge.
  logic reset_meta_n, reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta_n <= 1'b0;
      reset_n      <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_n      <= reset_meta_n;
    end
  end

  // RANGE SYNCHRONIZER
  logic range_meta, range_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      range_meta <= 1'b0;
      range_sync <= 1'b0;
    end else begin
      range_meta <= range_req;
      range_sync <= range_meta;
    end
  end

  // SETTLE COUNTER
  // The count restarts on every change of the synchronized range, so a change
  // that arrives during another one is sequenced from the selects as they are.
  logic                  target;       // range being settled, 1 for 1 Mohm
  logic [COUNT_BITS-1:0] count;
  logic                  settled;

  assign settled = (count == COUNT_BITS'(SETTLE_CLOCKS));

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      target <= 1'b0;
      count  <= '0;
    end else if (range_sync != target) begin
      target <= range_sync;
      count  <= '0;
    end else if (!settled) begin
      count <= count + 1'b1;
    end
  end

  // SELECT ORDER
  // During a change the large capacitor stays in while the resistor is on
  // 10 Mohm or the bias is still moving, the loop's slower, stable setting.
  // The count is zero on the edge that raises sel1m_c, so sel1m_r waits for
  // STEP_CLOCKS - 1 to rise exactly STEP_CLOCKS edges later.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sel1m_c <= 1'b0;
      sel1m_r <= 1'b0;
    end else if (range_sync != target) begin
      if (range_sync) sel1m_c <= 1'b1;
      else            sel1m_r <= 1'b0;
    end else if (target) begin
      sel1m_c <= 1'b1;
      if (count >= COUNT_BITS'(STEP_CLOCKS - 1)) sel1m_r <= 1'b1;
    end else begin
      sel1m_r <= 1'b0;
      if (settled) sel1m_c <= 1'b0;
    end
  end

  // READY
  // The registered flag waits for the count, and the pin comparison drops it
  // at once, before the synchronizer has seen the new level.
  logic ready_q;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) ready_q <= 1'b0;
    else        ready_q <= settled && (range_sync == target) && (sel1m_c == target) && (sel1m_r == target);
  end

  assign ready = ready_q && (range_req == target);

endmodule
