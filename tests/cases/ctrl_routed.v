module ctrl (clk,
    ph,
    rst_n);
 input clk;
 output ph;
 input rst_n;

 wire _0_;
 wire net3;
 wire ran;
 wire run;
 wire net;

 sg13g2_inv_1 _4__5 (.Y(net4),
    .A(clk));
 sg13g2_o21ai_1 _6_ (.B1(net3),
    .Y(_0_),
    .A1(ran),
    .A2(run));
 sg13g2_buf_1 output4 (.A(net3),
    .X(ph));
 sg13g2_dfrbpq_1 \ph$_DFF_N_  (.RESET_B(net),
    .D(_0_),
    .Q(net3),
    .CLK(net4));
 sg13g2_tiehi \ph$_DFF_N__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \ran$_DFF_NN0_  (.RESET_B(rst_n),
    .D(run),
    .Q(ran),
    .CLK(net4));
 sg13g2_fill_2 FILLER_0_1 ();
endmodule
