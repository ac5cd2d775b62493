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
  output logic        done,
  output logic        overrange,
  output logic [9:0]  fnom
);

  localparam int SUM_BITS      = 13 + $clog2(WINDOWS);
  localparam int CODE_SUM_BITS = 4 + $clog2(WINDOWS);

  logic                       ref_rst_n;
  logic                       begin_conversion;
  logic [1:0]                 quarter;
  logic                       count_clear;
  logic                       window_end;
  logic [3:0]                 code_pair;
  logic                       code_load;
  logic [2:0]                 code_value;
  logic [9:0]                 snapshot;
  logic                       ready;
  logic                       complete;
  logic                       finished;
  logic signed [SUM_BITS-1:0] sum_i, sum_q, sum_p;
  logic [CODE_SUM_BITS-1:0]   sum_code;

  // ==========================================================================
  // CCO domain
  // ==========================================================================

  kimpad_capture u_capture (
    .clk_cco     (clk_cco),
    .rst_n       (rst_n),
    .count_clear (count_clear),
    .quarter     (quarter),
    .snapshot    (snapshot),
    .ready       (ready)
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
    .code_pair        (code_pair)
  );

  kimpad_decimator #(
    .WINDOWS       (WINDOWS),
    .SUM_BITS      (SUM_BITS),
    .CODE_SUM_BITS (CODE_SUM_BITS)
  ) u_decimator (
    .clk_ref          (clk_ref),
    .rst_n            (ref_rst_n),
    .begin_conversion (begin_conversion),
    .ready            (ready),
    .snapshot         (snapshot),
    .window_end       (window_end),
    .code_pair        (code_pair),
    .code_load        (code_load),
    .code_value       (code_value),
    .complete         (complete),
    .sum_i            (sum_i),
    .sum_q            (sum_q),
    .sum_p            (sum_p),
    .sum_code         (sum_code),
    .overrange        (overrange)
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
    .sum_i            (sum_i),
    .sum_q            (sum_q),
    .sum_p            (sum_p),
    .sum_code         (sum_code),
    .phase            (phase),
    .fnom             (fnom),
    .done             (done),
    .finished         (finished)
  );

endmodule
