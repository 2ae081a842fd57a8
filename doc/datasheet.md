# CHOTT datasheet

CHOTT is a SKY130 analog hard macro for on-die thermal test of an accelerator's compute
tiles. The tester toggles one tile at 1 kHz, and the heat that reaches the sensor through
the substrate appears as a 1 kHz temperature tone. A diode-connected nfet_01v8 in deep weak
inversion, small enough for a tile's filler area, senses it. A capacitive-feedback
band-pass with a 6-bit gain code on static pins turns it into an 80 mV/K tone at OUT. With
SEL low, OUT buffers the sense voltage instead, and the production trim reads it at two
tester temperatures to pick the code.

Every figure here names its run. Unless a line says otherwise the run is
`signoff sim signoff/chott.toml BENCH --corner tt` (tt, 1.8 V, 27 C), in which the sensor,
the mirror and the array are simulated from their extracted layouts (capacitance only)
and the band-pass and the buffer from their schematics with estimated wire loads; the
switch drivers are the flow's gate netlist on extracted kit cells. The plots are drawn by
`make plots` from the same runs. The table of rows at the end is from the whole run
`signoff run signoff/chott.toml`.

## Block diagram

```
 IREF 1 uA --[chott_mirror 1:50]-- 20 nA --+-- SENSE -------------------------------+
               | VBP to every tail         |                                       |
                                     [chott_sense]  nfet diode, body = source      |
                                           |                                       |
                                        SENS_S    SENS_REF: Kelvin line from the   |
                                                  sensor's local ground            |
   [chott_array]  - side: SENSE/SENS_REF --C1(code)--+--VN--C2-- BPO               |
                  + side: SENS_REF ------C1max-------+--VP--C2'- VCM               |
                                                     |   |                         |
                             [chott_bpf] lvt-input two-stage Miller OTA --> BPO    |
                                         replica-biased pseudo-resistors           |
   D5..D0, SEL --[chott_ctrl]-- switch drives   [chott_buf] SEL ? BPO : SENSE --> OUT
```

At 1 kHz, BPO = -(C1(code)/C2) x (V(SENSE) - V(SENS_REF)). The drawn cells are
chott_sense, chott_mirror and chott_array. chott_bpf and chott_buf are schematics.
chott_ctrl is the gate netlist of the stock OpenROAD flow run on `rtl/chott_ctrl.sv`; its
kit cells (sky130_fd_sc_hd__buf_2 and __inv_1) are simulated from the kit's layout,
extracted with capacitance, and the routed wiring between them is not simulated.

## Ports

The top cell is the `chott` subcircuit of `cells/chott.spice`.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| IREF | input | 1 uA reference current sunk from the mirror's diode, which is also the bias node (VBP) of every tail |
| VCM | input | 0.5 V common-mode reference of the band-pass |
| SENS_S | analog | source and body of the sense transistor, the tile's local ground at the sensor |
| SENS_REF | analog | Kelvin line from the sensor's local ground, carrying no current, reference of the array's input |
| D5..D0 | digital input | gain code, static, D5 the MSB. Code 0 gives the lowest gain and code 63 the highest |
| SEL | digital input | low: OUT buffers SENSE (trim readings). High: OUT buffers BPO (tone) |
| OUT | analog output | buffered SENSE or BPO |

## Operating conditions

The macro is specified from 1.62 to 1.98 V over 0 to 70 C. The benches supply IREF from
a 1 uA source (100 MOhm, 1 pF), VCM from 0.5 V through 10 kOhm, the code and SEL pins from
0 V or VDD through 1 kOhm, and load OUT with 10 MOhm and 10 pF. The sign-off corners are
these.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 0 C | high |
| ff_hot | ff | 1.98 V | 70 C | low |

## Sensor

The sense voltage V(SENSE) - V(SENS_S) falls linearly with temperature. In `st` the sensor
carries 20.15 nA from the mirror and is loaded by the array at code 63 and by the buffer.
The least-squares slope over a 0 to 70 C DC sweep is |ST| = 1.3462 mV/K, and the largest
residual from that line is 0.0231% of the span. The local slope moves from 1.3482 mV/K at
0 C to 1.3449 mV/K at 70 C.

![|ST| and residual against temperature](plots/st_tt.png)

## Gain and band-pass

The closed-loop gain V(BPO)/V(SENSE) at 1 kHz rises with the code from 39.913 at code 0
to 80.188 at code 63, and the largest step between adjacent codes is 1.5911% of the lower
gain (`gain`). The trim uses the gain from the tone source to OUT instead, which includes
the sense pole and the buffer and is plotted beside it.

![gain at 1 kHz against code](plots/gain_tt.png)

At code 63 the sense pole (the sensor's output impedance with the channel's input
capacitance) is at 15.27 kHz. The low corner from the tone source to BPO is at 6.49 Hz,
and the band-pass's own upper corner from V(BPO)/V(SENSE) at 51.24 kHz (`gain`).

