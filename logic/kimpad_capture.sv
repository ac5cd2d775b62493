// ---------------------------------------------------------------------------
// kimpad_capture.sv   CCO-domain synchronizer, counter and snapshot
// ---------------------------------------------------------------------------

module kimpad_capture #(
  parameter logic [9:0] RESET_COUNT = 10'd512
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       count_clear,
  input  logic [1:0] quarter,
  output logic [9:0] snapshot,
  output logic       ready
);

  // Flops ahead of the first logic on the index and counter release. Seven
  // give 255 years for both paths at ss_cold (tau = 248 ps), where the ring
  // runs below 500 MHz, and more at tt and ff_hot.
  localparam int STAGES = 7;

  // Two flops are enough for the reset release. Every flop it releases holds
  // its reset value until the quarter index first moves, at least two
  // reference periods later.
  localparam int RESET_STAGES = 2;

  localparam logic [2:0] LOW_ORIGIN = 3'd3;

  logic                  cco_rst_n;
  logic                  clear_async_n;
  logic [STAGES:0]       release_n;
  logic [STAGES:0][1:0]  index;
  logic [7:0]            high, snapshot_high;
  logic [2:0]            low, snapshot_low;
  logic                  load;

  // ==========================================================================
  // Resets
  // ==========================================================================

  kimpad_reset_sync #(.STAGES(RESET_STAGES)) u_reset (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (cco_rst_n)
  );

  // The counter release passes as many flops as the quarter index, so the
  // first count lands on the same edge as the first quarter boundary.
  assign clear_async_n = rst_n & ~count_clear;

  always_ff @(posedge clk or negedge clear_async_n)
    if (!clear_async_n) release_n <= '0;
    else                release_n <= {release_n[STAGES-1:0], 1'b1};

  // ==========================================================================
  // Quarter index synchronizer
  // ==========================================================================

  always_ff @(posedge clk or negedge cco_rst_n)
    if (!cco_rst_n) index <= '0;
    else            index <= {index[STAGES-1:0], quarter};

  // ==========================================================================
  // Counter
  // ==========================================================================

  // Quarters 0 and 1 (Gray 00, 01) count up, quarters 2 and 3 count down.
  kimpad_counter #(
    .RESET_COUNT (RESET_COUNT),
    .LOW_ORIGIN  (LOW_ORIGIN)
  ) u_counter (
    .clk     (clk),
    .clear_n (release_n[STAGES]),
    .down    (index[STAGES][1]),
    .high    (high),
    .low     (low)
  );

  // ==========================================================================
  // Snapshot and ready flag
  // ==========================================================================

  // The last edge of a quarter is counted in its own direction on the edge
  // where the index leaves the chain, and the snapshot takes the registered
  // count one edge later.
  always_ff @(posedge clk or negedge cco_rst_n)
    if (!cco_rst_n) begin
      load          <= 1'b0;
      snapshot_high <= '0;
      snapshot_low  <= '0;
      ready         <= 1'b0;
    end else begin
      load <= index[STAGES-1] != index[STAGES];
      if (load) begin
        snapshot_high <= high;
        snapshot_low  <= low;
        ready         <= ~ready;
      end
    end

  // The binary count is formed after the snapshot register, on the
  // crossing into clk_ref, where the bus is held for a whole quarter.
  assign snapshot = {snapshot_high, 2'b00} + 10'(snapshot_low) - 10'(LOW_ORIGIN);

endmodule
