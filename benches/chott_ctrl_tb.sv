// chott_ctrl_tb -- self-check of the switch drivers against a reference model.
// 1. power-up: pins driven at time 0, every output known and right 1 ps later;
// 2. every one of the 16384 input vectors, every output 0 or 1 and equal to the model;
// 3. a floating or unknown pin gives an unknown on exactly the outputs that it can move,
//    and no other output moves.
// Prints "check ... FAILED" lines and the totals "logic checks N failed M"; the bench
// driver (chott/logic_bench.py) turns them into failures = N.
`timescale 1ns / 1ps

module chott_ctrl_tb;
  localparam int OUTPUTS = 25;
  localparam int PINS = 14;

  logic [5:0] d;
  logic       sel;
  logic [1:0] ss;
  logic       rst, pd;
  logic       pord, holdd, stld;
  wire  [5:0] s, sb;
  wire        seli, selb;
  wire  [3:0] m;
  wire        pub, rstb, pdi, pdb;
  wire        park, rsti, stl;

  chott_ctrl dut (.D(d), .SEL(sel), .SS(ss), .RST(rst), .PD(pd), .PORD(pord), .HOLDD(holdd),
                  .STLD(stld), .S(s), .SB(sb), .SELI(seli), .SELB(selb), .M(m), .PUB(pub),
                  .RSTB(rstb), .PDI(pdi), .PDB(pdb), .PARK(park), .RSTI(rsti), .STL(stl));

  int checks = 0;
  int failed = 0;

  // REFERENCE
  // pins {STLD, HOLDD, PORD, PD, RST, SS1, SS0, SEL, D5..D0}; outputs {STL, RSTI, PARK, PDB,
  // PDI, RSTB, PUB, M3..M0, SELB, SELI, SB5..SB0, S5..S0}
  function automatic logic [OUTPUTS-1:0] model(input logic [PINS-1:0] pins);
    logic [OUTPUTS-1:0] r;
    logic [5:0] code;
    logic select, down, reset, por_done, hold_done, settle_done, park, reset_inside;
    logic [1:0] sensor;
    code   = pins[5:0];
    select = pins[6];
    sensor = pins[8:7];
    reset  = pins[9];
    down   = pins[10];
    por_done    = pins[11];
    hold_done   = pins[12];
    settle_done = pins[13];
    park         = down || !por_done;
    reset_inside = reset || park || !hold_done;
    for (int i = 0; i < 6; i++) begin
      r[i]     = code[i];                        // S[i]: bit i to SENSE
      r[6 + i] = !code[i];                       // SB[i]: bit i to SENS_REF
    end
    r[12] = select;                              // SELI
    r[13] = !select;                             // SELB
    for (int k = 0; k < 4; k++)
      r[14 + k] = (sensor == k);                 // M[k]: sensor k on the buses
    r[18] = select || down;                      // PUB: pull-up on while low
    r[19] = !reset_inside;                       // RSTB: reset while low
    r[20] = down;                                // PDI
    r[21] = !down;                               // PDB
    r[22] = park;                                // PARK: PD, or the power-on timer running
    r[23] = reset_inside;                        // RSTI: RST, the park, or the hold timer
    r[24] = reset_inside || !settle_done;        // STL: reset, or the settle timer running
    return r;
  endfunction

  function automatic logic [PINS-1:0] pins_now();
    return {stld, holdd, pord, pd, rst, ss, sel, d};
  endfunction

  function automatic logic [OUTPUTS-1:0] outputs();
    return {stl, rsti, park, pdb, pdi, rstb, pub, m, selb, seli, sb, s};
  endfunction

  function automatic string name(input int k);
    if (k < 6) return $sformatf("S%0d", k);
    if (k < 12) return $sformatf("SB%0d", k - 6);
    if (k == 12) return "SELI";
    if (k == 13) return "SELB";
    if (k < 18) return $sformatf("M%0d", k - 14);
    case (k)
      18: return "PUB";
      19: return "RSTB";
      20: return "PDI";
      21: return "PDB";
      22: return "PARK";
      23: return "RSTI";
      default: return "STL";
    endcase
  endfunction

  // every output 0 or 1 (no x, no z) and equal to the model
  task automatic check_known(input string what);
    logic [OUTPUTS-1:0] got, want;
    got  = outputs();
    want = model(pins_now());
    for (int k = 0; k < OUTPUTS; k++) begin
      checks++;
      if (got[k] !== want[k]) begin
        failed++;
        $display("check %s pins=%b: %s is %b, want %b FAILED", what, pins_now(), name(k),
                 got[k], want[k]);
      end
    end
  endtask

  // with pin p unknown, an output that the model moves with p must be unknown and every
  // other output must keep its value
  task automatic check_unknown(input string what, input int p, input logic [PINS-1:0] known);
    logic [PINS-1:0] low, high;
    logic [OUTPUTS-1:0] got, want_low, want_high;
    low = known;
    high = known;
    low[p] = 1'b0;
    high[p] = 1'b1;
    want_low  = model(low);
    want_high = model(high);
    got = outputs();
    for (int k = 0; k < OUTPUTS; k++) begin
      checks++;
      if (want_low[k] !== want_high[k] ? !$isunknown(got[k]) : (got[k] !== want_low[k])) begin
        string expected;
        expected = want_low[k] !== want_high[k] ? string'("x or z") : $sformatf("%b", want_low[k]);
        failed++;
        $display("check %s pin %0d pins=%b: %s is %b, want %s FAILED", what, p, pins_now(),
                 name(k), got[k], expected);
      end
    end
  endtask

  initial begin
    // power-up: the tester's pins from time 0, sensor 2 selected and running, every timer
    // cleared
    {stld, holdd, pord, pd, rst, ss, sel, d} = 14'b000_00_10_1_101001;
    #0.001 check_known("power-up");

    for (int v = 0; v < 16384; v++) begin
      {stld, holdd, pord, pd, rst, ss, sel, d} = v[PINS-1:0];
      #1 check_known("vector");
    end

    // one pin at a time floating, then unknown, the others at a state where it matters:
    // running, every timer done
    for (int p = 0; p < PINS; p++) begin
      for (int level = 0; level < 2; level++) begin
        logic [PINS-1:0] known;
        known = 14'b111_00_01_0_010101;
        {stld, holdd, pord, pd, rst, ss, sel, d} = known;
        case (p)
          0: d[0] = level ? 1'bx : 1'bz;
          1: d[1] = level ? 1'bx : 1'bz;
          2: d[2] = level ? 1'bx : 1'bz;
          3: d[3] = level ? 1'bx : 1'bz;
          4: d[4] = level ? 1'bx : 1'bz;
          5: d[5] = level ? 1'bx : 1'bz;
          6: sel = level ? 1'bx : 1'bz;
          7: ss[0] = level ? 1'bx : 1'bz;
          8: ss[1] = level ? 1'bx : 1'bz;
          9: rst = level ? 1'bx : 1'bz;
          10: pd = level ? 1'bx : 1'bz;
          11: pord = level ? 1'bx : 1'bz;
          12: holdd = level ? 1'bx : 1'bz;
          default: stld = level ? 1'bx : 1'bz;
        endcase
        #1 check_unknown(level ? "unknown pin" : "floating pin", p, known);
      end
    end

    // back to a state after the pins were unknown
    {stld, holdd, pord, pd, rst, ss, sel, d} = 14'b101_01_11_0_010110;
    #1 check_known("recovery");

    $display("logic checks %0d failed %0d", checks, failed);
    $finish;
  end
endmodule