![band-pass response at codes 0 and 63](plots/response_tt.png)

## Noise

Noise at OUT is referred to the tone source in series with SENS_S and divided by the
sensor-only ST (1.3469 mV/K at 27 C, with r_sense 1.900 MOhm) to read as temperature.
Integrated from 0.5 to 2 kHz it is 12.18 mK rms at code 0 and 8.60 mK rms at code 63
(`noise`).

![input-referred noise density](plots/noise_tt.png)

## Trim procedure

The production trim is `chott/trim.py`. It uses two committed tables, both generated at
tt with the drawn cells extracted by `make tables`: the gain per code from the tone source
to OUT at 1 kHz (`chott/gain_table.csv`, from `gain`) and the curvature k of the trim
reading (`chott/curvature.toml`, from `st`).

1. With SEL low, the tester reads V(OUT) - V(SENS_REF) at T1 = 0 C and T2 = 70 C. The
   Kelvin reading cancels a tile-ground offset.
2. The chord slope (V2 - V1)/(T2 - T1) must be negative. A zero or positive slope, equal
   temperatures or T2 below T1 stop the trim with a message.
3. The chord is the slope at 35 C, so it is moved to the operating temperature T_op as
   chord + 2k(T_op - 35 C).
4. The code is the one whose tabled gain times |ST| at T_op comes closest to 80 mV/K,
   the lower code on a tie. An |ST| more than half an end step beyond either end code is
   rejected. With the committed table this trim range is 0.996 to 2.022 mV/K
   (`chott.trim.trim_range` on `chott/gain_table.csv`).
5. For a band of temperatures held on one code, the code with the smallest worst error
   at the two band edges is chosen instead.

In `trim` the readings are 386.37 mV at 0 C and 292.17 mV at 70 C, the chord 1.3458 mV/K
and the local slope at 27 C 1.3462 mV/K. The trim picks code 31, predicting 80.12 mV/K.
A 0.5 K tone at 1 kHz, scaled by the sensor-only ST of 1.3469 mV/K, then gives
80.153 mV/K at OUT from a lock-in over the last 9 whole cycles.

![trimmed 0.5 K tone and its lock-in fit](plots/tone_tt.png)

**Tester temperature accuracy.** An error dT1 at T1 and dT2 at T2 scales the chord, and so
the trimmed sensitivity, by (dT2 - dT1)/70 K (`chott.trim.tester_error`; the trim test
checks that +0.1 K at T2 gives +0.143%). Each tester temperature known to within 0.1 K
costs at most 0.29% (opposite errors at the two insertions). The worst trimmed sample of
the transistors is +0.63% (row sens_trimmed, below), so the 1.5% limit leaves 0.87%:
the trim needs each tester temperature within 0.3 K (0.86% at worst); 0.1 K is the
accuracy to ask of the tester.

## Settling

BPO is settled when it stays within 20 mV of its value at the end of a 1.5 s transient
(`settle`, code 63, SEL high). After the supply ramps from 0 V to 1.8 V in 10 us with every
node starting at 0 V, BPO has settled 22.6 us after the ramp starts. After a 2 K step, 2.68 mV in series with
SENS_S as sudden tile heating would give, it settles in 5.29 ms. Over the three corners
the longer of the two is at most 18.1 ms, at ff_hot (row settle, below). The band-pass
response peaks about 1.8 dB near 18 Hz (plot above); the settling figures include it.

## Power

The supply draws 6.397 uA on average over 1 to 3 ms of a transient at code 32 with SEL
high, which is 11.515 uW at 1.8 V (`power`). This includes the 1 uA reference, which
flows from VDD through the mirror's diode.

## Switch drivers

