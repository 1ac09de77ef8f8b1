// hand-written in the form of the flow's 6_final.v
module sequencer (bias_on,
    boost,
    clamp,
    clk,
    pd,
    ready);
 output bias_on;
 output boost;
 output clamp;
 input clk;
 input pd;
 output ready;

 wire _03_;
 wire \count[0] ;
 wire gated_clock;
 wire net1;
 wire net2;

 sg13g2_buf_1 input2 (.A(pd),
    .X(net1));
 sg13g2_inv_1 _25_ (.Y(bias_on),
    .A(net1));
 sg13g2_lgcp_1 clock_gate (.EN(bias_on),
    .CLK(clk),
    .GCLK(gated_clock));
 sg13g2_dfrbp_1 \count[0]$_DFFE_PP0P_  (.RESET_B(bias_on),
    .D(_03_),
    .Q(\count[0] ),
    .Q_N(),
    .CLK(gated_clock));
 sg13g2_nor2_1 _24_ (.A(net1), .B(\count[0] ), .Y(boost));
 sg13g2_xor2_1 _23_ (.B(net2),
    .A(\count[0] ),
    .X(_03_));
 sg13g2_inv_1 _30_ (.A(ready), .Y(clamp)); // clamp is the inverse of ready
 sg13g2_tiehi \release_sync[0]$_DFF_PP0__1  (.L_HI(net2));
 sg13g2_buf_1 output6 (.A(\count[0] ),
    .X(ready));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_1 ();
endmodule
