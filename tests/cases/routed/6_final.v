module tdc_control (clk,
    q,
    d);
 input clk;
 output [1:0] q;
 input d;

 wire clknet_0_clk;
 wire \gate.enable ;
 wire \count[0] ;

 sg13g2_buf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_1 _1_ (.CLK(clknet_0_clk),
    .D(d),
    .Q(\count[0] ),
    .RESET_B(\gate.enable ));
 sg13g2_inv_1 _2_ (.A(\count[0] ),
    .Y(q[1]));
 sg13g2_buf_1 output1 (.A(\count[0] ),
    .X(q[0]));
 sg13g2_tiehi _3_ (.L_HI(\gate.enable ));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
