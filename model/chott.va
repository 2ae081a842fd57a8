// chott_model -- behavioural model of the CHOTT read-out and its four sensors, for OpenVAF
// Four sensors, the sensor select, sense pole, band-pass with its 6-bit gain code, output
// buffer, reset and power-down, and the channel's noise, with parameters measured by block
// runs of the transistors at one corner and sample (python3 -m chott.model_bench writes
// them as a .model card). Continuous-time constructs only: plain equations and ddt on
// internal nodes.
//
//   V(SENSE_i) - V(SENS_S_i) = V0_i + ST_i (T_i - T0) + k_i (T_i - T0)^2   behind r_sense_i
//   the selected sensor (SS1, SS0) sees Cin(code) to VSS and Cf(code) across r_sense_i:
//   the sense pole 1 / (2 pi r_sense_i (Cin + Cf)) with its zero 1 / (2 pi r_sense_i Cf)
//   V(REFO) = V(SENS_REF_i) of the selected sensor, through the mux's on-resistance
//   V(BPO) = V(VCM) + BPO_OS - G(code) s wL / ((s + wL)(1 + s/wH)) (V(SENSE_i) - V(SENS_REF_i))
//   V(OUT) = (OS + A V(SEL ? BPO : SENSE_i)) / (1 + s/wB)
//
// T_i is V(TEMP_i, VSS) in degrees Celsius, 1 V per C: each tile has its own temperature.
// D5..D0, SEL, SS1, SS0, RST and PD are static: a pin above V(VDD, VSS)/2 is a 1.
// RST: BPO held at VCM, its rest level within the OTA's offset, and no tone through.
// PD: every bias stops, the sensors rest on their tile grounds, BPO is held as in RST,
// OUT sits at VSS, and the supply draws no current beyond the reference, which the
// power-down switch takes to VDD.
// G(code) = G0 + sum of bit weights, and Cin(code), Cf(code) likewise: the array's
// input capacitor C1 is a base plus six binary-weighted groups of MIM units switched
// onto SENSE, so all three are linear in the bits; a least-squares fit of the measured
// codes leaves gain residuals far below the 1.6% code step (the bench prints the
// largest), where a 64-entry table would add 58 parameters for nothing. Cf couples
// SENSE to the source side and grows with the code (0.9 to 1.5 pF at tt): read from
// the sense node's response, it puts a zero near 5 times the pole. The band-pass, array
// and buffer are shared by the four sensors, so their parameters are too.
// Noise: white and 1/f voltage densities at the band-pass input (fitted from 100 Hz to
// 5 kHz at the noisier of codes 0 and 63), applied in series with each sensor; r_sense is
// noiseless, its share is in the densities. Noise speaks in .noise only, never in a
// transient.

`include "constants.vams"
`include "disciplines.vams"

