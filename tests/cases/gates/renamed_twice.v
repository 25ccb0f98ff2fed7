module rs_control (clk,
    cmp);
 input clk;
 input cmp;

 wire _000_;

 sg13g2_dfrbpq_1 input1 (.RESET_B(net1),
    .D(_000_),
    .Q(done),
    .CLK(clknet_0_cmp));
 sg13g2_buf_1 input1 (.A(clk),
    .X(net1));
endmodule
