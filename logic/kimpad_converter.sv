// ---------------------------------------------------------------------------
// kimpad_converter.sv   Converter logic with named ports
// ---------------------------------------------------------------------------

module kimpad_converter #(
  parameter int WINDOWS = 16
) (
  input  logic        clk_cco,
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  output logic [16:0] phase,
  output logic [2:0]  code,
  output logic [1:0]  quarter,
  output logic        done,
  output logic        overrange,
  output logic        busy,
  output logic        miscount,
  output logic [10:0] fnom
);

  localparam int SUM_BITS      = 13 + $clog2(WINDOWS);
  localparam int CODE_SUM_BITS = 4 + $clog2(WINDOWS);
  localparam int LOG_WINDOWS   = $clog2(WINDOWS);

  logic                       ref_rst_n;
  logic                       begin_conversion;
  logic                       count_clear;
  logic                       window_end;
  logic [3:0]                 code_pair;
  logic [3:0]                 code_step;
  logic                       code_load;
  logic [2:0]                 code_value;
  logic [9:0]                 snapshot_rise, snapshot_fall;
  logic                       ready_rise, ready_fall;
  logic                       complete;
  logic                       finished;
  logic signed [SUM_BITS-1:0] sum_q, position;
  logic signed [SUM_BITS-LOG_WINDOWS-1:0] frequency;
  logic [9:0]                 origin;
  logic [CODE_SUM_BITS-1:0]   sum_code;

  // ==========================================================================
  // CCO domain
  // ==========================================================================

  // Both CCO edges are counted, each by its own path of equal depth. The
  // falling path runs on the inverted clock and starts from zero.
  kimpad_capture #(.RESET_COUNT(10'd512)) u_capture_rise (
    .clk         (clk_cco),
    .rst_n       (rst_n),
    .count_clear (count_clear),
    .quarter     (quarter),
    .snapshot    (snapshot_rise),
    .ready       (ready_rise)
  );

  kimpad_capture #(.RESET_COUNT(10'd0)) u_capture_fall (
    .clk         (~clk_cco),
    .rst_n       (rst_n),
    .count_clear (count_clear),
    .quarter     (quarter),
    .snapshot    (snapshot_fall),
    .ready       (ready_fall)
  );

  // ==========================================================================
  // Reference domain
  // ==========================================================================

  kimpad_reset_sync #(.STAGES(2)) u_reset (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  kimpad_sequencer #(.WINDOWS(WINDOWS)) u_sequencer (
    .clk_ref          (clk_ref),
    .rst_n            (ref_rst_n),
    .start            (start),
    .finished         (finished),
    .code_load        (code_load),
    .code_value       (code_value),
    .begin_conversion (begin_conversion),
    .quarter          (quarter),
    .count_clear      (count_clear),
    .code             (code),
    .window_end       (window_end),
    .code_pair        (code_pair),
    .code_step        (code_step),
    .complete         (complete),
    .busy             (busy)
  );

  kimpad_decimator #(
    .WINDOWS       (WINDOWS),
    .SUM_BITS      (SUM_BITS),
    .CODE_SUM_BITS (CODE_SUM_BITS)
  ) u_decimator (
    .clk_ref          (clk_ref),
    .rst_n            (ref_rst_n),
    .begin_conversion (begin_conversion),
    .complete         (complete),
    .ready_rise       (ready_rise),
    .snapshot_rise    (snapshot_rise),
    .ready_fall       (ready_fall),
    .snapshot_fall    (snapshot_fall),
    .window_end       (window_end),
    .code_pair        (code_pair),
    .code_step        (code_step),
    .code_load        (code_load),
    .code_value       (code_value),
    .sum_q            (sum_q),
    .frequency        (frequency),
    .position         (position),
    .origin           (origin),
    .sum_code         (sum_code),
    .overrange        (overrange),
    .miscount         (miscount)
  );

  kimpad_decoder #(
    .WINDOWS       (WINDOWS),
    .SUM_BITS      (SUM_BITS),
    .CODE_SUM_BITS (CODE_SUM_BITS)
  ) u_decoder (
    .clk_ref          (clk_ref),
    .rst_n            (ref_rst_n),
    .begin_conversion (begin_conversion),
    .complete         (complete),
    .sum_q            (sum_q),
    .frequency        (frequency),
    .position         (position),
    .origin           (origin),
    .sum_code         (sum_code),
    .phase            (phase),
    .fnom             (fnom),
    .done             (done),
    .finished         (finished)
  );

endmodule
