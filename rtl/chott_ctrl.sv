// chott_ctrl -- switch drivers of the gain code and the output select.
// Static pins in, switch drives out; no clock and no state in the macro.
// S[i] closes the array's bit-i switch to SENSE and SB[i] its switch to SENS_REF,
// so the two are complements; SELI/SELB pick BPO or SENSE at the buffer.
module chott_ctrl (
    input  logic [5:0] D,     // gain code, static
    input  logic       SEL,   // 1: OUT = BPO, 0: OUT = SENSE
    output logic [5:0] S,     // bit switch to SENSE side, = D
    output logic [5:0] SB,    // bit switch to SENS_REF side, = not D
    output logic       SELI,  // = SEL
    output logic       SELB   // = not SEL
);
  assign S    = D;
  assign SB   = ~D;
  assign SELI = SEL;
  assign SELB = ~SEL;
endmodule
