// chott_model -- behavioural model of the CHOTT channel, compiled by OpenVAF
// Sensor, sense pole, band-pass with its 6-bit gain code, output buffer and the
// channel's noise, with parameters measured by block runs of the transistors at one
// corner and sample (python3 -m chott.model_bench writes them as a .model card).
// Continuous-time constructs only: plain equations and ddt on internal nodes.
//
//   V(SENSE) - V(SENS_S) = V0 + ST (T - T0) + k (T - T0)^2     behind r_sense
//   SENSE sees Cin(code) to VSS and Cf(code) across r_sense: the sense pole
//   1 / (2 pi r_sense (Cin + Cf)) with its zero 1 / (2 pi r_sense Cf)
//   V(BPO) = BPO_DC - G(code) s wL / ((s + wL)(1 + s/wH)) (V(SENSE) - V(SENS_REF))
//   V(OUT) = (OS + A V(SEL ? BPO : SENSE)) / (1 + s/wB)
//
// T is V(TEMP, VSS) in degrees Celsius, 1 V per C.
// D5..D0 and SEL are static: a pin above V(VDD, VSS)/2 is a 1.
// G(code) = G0 + sum of bit weights, and Cin(code), Cf(code) likewise: the array's
// input capacitor C1 is a base plus six binary-weighted groups of MIM units switched
// onto SENSE, so all three are linear in the bits; a least-squares fit of the measured
// codes leaves gain residuals far below the 1.6% code step (the bench prints the
// largest), where a 64-entry table would add 58 parameters for nothing. Cf couples
// SENSE to the source side and grows with the code (0.9 to 1.5 pF at tt): read from
// the sense node's response, it puts a zero near 5 times the pole.
// Noise: white and 1/f densities referred to the temperature input (fitted from 100 Hz
// to 5 kHz at the noisier of codes 0 and 63), applied as a voltage in series with the
// sensor (ST x temperature noise); r_sense is noiseless, its share is in the
// densities. Noise speaks in .noise only, never in a transient.

`include "constants.vams"
`include "disciplines.vams"

