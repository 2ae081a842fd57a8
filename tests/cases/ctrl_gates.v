// a one-bit driver with every port of chott_ctrl, in the form of the flow's 6_final.v,
// for tools/gen_ctrl.py's tests
module chott_ctrl (PD,
    PDB,
    PDI,
    PUB,
    RST,
    RSTB,
    SEL,
    SELB,
    SELI,
    D,
    M,
    S,
    SB,
    SS);
 input PD;
 output PDB;
 output PDI;
 output PUB;
 input RST;
 output RSTB;
 input SEL;
 output SELB;
 output SELI;
 input [5:0] D;
 output [3:0] M;
 output [5:0] S;
 output [5:0] SB;
 input [1:0] SS;

 wire net1;

 sky130_fd_sc_hd__inv_1 _00_ (.A(net1),
    .Y(SB[0]));
 sky130_fd_sc_hd__buf_2 input1 (.A(D[0]),
    .X(net1));
 sky130_fd_sc_hd__buf_2 output2 (.A(net1),
    .X(S[0]));
endmodule
