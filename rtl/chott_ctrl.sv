// chott_ctrl -- switch drivers of the gain code, select, sensor, reset, power-down and settle phase.
module chott_ctrl (
    input  logic [5:0] D,     // gain code, static
    input  logic       SEL,   // 1: OUT = BPO, 0: OUT = SENSE
    input  logic [1:0] SS,    // sensor select, static
    input  logic       RST,   // band-pass reset, held 1 ms by the tester after any change
    input  logic       PD,    // power-down
    input  logic       PORD,  // power-on timer done: bias chain up
    input  logic       HOLDD, // hold timer done: park released long enough
    input  logic       STLD,  // settle timer done
    output logic [5:0] S,     // bit switch to SENSE side, = D
    output logic [5:0] SB,    // bit switch to SENS_REF side, = not D
    output logic       SELI,  // = SEL
    output logic       SELB,  // = not SEL
    output logic [3:0] M,     // mux switches of sensor SS, one-hot
    output logic       PUB,   // SENS_REF pull-up on while low: SEL = 0 and not PD
    output logic       RSTB,  // = not RSTI, reset switches on while low
    output logic       PDI,   // = PD, output pull-down
    output logic       PDB,   // = not PD, bias pull-ups and vg park on while low
    output logic       PARK,  // vg and the settle bias parked at VCM
    output logic       RSTI,  // internal reset: RST, the park, or the hold after it
    output logic       STL    // settle phase: the internal reset and the settle timer
);
  assign S    = D;
  assign SB   = ~D;
  assign SELI = SEL;
  assign SELB = ~SEL;

  // SENSOR DECODE
  // the selection holds through power-down, so the bus stays on a sensor diode
  assign M[0] = (SS == 2'd0);
  assign M[1] = (SS == 2'd1);
  assign M[2] = (SS == 2'd2);
  assign M[3] = (SS == 2'd3);

  // MODES
  assign PUB  = SEL | PD;
  assign PDI  = PD;
  assign PDB  = ~PD;

  // POWER-UP AND SETTLE PHASE
  // the park holds until the power-on timer is done, and the reset until the hold
  // timer has run from the park's release, whatever RST and PD do meanwhile
  assign PARK = PD | ~PORD;
  assign RSTI = RST | PARK | ~HOLDD;
  assign RSTB = ~RSTI;
  assign STL  = RSTI | ~STLD;
endmodule
