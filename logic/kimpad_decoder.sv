// ---------------------------------------------------------------------------
// kimpad_decoder.sv   Sequential CORDIC phase decoder and output registers
// ---------------------------------------------------------------------------

module kimpad_decoder #(
  parameter int WINDOWS       = 16,
  parameter int SUM_BITS      = 17,
  parameter int CODE_SUM_BITS = 8,
  parameter int LOG_WINDOWS   = $clog2(WINDOWS)
) (
  input  logic                        clk_ref,
  input  logic                        rst_n,
  input  logic                        begin_conversion,
  input  logic                        complete,
  input  logic signed [SUM_BITS-1:0]  sum_q,
  input  logic signed [SUM_BITS-LOG_WINDOWS-1:0] frequency,
  input  logic signed [SUM_BITS-1:0]  position,
  input  logic [9:0]                  origin,
  input  logic [CODE_SUM_BITS-1:0]    sum_code,
  output logic [16:0]                 phase,
  output logic [10:0]                 fnom,
  output logic                        done,
  output logic                        finished
);

  // Angles are in units of 2^-21 turn, four bits below the phase LSB.
  localparam int WIDTH       = 26;
  localparam int ANGLE_BITS  = 21;
  localparam int ITERATIONS  = 20;
  localparam int FNOM_BITS   = 11;

  localparam logic signed [SUM_BITS-LOG_WINDOWS-1:0] FNOM_LIMIT = (1 << FNOM_BITS) - 1;

  // Mean control-path delay of the tuning bench (delay_ns) at tt, ss_cold
  // and ff_hot on the extracted core, times F_IN, in 2^-21 turn (0.655 ns).
  localparam int DELAY = 1608;

  // The phase word rounds at bit 3 and removes the control-path delay.
  localparam logic [ANGLE_BITS-1:0] OFFSET    = ANGLE_BITS'(8 - DELAY);
  localparam logic [ANGLE_BITS-1:0] HALF_TURN = ANGLE_BITS'(1) << (ANGLE_BITS - 1);

  // atan(2^-i) in units of 2^-21 turn
  function automatic logic [ANGLE_BITS-1:0] arctan(input logic [4:0] index);
    case (index)
      5'd0:  arctan = 21'd262144;
      5'd1:  arctan = 21'd154753;
      5'd2:  arctan = 21'd81767;
      5'd3:  arctan = 21'd41506;
      5'd4:  arctan = 21'd20834;
      5'd5:  arctan = 21'd10427;
      5'd6:  arctan = 21'd5215;
      5'd7:  arctan = 21'd2608;
      5'd8:  arctan = 21'd1304;
      5'd9:  arctan = 21'd652;
      5'd10: arctan = 21'd326;
      5'd11: arctan = 21'd163;
      5'd12: arctan = 21'd81;
      5'd13: arctan = 21'd41;
      5'd14: arctan = 21'd20;
      5'd15: arctan = 21'd10;
      5'd16: arctan = 21'd5;
      5'd17: arctan = 21'd3;
      5'd18: arctan = 21'd1;
      5'd19: arctan = 21'd1;
      default: arctan = '0;
    endcase
  endfunction

  // The 26-bit CORDIC holds the sums of both CCO edges over 1024 windows.
  if (WINDOWS != (1 << LOG_WINDOWS) || LOG_WINDOWS > 10) begin : g_windows_check
    $error("WINDOWS must be a power of two up to 1024");
  end

  typedef enum logic [2:0] {
    IDLE,
    ORIGIN,
    NEGATE_X,
    NEGATE_Y,
    NORMALIZE,
    ROTATE,
    FINISH
  } state_t;

  state_t                      state;
  logic                        second;
  logic signed [WIDTH-1:0]     x, y, next_x;
  logic [ANGLE_BITS-1:0]       z, start_offset, angle_operand, angle_sum;
  logic                        angle_subtract;
  logic [4:0]                  iteration;

  logic                        fits_x, fits_y;
  logic                        down;
  logic signed [WIDTH-1:0]     shift_in, shifted;
  logic [WIDTH-1:0]            operand_a, operand_b, sum;
  logic                        subtract;

  // ==========================================================================
  // Shared shifter and adder
  // ==========================================================================

  assign down     = y < 0;
  assign shift_in = (state == NEGATE_X || second) ? x : y;
  assign shifted  = shift_in >>> iteration;

  always_comb begin
    operand_a = x;
    operand_b = shifted;
    subtract  = 1'b0;
    case (state)
      ORIGIN: begin
        operand_a = y;
        operand_b = WIDTH'(origin);
        subtract  = 1'b1;
      end
      NEGATE_X, NEGATE_Y: begin
        operand_a = '0;
        subtract  = 1'b1;
      end
      ROTATE:
        if (second) begin
          operand_a = y;
          subtract  = !down;
        end else begin
          subtract  = down;
        end
      default: ;
    endcase
  end

  assign sum = operand_a + (subtract ? ~operand_b : operand_b) + WIDTH'(subtract);

  // The angle keeps its own adder, so that a rotation takes two ticks.
  assign start_offset   = x < 0 ? OFFSET ^ HALF_TURN : OFFSET;
  assign angle_operand  = state == ORIGIN ? start_offset : arctan(iteration);
  assign angle_subtract = state != ORIGIN && down;
  assign angle_sum      = z + (angle_subtract ? ~angle_operand : angle_operand)
                        + ANGLE_BITS'(angle_subtract);

  // Both operands are shifted up until one of them reaches the sixth bit
  // from the top, which leaves room for the vector length and the CORDIC
  // gain of 1.65.
  assign fits_x = x[WIDTH-1:WIDTH-6] == '0 || x[WIDTH-1:WIDTH-6] == '1;
  assign fits_y = y[WIDTH-1:WIDTH-6] == '0 || y[WIDTH-1:WIDTH-6] == '1;

  // ==========================================================================
  // Sequence
  // ==========================================================================

  // The sum of I is the unwrapped last sample less x0 of window 0. A
  // negative x turns both operands over and starts the angle at a half turn.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      second    <= 1'b0;
      x         <= '0;
      y         <= '0;
      next_x    <= '0;
      z         <= '0;
      iteration <= '0;
      phase     <= '0;
      fnom      <= '0;
      done      <= 1'b0;
      finished  <= 1'b0;
    end else begin
      finished <= 1'b0;
      if (begin_conversion) done <= 1'b0;

      case (state)
        IDLE:
          if (complete) begin
            state     <= ORIGIN;
            second    <= 1'b0;
            iteration <= '0;
            x         <= WIDTH'(sum_q);
            y         <= WIDTH'(position);
            z         <= ANGLE_BITS'(sum_code) << (15 - LOG_WINDOWS);
          end

        ORIGIN: begin
          y     <= sum;
          z     <= angle_sum;
          state <= state_t'(x < 0 ? NEGATE_X : NORMALIZE);
        end

        NEGATE_X: begin
          x     <= sum;
          state <= NEGATE_Y;
        end

        NEGATE_Y: begin
          y     <= sum;
          state <= NORMALIZE;
        end

        NORMALIZE:
          if ((x == '0 && y == '0) || !fits_x || !fits_y) begin
            state <= ROTATE;
          end else begin
            x <= x <<< 1;
            y <= y <<< 1;
          end

        // The new x waits in next_x for a tick, while y is formed from the
        // old x through the same shifter and adder.
        ROTATE:
          if (!second) begin
            next_x <= sum;
            z      <= angle_sum;
            second <= 1'b1;
          end else begin
            x         <= next_x;
            y         <= sum;
            second    <= 1'b0;
            iteration <= iteration + 1'b1;
            if (iteration == 5'(ITERATIONS - 1)) state <= FINISH;
          end

        FINISH: begin
          state    <= IDLE;
          phase    <= z[ANGLE_BITS-1:4];
          done     <= 1'b1;
          finished <= 1'b1;
          if (frequency < 0)                 fnom <= '0;
          else if (frequency > FNOM_LIMIT)   fnom <= '1;
          else                               fnom <= FNOM_BITS'(frequency);
        end

        default:
          state <= IDLE;
      endcase
    end

endmodule