module chott_model(VDD, VSS, TEMP, SENS_S, SENS_REF, D5, D4, D3, D2, D1, D0, SEL,
                   SENSE, BPO, OUT);
    inout VDD, VSS, TEMP, SENS_S, SENS_REF, D5, D4, D3, D2, D1, D0, SEL, SENSE, BPO, OUT;
    electrical VDD, VSS, TEMP, SENS_S, SENS_REF, D5, D4, D3, D2, D1, D0, SEL, SENSE, BPO, OUT;
    electrical src, lp, bp, ob;

    // sensor
    parameter real t0 = 35.0;                 // C, centre of the fit
    parameter real v0 = 0.34;                 // V at t0
    parameter real st = -1.346e-3;            // V/K at t0
    parameter real k = 2.6e-8;                // V/K^2
    parameter real r_sense = 1.9e6 from (0:inf);   // Ohm, small-signal at 20 nA
    // input capacitance of SENSE: base and bits 0..5
    parameter real cin0 = 5e-12 from [0:inf);
    parameter real cin_b0 = 0.0;
    parameter real cin_b1 = 0.0;
    parameter real cin_b2 = 0.0;
    parameter real cin_b3 = 0.0;
    parameter real cin_b4 = 0.0;
    parameter real cin_b5 = 0.0;
    // capacitance across r_sense: base and bits 0..5
    parameter real cf0 = 0.0 from [0:inf);
    parameter real cf_b0 = 0.0;
    parameter real cf_b1 = 0.0;
    parameter real cf_b2 = 0.0;
    parameter real cf_b3 = 0.0;
    parameter real cf_b4 = 0.0;
    parameter real cf_b5 = 0.0;
    // band-pass: mid-band gain, base and bit weights, and its corners
    parameter real g0 = 40.0;
    parameter real g_b0 = 0.635;
    parameter real g_b1 = 1.27;
    parameter real g_b2 = 2.54;
    parameter real g_b3 = 5.08;
    parameter real g_b4 = 10.16;
    parameter real g_b5 = 20.32;
    parameter real f_low = 5.0 from (0:inf);      // Hz
    parameter real f_high = 50e3 from (0:inf);    // Hz
    parameter real bpo_dc = 0.5;                  // V, BPO at rest
    // output buffer: offset and DC gain for each input, one pole
    parameter real buf_os0 = 0.0;                 // V, SEL = 0 (SENSE)
    parameter real buf_gain0 = 1.0;
    parameter real buf_os1 = 0.0;                 // V, SEL = 1 (BPO)
    parameter real buf_gain1 = 1.0;
    parameter real f_buf = 100e3 from (0:inf);    // Hz
    // noise referred to the temperature input
    parameter real nt_white = 0.0 from [0:inf);   // K/sqrt(Hz)
    parameter real nt_flicker = 0.0 from [0:inf); // K/sqrt(Hz) of the 1/f part at 1 kHz

    real dt, vt, half, b0, b1, b2, b3, b4, b5, sel, g, cin, cf, vin, vbuf;

    analog begin
        // static pins
        half = 0.5 * V(VDD, VSS);
        b0 = V(D0, VSS) > half ? 1.0 : 0.0;
        b1 = V(D1, VSS) > half ? 1.0 : 0.0;
        b2 = V(D2, VSS) > half ? 1.0 : 0.0;
        b3 = V(D3, VSS) > half ? 1.0 : 0.0;
        b4 = V(D4, VSS) > half ? 1.0 : 0.0;
        b5 = V(D5, VSS) > half ? 1.0 : 0.0;
        sel = V(SEL, VSS) > half ? 1.0 : 0.0;
        g = g0 + b0 * g_b0 + b1 * g_b1 + b2 * g_b2 + b3 * g_b3 + b4 * g_b4 + b5 * g_b5;
        cin = cin0 + b0 * cin_b0 + b1 * cin_b1 + b2 * cin_b2 + b3 * cin_b3 + b4 * cin_b4
              + b5 * cin_b5;
        cf = cf0 + b0 * cf_b0 + b1 * cf_b1 + b2 * cf_b2 + b3 * cf_b3 + b4 * cf_b4 + b5 * cf_b5;

        // sensor behind r_sense, loaded by Cin(code), bridged by Cf(code): the sense pole
        dt = V(TEMP, VSS) - t0;
        vt = v0 + st * dt + k * dt * dt;
        V(src, SENS_S) <+ vt;
        V(src, SENS_S) <+ white_noise(st * st * nt_white * nt_white, "white");
        V(src, SENS_S) <+ flicker_noise(st * st * nt_flicker * nt_flicker * 1e3, 1.0, "flicker");
        I(src, SENSE) <+ V(src, SENSE) / r_sense;
        I(src, SENSE) <+ cf * ddt(V(src, SENSE));
        I(SENSE, VSS) <+ cin * ddt(V(SENSE, VSS));

        // band-pass: high-pass at wL as input less its low-pass, then the pole at wH
        vin = V(SENSE, SENS_REF);
        I(lp) <+ V(lp) - vin;
        I(lp) <+ ddt(V(lp)) / (`M_TWO_PI * f_low);
        I(bp) <+ V(bp) + g * (vin - V(lp));
        I(bp) <+ ddt(V(bp)) / (`M_TWO_PI * f_high);
        V(BPO, VSS) <+ bpo_dc + V(bp);

        // output buffer: SEL = 0 reads SENSE, SEL = 1 reads BPO
        vbuf = sel > 0.5 ? buf_os1 + buf_gain1 * V(BPO, VSS) : buf_os0 + buf_gain0 * V(SENSE, VSS);
        I(ob) <+ V(ob) - vbuf;
        I(ob) <+ ddt(V(ob)) / (`M_TWO_PI * f_buf);
        V(OUT, VSS) <+ V(ob);
    end
endmodule