`rtl/chott_ctrl.sv` drives the array's switches and the buffer's select from the static
pins: S5..S0 = D5..D0, SB5..SB0 = not D5..D0, SELI = SEL and SELB = not SEL. The logic
bench (`benches/chott_ctrl_tb.sv` under Icarus, on the RTL and on the flow's gate
netlist with the kit's Verilog models) checks all 128 input vectors against its own
reference, a power-up check at time 0, and each pin left floating or unknown: 2016
checks a netlist, failures = 0 (`signoff sim signoff/chott.toml logic`). The stock
OpenROAD flow (sky130hd, `rtl/config.mk`, `python3 -m chott.flow_bench`) places and
routes it on a 50 x 50 um die with a 10 ns virtual clock on the pin-to-switch paths
(2 ns of input and output delay), the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners and a 5% derate: worst setup slack 5.427 ns (slow), worst hold
slack 4.156 ns (fast), 0 violations after detailed routing (`flow`). Its netlist, 21
buf_2 and 7 inv_1, is `cells/chott_ctrl.spice` (`make ctrl`).

## Verilog-A model

`model/chott.va` is the channel as its equations, compiled by OpenVAF into each run's
folder. TEMP is the die temperature in C (1 V per C); D5..D0 and SEL read 1 above VDD/2.

- Sensor: V(SENSE) - V(SENS_S) = V0 + ST (T - T0) + k (T - T0)^2, T0 = 35 C, behind
  r_sense; SENSE carries Cin(code) to ground and Cf(code) across r_sense, which make the
  sense pole and a zero near five times it.
- Band-pass: V(BPO) = BPO_rest - G(code) s wL / ((s + wL)(1 + s/wH)) (V(SENSE) -
  V(SENS_REF)), with G(code) = G0 plus six bit weights.
- Buffer: offset and gain for each select, one pole.
- Noise: white and 1/f densities referred to TEMP, in `.noise` only.

The `model` bench builds the parameters at its corner and mismatch draw, in one ngspice
session, from block runs of the transistors: a DC sweep of the sensor on the mirror from
0 to 70 C (ST, k), AC per code (G, Cin, Cf), an AC sweep at code 63 (fL, fH, the buffer
pole) and `.noise` (densities). It then runs the transistor trim and tone and the model's
trim and tone, with the same procedure, table and lock-in.

| corner | transistors, code | model, code | agree | G0 / G63 | fL / fH | sense pole, model / transistors | noise 0.5-2 kHz, model / transistors |
|---|---|---|---|---|---|---|---|
| tt | 80.153 mV/K, 31 | 80.128 mV/K, 31 | 0.032% | 39.92 / 80.19 | 6.50 Hz / 51.3 kHz | 15.17 / 15.31 kHz | 12.09 / 12.21 mK |
| ss_cold | 80.230 mV/K, 31 | 80.192 mV/K, 31 | 0.048% | 39.93 / 80.22 | 3.57 Hz / 50.3 kHz | 14.17 / 14.26 kHz | 10.96 / 11.08 mK |
| ff_hot | 80.001 mV/K, 31 | 79.974 mV/K, 31 | 0.034% | 39.90 / 80.14 | 13.9 Hz / 46.9 kHz | 15.61 / 15.97 kHz | 13.90 / 14.02 mK |

(`signoff run signoff/chott.toml`, bench `model`; sensor, mirror and array extracted.)

## Long lock-in records

`make lockin-long` runs the model of each corner (no mismatch) for one 10 s record per
seed, five seeds. The
model's noise sources speak only in `.noise`, so the noise that the transient carries
is a seeded trrandom source in series with TEMP, white Gaussian samples held 20 us, sized
from the model's `.noise` density at 1 kHz (0.316 mK/rtHz at tt). Each
record is cut into windows of 0.1, 1 and 10 s and each window is demodulated by
`chott/lockin.py` against the model's noiseless tone (`runs/lockin_long.txt`):

| corner | 0.1 s | 1 s | 10 s | white-noise estimate (0.1 / 1 / 10 s) |
|---|---|---|---|---|
| tt | 0.204% | 0.059% | 0.011% | 0.200 / 0.063 / 0.020% |
| ss_cold | 0.185% | 0.054% | 0.010% | 0.182 / 0.057 / 0.018% |
| ff_hot | 0.234% | 0.068% | 0.013% | 0.230 / 0.073 / 0.023% |

The figures are the sigma of the amplitude error; the mean error is +0.015% at each
corner and length (the same seeds at every corner), and no record failed.

## Mismatch

The transistor trim and tone over 20 mismatch samples at each corner give 79.67 to
80.50 mV/K (row sens_trimmed; worst +0.63%, ss_cold sample 18).

The model over 200 mismatch draws at tt (`make model-mc`: the block runs of each draw,
the model built from them, its trim and tone; `runs/model_mc.txt`):
200 draws, no failure, every draw trimmed to code 31; mean 80.127 mV/K, sigma
0.116 mV/K (0.145%), 79.811 to 80.458 mV/K, worst draw sample 147 at +0.572%. The run
took 4509 s with four draws at a time (`make model-mc MC_JOBS=4`) on a machine that other
runs shared. Every draw trims to code 31, so the spread is that of |ST| times the gain
at code 31: the draws' spread of |ST| is finer than the 1.6% code step, and the committed
gain table does not see a draw's array ratio.

![trimmed sensitivity of the model over 200 mismatch draws](plots/model_mc_sens.png)

## Layout

The three drawn cells come from `layout/chott_layout.py` (`make layout`); the pictures are
drawn by `make plots-layout`. Sizes are the bounding boxes of those GDS files.

| cell | size |
|---|---|
| chott_sense | 18.9 x 12.1 um |
| chott_mirror | 41.2 x 45.1 um |
| chott_array, switches included | 150.2 x 125.4 um |

![chott_sense](plots/layout_chott_sense.png)
![chott_mirror](plots/layout_chott_mirror.png)
![chott_array](plots/layout_chott_array.png)

## Rows

Every row of the specification and the project's own rows, from the whole run
`signoff run signoff/chott.toml` (corners tt, ss_cold and ff_hot; "20 samples" rows draw
mismatch at each of them), with the crossings and the drawn blocks from their own
configurations. "extracted" means that the sensor, the mirror and the array are simulated
from their extracted layouts, with the band-pass and the buffer as schematics and the
drivers as the flow's netlist on extracted kit cells; "model" rows compare the
Verilog-A model built at the corner with those transistors.

| row | limit | value | worst at | source | bench |
|---|---|---|---|---|---|
| st_min, \|ST\| | at least 1.0 mV/K | 1.3458 mV/K | ss_cold | extracted | `st` |
| nonlin | at most 1% of span (stretch 0.5%) | 0.024% | ff_hot | extracted | `st` |
| sens_tt | 78.8 to 81.2 mV/K | 80.153 mV/K | tt | extracted | `trim` |
| sens_corners | 78.8 to 81.2 mV/K | 80.001 to 80.230 mV/K | ss_cold | extracted | `trim` |
| sens_trimmed | 78.8 to 81.2 mV/K | 79.672 to 80.502 mV/K | ss_cold sample 18 | extracted, 20 samples | `trim` |
| noise | at most 50 mK (stretch 25 mK) | 13.98 mK | ff_hot | extracted | `noise` |
| pm_ota | at least 55 deg | 90.2 deg | ff_hot | extracted | `pm_ota` |
| pm_buf | at least 55 deg | 66.5 deg | ff_hot | extracted | `pm_buf` |
| power | at most 30 uW | 11.52 uW | tt | extracted | `power` |
| gain_low | at most 40 | 39.927 | ss_cold | extracted | `gain` |
| gain_high | at least 80 | 80.141 | ff_hot | extracted | `gain` |
| gain_step | at most 1.6% | 1.5911% | ff_hot | extracted | `gain` |
| sense_pole | at least 10 kHz | 14.23 kHz | ss_cold | extracted | `gain` |
| model_agree | at most 2% (goal 0.5%) | 0.048% | ss_cold | model against extracted | `model` |
| logic_bench | 0 failures | 0 | (one run) | RTL and gate netlist, Icarus | `logic` |
| flow_setup | at least 0 ns | 5.427 ns | slow corner | routed, flow's extraction | `flow` |
| flow_hold | at least 0 ns | 4.156 ns | fast corner | routed, flow's extraction | `flow` |
| flow_route | 0 violations | 0 | (one run) | routed | `flow` |
| headroom (own row) | at least 50 mV | 61.2 mV | ff_hot | extracted | `headroom` |
| settle (own row) | at most 1 s | 18.1 ms | ff_hot | extracted | `settle` |
| bounce (own row) | at most 7.5 mK | 2.12 mK | ff_hot | extracted | `bounce` |
| gain_sigma (own row) | sigma/mean at most 0.15% | 0.102% | tt, 20 samples | extracted | `gain_spread` |
| band (own row) | at most 1.5% | 0.384% | ff_hot | extracted | `band` |
| model_sens (own row) | 78.8 to 81.2 mV/K | 79.974 to 80.192 mV/K | ss_cold | model | `model` |
| sense_pole_cross (own row) | at least 10 kHz | 11.6 kHz | ff, 1.98 V, 70 C, res and cap high | extracted | `gain`, `signoff run signoff/crossings.toml` |
| gain_low_cross, gain_high_cross, step_cross (own rows) | 40, 80, 1.6% | 39.919, 80.135, 1.5911% | six crossings | extracted | `gain`, `signoff run signoff/crossings.toml` |
| sensor alone, \|ST\| at 20 nA | 1.2 to 1.4 mV/K | 1.3467 to 1.3481 mV/K | every corner | extracted | `signoff run signoff/chott_sense.toml` |
| mirror alone, drift of the 1:50 ratio | at most 15 ppm/K | 0.016 to 0.030 ppm/K | every corner | extracted | `signoff run signoff/chott_mirror.toml` |
| array alone, C1/C2 at codes 0 and 63, step | 40, 80, 1.6% | 39.983, 80.304, 1.5911% | every corner | extracted | `signoff run signoff/chott_array.toml` |

Not met, and listed in `signoff/pending` (figures of the plan, not of the
specification): the mirror's drift spread with mismatch (32 ppm/K sigma over 20 samples
against 15 ppm/K at 3 sigma), the 12 kHz sense-pole target at the passive crossing
(11.6 kHz; the limit of 10 kHz holds), and the array's fixed VN-to-bit coupling read per
unit (0.12 fF against 0.05 fF; the code step it protects holds at 1.5911%).
