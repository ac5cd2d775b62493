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

  logic       cco_rst_n;
  logic       clear_async_n;
  logic [2:0] release_n;
  logic [1:0] sync1, sync2, sync3;
  logic [9:0] count_next;

  // ==========================================================================
  // Resets
  // ==========================================================================

  kimpad_reset_sync #(.STAGES(2)) u_reset (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (cco_rst_n)
  );

  // The counter release passes three flops, like the quarter index, so the
  // first count lands on the same edge as the first quarter boundary.
  assign clear_async_n = rst_n & ~count_clear;

  always_ff @(posedge clk or negedge clear_async_n)
    if (!clear_async_n) release_n <= '0;
    else                release_n <= {release_n[1:0], 1'b1};

  // ==========================================================================
  // Quarter index synchronizer
  // ==========================================================================

  always_ff @(posedge clk or negedge cco_rst_n)
    if (!cco_rst_n) begin
      sync1 <= '0;
      sync2 <= '0;
      sync3 <= '0;
    end else begin
      sync1 <= quarter;
      sync2 <= sync1;
      sync3 <= sync2;
    end

  // ==========================================================================
  // Counter
  // ==========================================================================

  // Quarters 0 and 1 (Gray 00, 01) count up, quarters 2 and 3 count down.
  kimpad_counter #(.RESET_COUNT(RESET_COUNT)) u_counter (
    .clk        (clk),
    .clear_n    (release_n[2]),
    .arm_n      (release_n[1]),
    .early_down (sync2[1]),
    .down       (sync3[1]),
    .count_next (count_next)
  );

  // ==========================================================================
  // Snapshot and ready flag
  // ==========================================================================

  // The snapshot takes the count after this edge, so each quarter holds
  // exactly the edges counted in its own direction.
  always_ff @(posedge clk or negedge cco_rst_n)
    if (!cco_rst_n) begin
      snapshot <= '0;
      ready    <= 1'b0;
    end else if (sync2 != sync3) begin
      snapshot <= count_next;
      ready    <= ~ready;
    end

endmodule
