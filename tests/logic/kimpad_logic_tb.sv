// ---------------------------------------------------------------------------
// kimpad_logic_tb.sv   Verilator wrapper for the logic testbench
// ---------------------------------------------------------------------------

module kimpad_logic_tb (
  input  logic [3:0]  short_pins_in,
  output logic [31:0] short_pins_out,
  input  logic [3:0]  long_pins_in,
  output logic [31:0] long_pins_out,
  input  logic [4:0]  counter_in,
  output logic [9:0]  counter_next
);

  kimpad_logic #(.WINDOWS(16)) u_short (
    .pins_in  (short_pins_in),
    .pins_out (short_pins_out)
  );

  kimpad_logic #(.WINDOWS(1024)) u_long (
    .pins_in  (long_pins_in),
    .pins_out (long_pins_out)
  );

  // counter_in = {clk, clear_n, arm_n, early_down, down}
  kimpad_counter u_counter (
    .clk        (counter_in[4]),
    .clear_n    (counter_in[3]),
    .arm_n      (counter_in[2]),
    .early_down (counter_in[1]),
    .down       (counter_in[0]),
    .count_next (counter_next)
  );

endmodule
