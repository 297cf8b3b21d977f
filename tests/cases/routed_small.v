module tiny (clk,
    en_q,
    q,
    en,
    d);
 input clk;
 output en_q;
 output [1:0] q;
 input en;
 input [1:0] d;

 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;
 wire net1;
 wire net2;

 // clock tree
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_2 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sg13g2_buf_2 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \en_q$_DFF_PN0_  (.RESET_B(net1),
    .D(en),
    .Q(en_q),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi \en_q$_DFF_PN0__1  (.L_HI(net1));
 sg13g2_dfrbpq_1 \q[0]$_DFF_P_  (.RESET_B(net2),
    .D(d[0]),
    .Q(q[0]),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \q[1]$_DFF_P_  (.RESET_B(net2),
    .D(d[1]),
    .Q(q[1]),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_tiehi tie (.L_HI(net2));
endmodule
