module unknown_cell (pins_in, pins_out);
 input [3:0] pins_in;
 output [0:0] pins_out;

 wire root;

 sg13g2_buf_16 root_buffer (.A(pins_in[3]),
    .X(root));
 sg13g2_nokit_1 stray (.A(root),
    .Y(pins_out[0]));
endmodule
