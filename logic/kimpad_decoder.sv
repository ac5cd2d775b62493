// ---------------------------------------------------------------------------
// kimpad_decoder.sv   Sequential CORDIC phase decoder and output registers
// ---------------------------------------------------------------------------

module kimpad_decoder #(
  parameter int WINDOWS       = 16,
  parameter int SUM_BITS      = 17,
  parameter int CODE_SUM_BITS = 8
) (
  input  logic                        clk_ref,
  input  logic                        rst_n,
  input  logic                        begin_conversion,
  input  logic                        complete,
  input  logic signed [SUM_BITS-1:0]  sum_i,
  input  logic signed [SUM_BITS-1:0]  sum_q,
  input  logic signed [SUM_BITS-1:0]  sum_p,
  input  logic [CODE_SUM_BITS-1:0]    sum_code,
  output logic [16:0]                 phase,
  output logic [9:0]                  fnom,
  output logic                        done,
  output logic                        finished
);

  // Angles are in units of 2^-21 turn, four bits below the phase LSB.
  localparam int WIDTH       = 26;
  localparam int ANGLE_BITS  = 21;
  localparam int ITERATIONS  = 20;
  localparam int LOG_WINDOWS = $clog2(WINDOWS);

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

  localparam logic [ANGLE_BITS-1:0] HALF_TURN = ANGLE_BITS'(1) << (ANGLE_BITS - 1);

  // The 26-bit CORDIC holds the sums of up to 4096 windows.
  if (WINDOWS != (1 << LOG_WINDOWS) || LOG_WINDOWS > 12) begin : g_windows_check
    $error("WINDOWS must be a power of two up to 4096");
  end

  typedef enum logic [1:0] {
    IDLE,
    NORMALIZE,
    ROTATE,
    FINISH
  } state_t;

  state_t                      state;
  logic signed [WIDTH-1:0]     x, y;
  logic [ANGLE_BITS-1:0]       z;
  logic [4:0]                  iteration;

  logic signed [WIDTH-1:0]     start_x, start_y;
  logic                        fits_x, fits_y;
  logic signed [WIDTH-1:0]     shifted_x, shifted_y;
  logic [ANGLE_BITS-1:0]       code_angle;
  logic signed [SUM_BITS+1:0]  frequency;

  // ==========================================================================
  // Operand preparation
  // ==========================================================================

  assign start_x = WIDTH'(sum_q);
  assign start_y = WIDTH'(sum_i);

  // Both operands are shifted up until one of them reaches the sixth bit
  // from the top, which leaves room for the vector length and the CORDIC
  // gain of 1.65.
  assign fits_x = x[WIDTH-1:WIDTH-6] == '0 || x[WIDTH-1:WIDTH-6] == '1;
  assign fits_y = y[WIDTH-1:WIDTH-6] == '0 || y[WIDTH-1:WIDTH-6] == '1;

  assign shifted_x = x >>> iteration;
  assign shifted_y = y >>> iteration;

  // ==========================================================================
  // Outputs
  // ==========================================================================

  assign code_angle  = ANGLE_BITS'(sum_code) << (15 - LOG_WINDOWS);
  assign frequency   = ((SUM_BITS+2)'(sum_p) <<< 1) + (SUM_BITS+2)'(WINDOWS / 2);

  // ==========================================================================
  // CORDIC in vectoring mode
  // ==========================================================================

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      x         <= '0;
      y         <= '0;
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
            state     <= NORMALIZE;
            iteration <= '0;
            if (start_x < 0) begin
              x <= -start_x;
              y <= -start_y;
              z <= HALF_TURN;
            end else begin
              x <= start_x;
              y <= start_y;
              z <= '0;
            end
          end

        NORMALIZE:
          if ((x == '0 && y == '0) || !fits_x || !fits_y) begin
            state <= ROTATE;
          end else begin
            x <= x <<< 1;
            y <= y <<< 1;
          end

        ROTATE: begin
          if (y < 0) begin
            x <= x - shifted_y;
            y <= y + shifted_x;
            z <= z - arctan(iteration);
          end else begin
            x <= x + shifted_y;
            y <= y - shifted_x;
            z <= z + arctan(iteration);
          end
          iteration <= iteration + 1'b1;
          if (iteration == 5'(ITERATIONS - 1)) state <= FINISH;
        end

        FINISH: begin
          state    <= IDLE;
          phase    <= 17'((code_angle + z + ANGLE_BITS'(8)) >> 4);
          done     <= 1'b1;
          finished <= 1'b1;
          if (frequency < 0)                            fnom <= '0;
          else if ((frequency >>> LOG_WINDOWS) > 1023)  fnom <= '1;
          else                                          fnom <= 10'(frequency >>> LOG_WINDOWS);
        end

        default:
          state <= IDLE;
      endcase
    end

endmodule
