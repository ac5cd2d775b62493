// ---------------------------------------------------------------------------
// kimpad_logic_tb.sv   Verilator wrapper for the logic testbench
// ---------------------------------------------------------------------------

module kimpad_logic_tb (
  input  logic [3:0]  short_pins_in,
  output logic [36:0] short_pins_out,
  input  logic [3:0]  long_pins_in,
  output logic [36:0] long_pins_out,
  input  logic [2:0]  counter_in,
  output logic [7:0]  counter_high,
  output logic [2:0]  counter_low,
  input  logic [4:0]  capture_in,
  output logic [10:0] capture_out
);

  logic [31:0] short_out, long_out;
  logic [4:0]  short_status, long_status;

  kimpad_logic #(.WINDOWS(16)) u_short (
    .pins_in     (short_pins_in),
    .pins_out    (short_out),
    .pins_status (short_status)
  );

  kimpad_logic #(.WINDOWS(1024)) u_long (
    .pins_in     (long_pins_in),
    .pins_out    (long_out),
    .pins_status (long_status)
  );

  // {phase, code, quarter, done, overrange, busy, miscount, fnom}
  assign short_pins_out = {short_out[31:12], short_status[4:3], short_out[0],
                           short_status[2:0], short_out[11:1]};
  assign long_pins_out  = {long_out[31:12], long_status[4:3], long_out[0],
                           long_status[2:0], long_out[11:1]};

  // counter_in = {clk, clear_n, down}
  kimpad_counter u_counter (
    .clk     (counter_in[2]),
    .clear_n (counter_in[1]),
    .down    (counter_in[0]),
    .high    (counter_high),
    .low     (counter_low)
  );

  // capture_in = {clk, rst_n, count_clear, quarter}, capture_out = {ready, snapshot}
  kimpad_capture u_capture (
    .clk         (capture_in[4]),
    .rst_n       (capture_in[3]),
    .count_clear (capture_in[2]),
    .quarter     (capture_in[1:0]),
    .snapshot    (capture_out[9:0]),
    .ready       (capture_out[10])
  );

endmodule
