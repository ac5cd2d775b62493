// ---------------------------------------------------------------------------
// kimpad_sequencer.sv   Frame, window and quarter timing on clk_ref
// ---------------------------------------------------------------------------

module kimpad_sequencer #(
  parameter int WINDOWS = 16
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       start,
  input  logic       finished,
  input  logic       code_load,
  input  logic [2:0] code_value,
  output logic       begin_conversion,
  output logic [1:0] quarter,
  output logic       count_clear,
  output logic [2:0] code,
  output logic       window_end,
  output logic [3:0] code_pair,
  output logic [3:0] code_step,
  output logic       complete,
  output logic       busy
);

  localparam int         WINDOW_BITS = $clog2(WINDOWS + 1);
  localparam logic [2:0] CODE_RESET  = 3'd4;
  localparam logic [4:0] LAST_TICK   = 5'd31;
  localparam int         CODE_LOCK   = 10;
  localparam logic [4:0] DRAIN_TICKS = 5'd20;

  typedef enum logic [2:0] {
    IDLE,
    ARM,
    RUN,
    DRAIN,
    DECODE
  } state_t;

  state_t                   state;
  logic [4:0]               tick;
  logic [2:0]               start_sync;
  logic                     start_rise;
  logic                     pending;
  logic                     frame_end;
  logic [5:0]               elapsed;
  logic [WINDOW_BITS-1:0]   window;
  logic [2:0]               code_next;
  logic [4:0]               drain;
  logic                     rise0, rise1, fall0, fall1;

  logic signed [6:0]        delta;
  logic signed [6:0]        half;
  logic                     odd;
  logic signed [6:0]        position;
  logic                     at_b1, at_b2, at_b3, at_b4;
  logic                     fall_b2, fall_b3;

  // ==========================================================================
  // Tick counter and start request
  // ==========================================================================

  // Tick 0 comes from rst_n alone, so the IF phase reference never moves
  // with start.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) tick <= '0;
    else        tick <= tick + 1'b1;

  assign frame_end  = tick == LAST_TICK;
  assign start_rise = start_sync[1] & ~start_sync[2];

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      start_sync <= '0;
      pending    <= 1'b0;
    end else begin
      start_sync <= {start_sync[1:0], start};
      if (state == IDLE && frame_end) pending <= 1'b0;
      else if (start_rise)             pending <= 1'b1;
    end

  // A request during a conversion is held in pending, so busy covers it
  // until the conversion that it starts has finished.
  assign busy = pending || (state != IDLE && !finished);

  // ==========================================================================
  // Stretched quarter boundaries
  // ==========================================================================

  // A code step dc moves B2 and B3 by dc/2 ticks and B4 by dc ticks. Odd
  // steps put B2 and B3 on the falling edge in the middle of a tick.
  assign delta    = $signed({4'b0000, code_next}) - $signed({4'b0000, code});
  assign half     = delta >>> 1;
  assign odd      = delta[0];
  assign position = $signed({1'b0, elapsed});

  assign at_b1   = position == 7'sd7;
  assign at_b2   = !odd && position == 7'sd15 + half;
  assign at_b3   = !odd && position == 7'sd23 + half;
  assign at_b4   = position == 7'sd31 + delta;
  assign fall_b2 = odd && position == 7'sd16 + half;
  assign fall_b3 = odd && position == 7'sd24 + half;

  // ==========================================================================
  // Conversion state
  // ==========================================================================

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state            <= IDLE;
      elapsed          <= '0;
      window           <= '0;
      code             <= CODE_RESET;
      code_next        <= CODE_RESET;
      count_clear      <= 1'b0;
      begin_conversion <= 1'b0;
      window_end       <= 1'b0;
      code_pair        <= '0;
      code_step        <= '0;
      complete         <= 1'b0;
      drain            <= '0;
      rise0            <= 1'b0;
      rise1            <= 1'b0;
    end else begin
      begin_conversion <= 1'b0;
      window_end       <= 1'b0;
      complete         <= 1'b0;

      case (state)
        // Arming moves the index from 00 to 01, an up quarter, so that B0
        // is a change of the index and a counter released one edge early
        // can only count up.
        IDLE:
          if (frame_end && (pending || start_rise)) begin
            state            <= ARM;
            begin_conversion <= 1'b1;
            count_clear      <= 1'b1;
            code             <= CODE_RESET;
            code_next        <= CODE_RESET;
            window           <= '0;
            rise0            <= ~rise0;
          end

        // Window 0 starts at tick 4, the tick of the reset code, and the
        // counter release leaves on the same edge as B0.
        ARM:
          if (tick == {2'b00, CODE_RESET} - 1'b1) begin
            state       <= RUN;
            count_clear <= 1'b0;
            elapsed     <= '0;
            rise0       <= ~rise0;
          end

        RUN: begin
          elapsed <= elapsed + 1'b1;
          if (at_b1 || at_b3) rise0 <= ~rise0;
          if (at_b2)          rise1 <= ~rise1;

          // A later x0 is ignored and the code holds, because B2 of a -7
          // step falls in tick 12.
          if (code_load && elapsed <= 6'(CODE_LOCK)) code_next <= code_value;

          if (at_b4) begin
            rise1      <= ~rise1;
            elapsed    <= '0;
            window_end <= 1'b1;
            code_pair  <= {1'b0, code} + {1'b0, code_next};
            code_step  <= 4'(delta);
            code       <= code_next;
            window     <= window + 1'b1;
            drain      <= '0;
            if (window == WINDOW_BITS'(WINDOWS - 1)) state <= DRAIN;
          end
        end

        // The conversion ends on its own window count. The wait covers the
        // last snapshot pair and the stretch product after it with the CCO
        // down to about 30 MHz.
        DRAIN: begin
          drain <= drain + 1'b1;
          if (drain == DRAIN_TICKS - 1'b1) begin
            state    <= DECODE;
            complete <= 1'b1;
          end
        end

        DECODE:
          if (finished) state <= IDLE;

        default:
          state <= IDLE;
      endcase
    end

  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      fall0 <= 1'b0;
      fall1 <= 1'b0;
    end else if (state == RUN) begin
      if (fall_b3) fall0 <= ~fall0;
      if (fall_b2) fall1 <= ~fall1;
    end

  // Each Gray bit is the XOR of a rising-edge and a falling-edge toggle
  // flop, so it changes once per boundary and never glitches.
  assign quarter = {rise1 ^ fall1, rise0 ^ fall0};

endmodule
