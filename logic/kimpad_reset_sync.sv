// ---------------------------------------------------------------------------
// kimpad_reset_sync.sv   Asynchronous assert, synchronous release
// ---------------------------------------------------------------------------

module kimpad_reset_sync #(
  parameter int STAGES = 2
) (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic [STAGES-1:0] chain;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) chain <= '0;
    else        chain <= {chain[STAGES-2:0], 1'b1};

  assign rst_sync_n = chain[STAGES-1];

endmodule
