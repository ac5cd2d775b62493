// ---------------------------------------------------------------------------
// kimpad_counter.sv   Redundant 10-bit up/down counter on clk_cco
// ---------------------------------------------------------------------------

module kimpad_counter #(
  parameter logic [9:0] RESET_COUNT = 10'd512,
  parameter logic [2:0] LOW_ORIGIN  = 3'd3
) (
  input  logic       clk,
  input  logic       clear_n,
  input  logic       down,
  output logic [7:0] high,
  output logic [2:0] low
);

  // The count is 4 high + low - LOW_ORIGIN, modulo 1024.
  localparam int         GROUP      = 4;
  localparam logic [2:0] LOW_TOP    = 3'd7;
  localparam logic [7:0] HIGH_RESET = RESET_COUNT[9:2];

  logic [2:0] low_next;
  logic       carry, borrow;
  logic [7:0] up_mask, down_mask;
  logic       group_ones, group_zeros;

  if (RESET_COUNT[1:0] != 2'b00 || LOW_ORIGIN == 3'd0 || LOW_ORIGIN == LOW_TOP) begin : g_check
    $error("RESET_COUNT must be a multiple of 4 and LOW_ORIGIN inside 1 to 6");
  end

  // Bits of high that an increment toggles, with group standing for the
  // lowest GROUP bits all being ones. The decrement uses the inverted bits.
  function automatic logic [7:0] toggles(input logic [7:0] bits, input logic group);
    logic all;
    for (int i = 0; i < 8; i++) begin
      all = i > GROUP ? group : 1'b1;
      for (int j = (i > GROUP ? GROUP : 0); j < i; j++) all &= bits[j];
      toggles[i] = all;
    end
  endfunction

  // ==========================================================================
  // Full-rate low stage
  // ==========================================================================

  // low runs from 0 to 7. Reaching either end schedules a carry or borrow
  // that moves four counts into high on the next edge and leaves low at
  // least two edges away from either end, so steps of high are at least
  // three edges apart. low only reaches an end with its step scheduled, so
  // the step can be decoded from the present low and direction.
  assign low_next = {low[2] ^ (carry | borrow), low[1:0]} + (down ? 3'b111 : 3'b001);

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      low    <= LOW_ORIGIN;
      carry  <= 1'b0;
      borrow <= 1'b0;
    end else begin
      low    <= low_next;
      carry  <= !down && low == LOW_TOP - 1'b1;
      borrow <=  down && low == 3'd1;
    end

  // ==========================================================================
  // Upper stage
  // ==========================================================================

  // The toggle masks are registered in two steps behind high. Both steps
  // settle between two steps of high, which keeps every path in this stage
  // to a gate of four inputs and a few more levels.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      high        <= HIGH_RESET;
      group_ones  <= &HIGH_RESET[GROUP-1:0];
      group_zeros <= ~|HIGH_RESET[GROUP-1:0];
      up_mask     <= toggles(HIGH_RESET, &HIGH_RESET[GROUP-1:0]);
      down_mask   <= toggles(~HIGH_RESET, ~|HIGH_RESET[GROUP-1:0]);
    end else begin
      high        <= high ^ ({8{carry}} & up_mask | {8{borrow}} & down_mask);
      group_ones  <= &high[GROUP-1:0];
      group_zeros <= ~|high[GROUP-1:0];
      up_mask     <= toggles(high, group_ones);
      down_mask   <= toggles(~high, group_zeros);
    end

endmodule
