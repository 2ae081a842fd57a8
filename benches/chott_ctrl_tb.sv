// chott_ctrl_tb -- self-check of the switch drivers against a reference model.
// 1. power-up: pins driven at time 0, every output known and right 1 ps later;
// 2. every one of the 128 input vectors, every output 0 or 1 and equal to the model;
// 3. a floating or unknown pin gives an unknown on its own outputs, and no other
//    output moves.
// Prints "check ... FAILED" lines and the totals "logic checks N failed M"; the bench
// driver (chott/logic_bench.py) turns them into failures = N.
`timescale 1ns / 1ps

module chott_ctrl_tb;
  logic [5:0] d;
  logic       sel;
  wire  [5:0] s, sb;
  wire        seli, selb;

  chott_ctrl dut (.D(d), .SEL(sel), .S(s), .SB(sb), .SELI(seli), .SELB(selb));

  int checks = 0;
  int failed = 0;

  // reference: bit i closes S[i] when the code bit is 1, SB[i] when it is 0
  function automatic logic [13:0] model(input logic [5:0] code, input logic select);
    logic [13:0] r;
    for (int i = 0; i < 6; i++) begin
      r[i]     = (code[i] == 1'b1) ? 1'b1 : 1'b0;   // S[i]
      r[6 + i] = (code[i] == 1'b1) ? 1'b0 : 1'b1;   // SB[i]
    end
    r[12] = select ? 1'b1 : 1'b0;                    // SELI
    r[13] = select ? 1'b0 : 1'b1;                    // SELB
    return r;
  endfunction

  function automatic logic [13:0] outputs();
    return {selb, seli, sb, s};
  endfunction

  function automatic string name(input int k);
    if (k < 6) return $sformatf("S%0d", k);
    if (k < 12) return $sformatf("SB%0d", k - 6);
    return (k == 12) ? "SELI" : "SELB";
  endfunction

  // every output 0 or 1 (no x, no z) and equal to the model
  task automatic check_known(input string what);
    logic [13:0] got, want;
    got  = outputs();
    want = model(d, sel);
    for (int k = 0; k < 14; k++) begin
      checks++;
      if (got[k] !== want[k]) begin
        failed++;
        $display("check %s D=%b SEL=%b: %s is %b, want %b FAILED", what, d, sel, name(k),
                 got[k], want[k]);
      end
    end
  endtask

  // outputs of pins that are x or z must be unknown; the others must follow the model
  task automatic check_unknown(input string what, input logic [13:0] unknown);
    logic [13:0] got, want;
    got  = outputs();
    want = model(d, sel);
    for (int k = 0; k < 14; k++) begin
      checks++;
      if (unknown[k] ? !$isunknown(got[k]) : (got[k] !== want[k])) begin
        string expected;
        expected = unknown[k] ? string'("x or z") : $sformatf("%b", want[k]);
        failed++;
        $display("check %s D=%b SEL=%b: %s is %b, want %s FAILED", what, d, sel, name(k),
                 got[k], expected);
      end
    end
  endtask

  initial begin
    // power-up: the tester's code on the pins from time 0
    d = 6'b101001;
    sel = 1'b1;
    #0.001 check_known("power-up");

    for (int v = 0; v < 128; v++) begin
      {sel, d} = v[6:0];
      #1 check_known("vector");
    end

    // one pin at a time floating, then unknown, the others at a code
    for (int i = 0; i < 7; i++) begin
      d = 6'b010101;
      sel = 1'b0;
      for (int level = 0; level < 2; level++) begin
        logic [13:0] unknown;
        unknown = '0;
        if (i < 6) begin
          d[i] = level ? 1'bx : 1'bz;
          unknown[i] = 1'b1;
          unknown[6 + i] = 1'b1;
        end else begin
          sel = level ? 1'bx : 1'bz;
          unknown[12] = 1'b1;
          unknown[13] = 1'b1;
        end
        #1 check_unknown(level ? "unknown pin" : "floating pin", unknown);
      end
    end

    // back to a code after the pins were unknown
    d = 6'b010110;
    sel = 1'b0;
    #1 check_known("recovery");

    $display("logic checks %0d failed %0d", checks, failed);
    $finish;
  end
endmodule
