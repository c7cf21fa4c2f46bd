module tiny (CLK,
    RSTN,
    A,
    Y,
    Q);
 input CLK;
 input RSTN;
 input A;
 output Y;
 output [1:0] Q;

 wire n1;
 wire \state[0] ;
 wire _005_;

 sky130_fd_sc_hd__inv_1 _1_ (.Y(n1),
    .A(A));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.Q(\state[0] ),
    .RESET_B(RSTN),
    .D(n1),
    .CLK(CLK));
 sky130_fd_sc_hd__ha_1 adder (.B(\state[0] ),
    .A(n1),
    .SUM(_005_),
    .COUT());
 sky130_fd_sc_hd__nand2_1 gate (.B(1'b1),
    .A(_005_),
    .Y(Y));
 assign Q[0] = \state[0] ;
 assign Q[1] = 1'b0;
endmodule
