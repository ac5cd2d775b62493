// ---------------------------------------------------------------------------
// kimpad_counter.sv   Split 10-bit up/down counter on clk_cco
// ---------------------------------------------------------------------------

module kimpad_counter #(
  parameter logic [9:0] RESET_COUNT = 10'd512
) (
  input  logic       clk,
  input  logic       clear_n,
  input  logic       arm_n,
  input  logic       early_down,
  input  logic       down,
  output logic [9:0] count_next
);

  localparam int LOW_BITS  = 3;
  localparam int HIGH_BITS = 10 - LOW_BITS;

  logic [LOW_BITS-1:0]  low, low_next;
  logic [HIGH_BITS-1:0] high, high_next;
  logic                 step, step_next;

  // ==========================================================================
  // Full-rate low stage
  // ==========================================================================

  // The counter is held while clear_n is low, so the carry prediction must
  // see the held value on the last cleared edge.
  assign low_next = !clear_n ? low
                  : down     ? low - 1'b1
                  :            low + 1'b1;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) low <= RESET_COUNT[LOW_BITS-1:0];
    else          low <= low_next;

  // ==========================================================================
  // Registered carry and upper stage
  // ==========================================================================

  // step is asserted one edge ahead of the low stage wrapping, using the
  // direction that the next edge will count with.
  assign step_next = early_down ? (low_next == '0) : (low_next == '1);

  always_ff @(posedge clk or negedge arm_n)
    if (!arm_n) step <= 1'b0;
    else        step <= step_next;

  assign high_next = !step ? high
                   : down  ? high - 1'b1
                   :         high + 1'b1;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) high <= RESET_COUNT[9:LOW_BITS];
    else          high <= high_next;

  assign count_next = {high_next, low_next};

endmodule
