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
and the band-pass, the buffer and the switch drivers from their schematics with estimated
wire loads. The plots are drawn by `make plots` from the same runs.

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
chott_sense, chott_mirror and chott_array. chott_bpf, chott_buf and chott_ctrl (kit
inverters) are schematics.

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

## Settling

BPO is settled when it stays within 20 mV of its value at the end of a 1.5 s transient
(`settle`, code 63, SEL high). After the supply ramps from 0 V to 1.8 V in 10 us with every
node starting at 0 V, BPO has settled 22.6 us after the ramp starts. After a 2 K step, 2.68 mV in series with
SENS_S as sudden tile heating would give, it settles in 5.29 ms.

## Power

The supply draws 6.397 uA on average over 1 to 3 ms of a transient at code 32 with SEL
high, which is 11.515 uW at 1.8 V (`power`). This includes the 1 uA reference, which
flows from VDD through the mirror's diode.

## Mismatch

The histogram of the trimmed sensitivity over 200 mismatch draws of the Verilog-A model
comes from `make model-mc` (`runs/model_mc.csv`) and is drawn by `make plots` as
`plots/model_mc_sens.png`. The model is not built yet, so neither the figure nor the plot
exists.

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
