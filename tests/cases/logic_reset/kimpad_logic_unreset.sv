// ---------------------------------------------------------------------------
// kimpad_logic_unreset.sv   Top with miscount from a register without reset
// ---------------------------------------------------------------------------

module kimpad_logic #(
  parameter int WINDOWS = 16
) (
  input  logic [3:0]  pins_in,
  output logic [31:0] pins_out,
  output logic [4:0]  pins_status
);

  logic [16:0] phase;
  logic [2:0]  code;
  logic [1:0]  quarter;
  logic        done;
  logic        overrange;
  logic        busy;
  logic        miscount;
  logic [10:0] fnom;

  kimpad_converter #(.WINDOWS(WINDOWS)) u_converter (
    .clk_cco   (pins_in[3]),
    .clk_ref   (pins_in[2]),
    .rst_n     (pins_in[1]),
    .start     (pins_in[0]),
    .phase     (phase),
    .code      (code),
    .quarter   (quarter),
    .done      (done),
    .overrange (overrange),
    .busy      (busy),
    .miscount  (miscount),
    .fnom      (fnom)
  );

  assign pins_out    = {phase, code, fnom, done};
  logic miscount_held;

  always_ff @(posedge pins_in[2])
    if (done) miscount_held <= miscount;

  assign pins_status = {quarter, overrange, busy, miscount_held};

endmodule
