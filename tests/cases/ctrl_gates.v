// a two-bit driver in the form of the flow's 6_final.v, for tools/gen_ctrl.py's tests
module chott_ctrl (SEL,
    SELB,
    SELI,
    D,
    S,
    SB);
 input SEL;
 output SELB;
 output SELI;
 input [5:0] D;
 output [5:0] S;
 output [5:0] SB;

 wire net1;

 sky130_fd_sc_hd__inv_1 _00_ (.A(net1),
    .Y(SB[0]));
 sky130_fd_sc_hd__buf_2 input1 (.A(D[0]),
    .X(net1));
 sky130_fd_sc_hd__buf_2 output2 (.A(net1),
    .X(S[0]));
endmodule
