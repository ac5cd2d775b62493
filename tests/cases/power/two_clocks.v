module two_clocks (pins_in, pins_out);
 input [3:0] pins_in;
 output [1:0] pins_out;

 wire fast_clock;
 wire slow_clock;
 wire fast_q;
 wire slow_q;
 wire fast_d;
 wire joined;
 wire tie;

 sg13g2_buf_16 fast_root (.A(pins_in[3]),
    .X(fast_clock));
 sg13g2_inv_1 slow_root (.A(pins_in[2]),
    .Y(slow_clock));
 sg13g2_tiehi \tie$cell  (.L_HI(tie));
 sg13g2_dfrbpq_1 \fast.q$flop  (.RESET_B(pins_in[1]),
    .D(fast_d),
    .Q(fast_q),
    .CLK(fast_clock));
 sg13g2_inv_1 fast_gate (.A(fast_q),
    .Y(fast_d));
 sg13g2_dfrbpq_1 slow_flop (.RESET_B(tie),
    .D(joined),
    .Q(slow_q),
    .CLK(slow_clock));
 sg13g2_nand2_1 join_gate (.A(fast_q),
    .B(slow_q),
    .Y(joined));
 sg13g2_buf_1 out_fast (.A(fast_q),
    .X(pins_out[1]));
 sg13g2_buf_1 out_slow (.A(slow_q),
    .X(pins_out[0]));
endmodule
