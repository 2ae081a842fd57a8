// a one-bit driver with every port of chott_ctrl, in the form of the flow's 6_final.v,
// for tools/gen_ctrl.py's tests
module chott_ctrl (HOLDD,
    PARK,
    PD,
    PDB,
    PDI,
    PORD,
    PUB,
    RST,
    RSTB,
    RSTI,
    SEL,
    SELB,
    SELI,
    STL,
    STLD,
    D,
    M,
    S,
    SB,
    SS);
 input HOLDD;
 output PARK;
 input PD;
 output PDB;
 output PDI;
 input PORD;
 output PUB;
 input RST;
 output RSTB;
 output RSTI;
 input SEL;
 output SELB;
 output SELI;
 output STL;
 input STLD;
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
