module sequencer (arm_a,
    arm_b,
    clk,
    data_n,
    en,
    blank);
 output arm_a;
 output arm_b;
 input clk;
 input data_n;
 input en;
 input [1:0] blank;

 wire \state[0] ;

 sg13g2_dfrbpq_1 \state$_DFF_PN0_  (.RESET_B(en),
    .D(data_n),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_nor2b_9 _1_ (.A(blank[1]),
    .B_N(\state[0] ),
    .Y(arm_a));
 sg13g2_nand2b_1 _2_ (.Y(arm_b),
    .B(\state[0] ),
    .A_N(blank[0]));
endmodule