module chott_model(VDD, VSS, IREF, VCM, TEMP0, TEMP1, TEMP2, TEMP3,
                   SENS_S0, SENS_S1, SENS_S2, SENS_S3, SENSE0, SENSE1, SENSE2, SENSE3,
                   SENS_REF0, SENS_REF1, SENS_REF2, SENS_REF3, D5, D4, D3, D2, D1, D0, SEL,
                   SS1, SS0, RST, PD, OUT, REFO, BPO);
    inout VDD, VSS, IREF, VCM, TEMP0, TEMP1, TEMP2, TEMP3, SENS_S0, SENS_S1, SENS_S2, SENS_S3,
          SENSE0, SENSE1, SENSE2, SENSE3, SENS_REF0, SENS_REF1, SENS_REF2, SENS_REF3,
          D5, D4, D3, D2, D1, D0, SEL, SS1, SS0, RST, PD, OUT, REFO, BPO;
    electrical VDD, VSS, IREF, VCM, TEMP0, TEMP1, TEMP2, TEMP3, SENS_S0, SENS_S1, SENS_S2,
               SENS_S3, SENSE0, SENSE1, SENSE2, SENSE3, SENS_REF0, SENS_REF1, SENS_REF2,
               SENS_REF3, D5, D4, D3, D2, D1, D0, SEL, SS1, SS0, RST, PD, OUT, REFO, BPO;
    electrical src0, src1, src2, src3, lp, bp, ob;

    // sensors: sense voltage at t0, its slope and curvature, small-signal resistance at 20 nA
    parameter real t0 = 35.0;                          // C, centre of the fits
    parameter real v0_0 = 0.34;                        // V at t0
    parameter real st_0 = -1.346e-3;                   // V/K at t0
    parameter real k_0 = 2.6e-8;                       // V/K^2
    parameter real r_sense_0 = 1.9e6 from (0:inf);     // Ohm
    parameter real v0_1 = 0.34;
    parameter real st_1 = -1.346e-3;
    parameter real k_1 = 2.6e-8;
    parameter real r_sense_1 = 1.9e6 from (0:inf);
    parameter real v0_2 = 0.34;
    parameter real st_2 = -1.346e-3;
    parameter real k_2 = 2.6e-8;
    parameter real r_sense_2 = 1.9e6 from (0:inf);
    parameter real v0_3 = 0.34;
    parameter real st_3 = -1.346e-3;
    parameter real k_3 = 2.6e-8;
    parameter real r_sense_3 = 1.9e6 from (0:inf);
    // mux: a Kelvin switch on, tens of kOhm; REFO carries only a meter's current, so no
    // bench reads it
    parameter real r_mux = 50e3 from (0:inf);          // Ohm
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
    // band-pass: mid-band gain, base and bit weights, its corners, and BPO's rest against VCM
    parameter real g0 = 40.0;
    parameter real g_b0 = 0.635;
    parameter real g_b1 = 1.27;
    parameter real g_b2 = 2.54;
    parameter real g_b3 = 5.08;
    parameter real g_b4 = 10.16;
    parameter real g_b5 = 20.32;
    parameter real f_low = 5.0 from (0:inf);      // Hz
    parameter real f_high = 50e3 from (0:inf);    // Hz
    parameter real bpo_os = 0.0;                  // V, BPO at rest less V(VCM)
    // output buffer: offset and DC gain for each input, one pole
    parameter real buf_os0 = 0.0;                 // V, SEL = 0 (SENSE)
    parameter real buf_gain0 = 1.0;
    parameter real buf_os1 = 0.0;                 // V, SEL = 1 (BPO)
    parameter real buf_gain1 = 1.0;
    parameter real f_buf = 100e3 from (0:inf);    // Hz
    // supply: the reference's diode voltage, and the current drawn beyond the reference
    parameter real v_ref = 1.0;                   // V, V(VDD, IREF) at 1 uA
    parameter real i_dd = 0.0 from [0:inf);       // A
    // noise at the band-pass input
    parameter real nv_white = 0.0 from [0:inf);   // V/sqrt(Hz)
    parameter real nv_flicker = 0.0 from [0:inf); // V/sqrt(Hz) of the 1/f part at 1 kHz

    real half, b0, b1, b2, b3, b4, b5, sel, rst, pd, bias, ss, s0, s1, s2, s3;
    real g, cin, cf, dt0, dt1, dt2, dt3, vin, vsense, vbuf;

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
        ss = (V(SS1, VSS) > half ? 2.0 : 0.0) + (V(SS0, VSS) > half ? 1.0 : 0.0);
        pd = V(PD, VSS) > half ? 1.0 : 0.0;
        rst = V(RST, VSS) > half || pd > 0.5 ? 1.0 : 0.0;
        bias = 1.0 - pd;
        s0 = ss == 0.0 ? 1.0 : 0.0;
        s1 = ss == 1.0 ? 1.0 : 0.0;
        s2 = ss == 2.0 ? 1.0 : 0.0;
        s3 = ss == 3.0 ? 1.0 : 0.0;
        g = g0 + b0 * g_b0 + b1 * g_b1 + b2 * g_b2 + b3 * g_b3 + b4 * g_b4 + b5 * g_b5;
        cin = cin0 + b0 * cin_b0 + b1 * cin_b1 + b2 * cin_b2 + b3 * cin_b3 + b4 * cin_b4
              + b5 * cin_b5;
        cf = cf0 + b0 * cf_b0 + b1 * cf_b1 + b2 * cf_b2 + b3 * cf_b3 + b4 * cf_b4 + b5 * cf_b5;

        // sensors behind r_sense, each at its own tile's temperature
        dt0 = V(TEMP0, VSS) - t0;
        dt1 = V(TEMP1, VSS) - t0;
        dt2 = V(TEMP2, VSS) - t0;
        dt3 = V(TEMP3, VSS) - t0;
        V(src0, SENS_S0) <+ bias * (v0_0 + st_0 * dt0 + k_0 * dt0 * dt0);
        V(src1, SENS_S1) <+ bias * (v0_1 + st_1 * dt1 + k_1 * dt1 * dt1);
        V(src2, SENS_S2) <+ bias * (v0_2 + st_2 * dt2 + k_2 * dt2 * dt2);
        V(src3, SENS_S3) <+ bias * (v0_3 + st_3 * dt3 + k_3 * dt3 * dt3);
        V(src0, SENS_S0) <+ white_noise(nv_white * nv_white, "white");
        V(src1, SENS_S1) <+ white_noise(nv_white * nv_white, "white");
        V(src2, SENS_S2) <+ white_noise(nv_white * nv_white, "white");
        V(src3, SENS_S3) <+ white_noise(nv_white * nv_white, "white");
        V(src0, SENS_S0) <+ flicker_noise(nv_flicker * nv_flicker * 1e3, 1.0, "flicker");
        V(src1, SENS_S1) <+ flicker_noise(nv_flicker * nv_flicker * 1e3, 1.0, "flicker");
        V(src2, SENS_S2) <+ flicker_noise(nv_flicker * nv_flicker * 1e3, 1.0, "flicker");
        V(src3, SENS_S3) <+ flicker_noise(nv_flicker * nv_flicker * 1e3, 1.0, "flicker");
        I(src0, SENSE0) <+ V(src0, SENSE0) / r_sense_0;
        I(src1, SENSE1) <+ V(src1, SENSE1) / r_sense_1;
        I(src2, SENSE2) <+ V(src2, SENSE2) / r_sense_2;
        I(src3, SENSE3) <+ V(src3, SENSE3) / r_sense_3;

        // mux: the selected sensor carries Cin(code) and Cf(code); REFO follows its Kelvin line
        I(src0, SENSE0) <+ s0 * cf * ddt(V(src0, SENSE0));
        I(src1, SENSE1) <+ s1 * cf * ddt(V(src1, SENSE1));
        I(src2, SENSE2) <+ s2 * cf * ddt(V(src2, SENSE2));
        I(src3, SENSE3) <+ s3 * cf * ddt(V(src3, SENSE3));
        I(SENSE0, VSS) <+ s0 * cin * ddt(V(SENSE0, VSS));
        I(SENSE1, VSS) <+ s1 * cin * ddt(V(SENSE1, VSS));
        I(SENSE2, VSS) <+ s2 * cin * ddt(V(SENSE2, VSS));
        I(SENSE3, VSS) <+ s3 * cin * ddt(V(SENSE3, VSS));
        I(REFO, SENS_REF0) <+ s0 * V(REFO, SENS_REF0) / r_mux;
        I(REFO, SENS_REF1) <+ s1 * V(REFO, SENS_REF1) / r_mux;
        I(REFO, SENS_REF2) <+ s2 * V(REFO, SENS_REF2) / r_mux;
        I(REFO, SENS_REF3) <+ s3 * V(REFO, SENS_REF3) / r_mux;
        vsense = s0 * V(SENSE0, VSS) + s1 * V(SENSE1, VSS) + s2 * V(SENSE2, VSS)
                 + s3 * V(SENSE3, VSS);
        vin = s0 * V(SENSE0, SENS_REF0) + s1 * V(SENSE1, SENS_REF1) + s2 * V(SENSE2, SENS_REF2)
              + s3 * V(SENSE3, SENS_REF3);

        // band-pass: high-pass at wL as input less its low-pass, then the pole at wH;
        // RST holds BPO at VCM and passes no tone
        I(lp) <+ V(lp) - vin;
        I(lp) <+ ddt(V(lp)) / (`M_TWO_PI * f_low);
        I(bp) <+ V(bp) + (1.0 - rst) * g * (vin - V(lp));
        I(bp) <+ ddt(V(bp)) / (`M_TWO_PI * f_high);
        V(BPO, VSS) <+ V(VCM, VSS) + (1.0 - rst) * (bpo_os + V(bp));

        // output buffer: SEL = 0 reads SENSE, SEL = 1 reads BPO; power-down holds OUT at VSS
        vbuf = sel > 0.5 ? buf_os1 + buf_gain1 * V(BPO, VSS) : buf_os0 + buf_gain0 * vsense;
        I(ob) <+ V(ob) - vbuf;
        I(ob) <+ ddt(V(ob)) / (`M_TWO_PI * f_buf);
        V(OUT, VSS) <+ bias * V(ob);

        // supply: the reference through the mirror's diode, or straight to VDD in power-down
        V(VDD, IREF) <+ bias * v_ref;
        I(VDD, VSS) <+ bias * i_dd;
    end
endmodule
