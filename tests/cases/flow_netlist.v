module cal_ctrl (clk,
    code1);
 input clk;
 output [1:0] code1;

 wire \timer[0] ;
 wire \state[7] ;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire net1;

 sg13g2_dfrbpq_1 \timer[0]$_DFF_PN0_  (.RESET_B(net1),
    .D(_04_),
    .Q(\timer[0] ),
    .CLK(clk));
 sg13g2_dfrbpq_1 \code1[1]$_DFFE_PN1P_  (.RESET_B(net1),
    .D(_06_),
    .Q(_05_),
    .CLK(clk));
 sg13g2_dfrbpq_1 \state[7]$_DFF_PN0_  (.RESET_B(net1),
    .D(_07_),
    .Q(\state[7] ),
    .CLK(clk));
 sg13g2_buf_2 output3 (.A(_05_),
    .X(code1[1]));
 sg13g2_inv_1 _09_ (.A(\timer[0] ),
    .Y(_04_));
endmodule
