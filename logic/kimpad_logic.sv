// ---------------------------------------------------------------------------
// kimpad_logic.sv   Vector-port top for d_cosim and synthesis
// ---------------------------------------------------------------------------

// The d_cosim shim built by vlnggen reorders ports, so the top carries one
// input and one output vector. Index 0 of each d_cosim pin list is the MSB.
module kimpad_logic #(
  parameter int WINDOWS = 16
) (
  input  logic [3:0]  pins_in,
  output logic [36:0] pins_out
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

  assign pins_out = {phase, code, quarter, done, overrange, busy, miscount, fnom};

endmodule
