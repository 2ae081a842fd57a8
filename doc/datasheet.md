# CHOTT datasheet

CHOTT is a SKY130 analog hard macro for on-die thermal test of an accelerator's compute
tiles. The tester toggles one tile at 1 kHz, and the heat that reaches a sensor through
the substrate appears as a 1 kHz temperature tone. Each of four tiles carries a sensor
macro, `chott_sense`: a diode-connected nfet_01v8 in deep weak inversion, small enough
for a tile's filler area. The read-out macro `chott` biases all four, selects one with
SS1 SS0, and turns its tone into an 80 mV/K tone at OUT through a capacitive-feedback
band-pass with a 6-bit gain code on static pins. With SEL low, OUT buffers the selected
sensor's voltage instead, and the production trim reads it against REFO, the selected
sensor's Kelvin line, at two tester temperatures to pick each sensor's code. RST resets
the band-pass after any change, and a settle phase timed on the chip then takes out the
OTA's offset and the tone's value stored at the reset's end; PD powers the macro down, and
a power-on hold keeps the band-pass reset through every power-up whatever the pins do.

Every figure here names its run. Unless a line says otherwise the run is
`signoff sim signoff/chott.toml BENCH --corner tt` (tt, 1.8 V, 27 C) with four sensors,
in which the sensor, the mirror and the array are simulated from their extracted layouts
(capacitance only), the mux, the band-pass and the buffer from their schematics with
estimated wire loads, and the switch drivers as the flow's gate netlist on extracted kit
cells. The plots are drawn by `make plots` from the same runs. The table of rows at the
end is from the whole run `signoff run signoff/chott.toml`. The whole macro is not drawn
yet (`signoff/pending`, macro-layout).

## Block diagram

```
 tile i (0..3):  [chott_sense]  nfet diode, body = source, on the tile's ground SENS_S_i
                   SENSE_i  ---- 1 mm shielded line ----+
                   SENS_REF_i -- Kelvin line from the   |   (no current; shields SENSE_i)
                                 same ground point ---+ |
 read-out macro chott:                                | |
   IREF 1 uA --[chott_mirror 50 : 1,1,1,1]-- 20 nA to every SENSE_i, always
   SS1 SS0 --[chott_mux]  (SENSE_i, SENS_REF_i) --> SENSE bus, REFO bus (pin REFO)
               pull-up < 1 nA on REFO while SEL = 0
   [chott_array]  - side: SENSE/REFO --C1(code)--+--VN--C2-- BPO
                  + side: REFO -------C1max------+--VP--C2'- VCM
   [chott_bpf] lvt-input two-stage Miller OTA --> BPO; replica-biased pseudo-resistors;
               RST: VN, VP, the stacks' middle nodes and BPO to VCM; PD: biases off;
               settle phase: P and N stacks beside the pseudo-resistors, fL ~200 Hz
   [chott_hold] power-on hold and settle timer from the bias chain
   [chott_buf] SEL ? BPO : SENSE --> OUT; PD: OUT to VSS
   D5..D0 SEL SS1 SS0 RST PD --[chott_ctrl]-- switch drives, park, internal reset, phase
```

At 1 kHz, BPO = -(C1(code)/C2) x (V(SENSE) - V(REFO)) for the selected sensor. The drawn
cells are chott_sense, chott_mirror and chott_array. chott_mux, chott_bpf and chott_buf
are schematics. chott_ctrl is the gate netlist of the stock OpenROAD flow run on
`rtl/chott_ctrl.sv`; its kit cells are simulated from the kit's layout, extracted with
capacitance, and the routed wiring between them is not simulated.

## Ports

The read-out is the `chott` subcircuit of `cells/chott.spice`; each sensor is the
`chott_sense` subcircuit (`SENSE SENS_S`) of `cells/chott_sense.spice`, placed in its
tile.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| IREF | input | 1 uA reference current sunk from the mirror's diode, which is also the bias node (VBP) of every tail |
| VCM | input | 0.5 V common-mode reference of the band-pass |
| SENSE0..SENSE3 | analog | to sensor i's SENSE through its line; the mirror biases each at 20 nA whether selected or not |
| SENS_REF0..SENS_REF3 | analog | Kelvin line from sensor i's SENS_S, the tile's local ground at the sensor; carries no current and shields SENSE_i |
| D5..D0 | digital input | gain code of the selected sensor, static, D5 the MSB. Code 0 gives the lowest gain and code 63 the highest |
| SEL | digital input | low: OUT buffers SENSE (trim readings), pull-up on the REFO bus. High: OUT buffers BPO (tone) |
| SS1, SS0 | digital input | sensor select, static: sensor number 2 x SS1 + SS0 |
| RST | digital input | high: band-pass reset. The tester holds it 1 ms after any change of SS or D; the settle phase follows its fall on the chip |
| PD | digital input | high: power-down |
| OUT | analog output | buffered SENSE or BPO; at VSS in power-down |
| REFO | analog output | the selected sensor's SENS_REF, the tester's Kelvin reference; high impedance, read with at least 10 GOhm |

Sensor macro `chott_sense`: SENSE (drain and gate) and SENS_S (source and body, on the
tile's ground). It is 18.9 x 12.1 um.

## Modes

| SEL | RST | PD | state |
|---|---|---|---|
| 0 | 0 | 0 | trim reading: OUT = V(SENSE) of sensor SS; REFO = its SENS_REF; pull-up on the REFO bus |
| 1 | 0 | 0 | tone: OUT = BPO, the selected sensor's tone at the code on D5..D0 |
| x | 1 | 0 | reset: VN, VP, the pseudo-resistor stacks' middle nodes and BPO held at VCM, the OTA's first stage on its mirror's diode; no loop closed around the OTA |
| x | 1 to 0 | 0 | settle phase, about 5 ms after the internal reset ends: settle stacks beside the pseudo-resistors, fL 182 to 313 Hz |
| x | x | 1 | power-down: every bias off (VBP to VDD), the pseudo-resistor biases parked at VCM, reset held inside, OUT to VSS, pull-up off |

The reset is also held inside, with vg and the settle biases parked at VCM, from a
supply ramp or PD's fall until the power-on hold's timers run out (Power-up and wake-up,
below).

Each sensor stays biased in every mode but power-down, so a sensor change moves no
current and heats nothing. In power-down the reference current still flows if the chip
does not stop it: the macro takes it to VDD and draws nothing else but leakage.

## Tester sequence

Power up with any RST and PD: the power-on hold parks vg and the settle biases and holds
the band-pass reset until its timers run out, then the settle phase follows (Power-up and
wake-up, below).

Trim, at T1 = 0 C and at T2 = 70 C, PD = 0, RST = 0, SEL = 0:

1. For each sensor i: SS = i; read V(OUT) - V(REFO).
2. `chott/trim.py` (`chott.trim.trim_sensors`) returns one code per sensor, and refuses,
   naming the sensor, an open SENSE line, a shorted SENSE line, an open SENS_REF line
   (the pull-up takes it to VDD) or an |ST| outside 1.0 to 2.0 mV/K; it still returns the
   codes of the good sensors.

The trim bench reads these as DC operating points; the settling of a reading after SS
changes is not simulated.

Tone, at the test temperature:

1. Raise RST; set SS = i, D5..D0 = code of sensor i, SEL = 1.
2. Hold RST for 1 ms and release it at any time: the tester needs to know neither the
   tone's phase at the sensor nor the OTA's offset. The settle phase that follows on the
   chip takes out both.
3. Wait 10 ms after RST falls. The rows change_settle and change_tone (BPO within 20 mV of
   rest, the tone within 1% of its settled value) hold at every corner and at 10 mismatch
   samples at tt and at ss_cold, with RST falling on the tone's worst peak (Sensor change,
   wake-up and power-up, below). If the tile was idle when RST fell, the wait counts from
   the start of toggling instead (next section).
4. Lock-in on V(OUT) over whole cycles (`chott/lockin.py`: DC, drift, the tone and its
   2nd and 3rd harmonics). 4 cycles after 1 ms is what the trim bench uses without
   noise; with the macro's noise, 0.1 s gives about 0.2% sigma (below).

Wake-up: PD falls; wait 11 ms after PD falls, then lock in. The rows hold RST for 1 ms with
PD's fall; the power-on hold keeps the reset inside for 2.4 to 2.6 ms after PD falls
whatever RST does (`hold`, `settle`). Power-up: wait 11 ms after the supply is up.

## Wait after toggling starts

When the tester starts toggling a tile, the sensor's average temperature rises along
with its tone. The tile's own heat arrives at once and the die's on time constants of
10 to 45 ms, so BPO leaves its rest by about twice the tone's amplitude and comes back on
the band-pass's low corner. The `onset` bench starts from the state that the tester leaves:
sensor 0 trimmed from the tester's reads in the same session, its code on D5..D0,
SEL = 1, settled, with the tile idle. At t0, on a zero crossing, tile 0 gets the 0.5 K
tone with its aggressor and a heating rise of 1 K at once plus
1 K x (1 - exp(-(t - t0) / 20 ms)), in series with the sensor's source. Every kelvin is
scaled by the corner's sensor-only ST, measured in the same run, so SENSE falls as the
tile heats. BPO's rest and the settled tone come from the end of a 150 ms record of the
tone alone in the same session. The wait is the later of two times after t0: BPO's
one-cycle average stays within 20 mV of rest, and the tone's one-cycle amplitude at OUT
stays within 1% of its settled value. Times count whole cycles.

| corner | BPO's first cycle above rest | BPO within 20 mV | tone within 1% | wait after t0 |
|---|---|---|---|---|
| tt | 91.9 mV | 22 ms | 1 ms | 22 ms |
| ss_cold | 93.7 mV | 38 ms | 1 ms | 38 ms |
| ff_hot | 88.1 mV | 7 ms | 2 ms | 7 ms |

Over the three corners the tester must therefore wait 38 ms after it starts toggling
before it reads the tone. BPO's return sets the wait, and it is longest at ss_cold, where
the low corner is lowest (3.7 Hz). With the tone on, BPO rests 12.7, 13.7 and 11.3 mV below VCM (tt, ss_cold,
ff_hot), and V(VN) - V(VP) is within 1.4 uV of zero at the end of both records, so the
OTA stays in its linear range.

The run is `make onset` (`runs/onset.txt`, at commit e764cb2), one run a corner without
mismatch, 254 to 329 CPU-s each. The sensor, the mirror and the array are extracted, and
the mux, the band-pass, the buffer and the power-on hold are simulated from their
schematics. The settle path stays off throughout, since this sequence has no reset. An
RST pulse after toggling starts is not simulated.

## Line rule

Each sensor's SENSE_i runs 1 mm or less to the macro, shielded on all sides by its own
SENS_REF_i, with a SENS_REF_i shield over the sensor (met2 and up). A net that switches
with the tone couples into SENSE_i through the sensor's 1.9 to 2.2 MOhm, in phase with
the heating, so the lock-in keeps it: the sum of the coupling from every net that
switches with the tone (the toggled tile's own nets among them), along the sensor and its
line, must be at most 0.04 fF. The benches model each line as three sections of 139 Ohm
and 0.2 pF to its shield in all, the shield 3 x 8.3 Ohm and 0.3 pF to the tile ground,
and 0.04 fF from SENSE_i to a full-swing square wave in phase with the tone
(`benches/tiles.inc`). The coupling per fF at OUT, the selected line's aggressor alone
(`crosstalk`):

| corner | mK per fF | for 0.04 fF |
|---|---|---|
| tt | 10.16 | 0.41 mK |
| ss_cold | 8.35 | 0.33 mK |
| ff_hot | 12.72 | 0.51 mK |

At ff_hot the rule's 0.04 fF gives 0.51 mK, 0.102% of a 0.5 K tone, over the stretch
row's 0.5 mK (`signoff/pending`, line-coupling-stretch).

## Operating conditions

The macro is specified from 1.62 to 1.98 V over 0 to 70 C. The benches supply IREF from
a 1 uA source (100 MOhm, 1 pF), VCM from 0.5 V through 10 kOhm, the code, SEL, SS, RST and
PD pins from 0 V or VDD through 1 kOhm, load OUT with 10 MOhm and 10 pF and REFO with
10 GOhm and 10 pF. VDD, VCM and IREF must carry no ripple at the tone's frequency that is
coherent with the tone, because the channel reads it as tone (OUT follows VCM, and each
sensor's voltage follows its bias current). The sign-off corners are these.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 0 C | high |
| ff_hot | ff | 1.98 V | 70 C | low |

## Sensor

The sense voltage V(SENSE) - V(SENS_S) falls linearly with temperature. In `st` each
sensor carries 20.15 nA from its mirror output and is loaded by its line, the mux, the
array at code 63 and the buffer. The least-squares slope over a 0 to 70 C DC sweep is
|ST| = 1.3462 mV/K on each of the four, and the largest residual from that line is
0.0223% of the span (29 points, 2.5 K apart). The local slope moves from 1.3482 mV/K at
0 C to 1.3450 mV/K at 70 C.

![|ST| and residual against temperature](plots/st_tt.png)

## Gain and band-pass

The closed-loop gain V(BPO)/V(SENSE) at 1 kHz rises with the code from 39.913 at code 0
to 80.187 at code 63 (worst of the four sensors), and the largest step between adjacent
codes is 1.5910% of the lower gain (`gain`). The 64-code sweep is read with sensor 0
selected: the ratio is the array's from the sense bus, which the selection does not
enter, and the four sensors' gains at codes 0 and 63 agree within 0.003%. The trim uses
the gain from sensor 0's tone source to OUT instead, which includes the sense pole, the
line, the mux and the buffer and is plotted beside it.

![gain at 1 kHz against code](plots/gain_tt.png)

At code 63 the sense pole (the sensor's output impedance with its line's and the
channel's input capacitance) is at 14.42 kHz. The low corner from the tone source to BPO
is at 6.48 Hz, against release 1's 6.49 Hz, and the band-pass's own upper corner from
V(BPO)/V(SENSE) at 53.18 kHz (`gain`, worst of the four sensors). The response peaks
about 1.8 dB near 18 Hz: each pseudo-resistor stack's middle node carries its well's
55 fF, so the feedback element is an R-C-R network (design notes, "Low-corner peaking").

![band-pass response at codes 0 and 63](plots/response_tt.png)

## Noise

Noise at OUT is referred to the selected sensor's tone source and divided by its
sensor-only ST (1.3469 mV/K at 27 C, with r_sense 1.900 MOhm) to read as temperature.
Integrated from 0.5 to 2 kHz it is 12.23 mK rms at code 0 and 8.67 mK rms at code 63 on
sensor 0, and at most 12.23 mK on the four (`noise`).

![input-referred noise density](plots/noise_tt.png)

## Trim procedure

The production trim is `chott/trim.py`. It uses two committed tables, both generated at
tt with the drawn cells extracted by `make tables`: the gain per code from sensor 0's
tone source to OUT at 1 kHz (`chott/gain_table.csv`, from `gain`) and the curvature k of
the trim reading (`chott/curvature.toml`, from `st`).

1. With SEL low, for each sensor the tester reads V(OUT) - V(REFO) at T1 = 0 C and
   T2 = 70 C. The Kelvin reading cancels a tile-ground offset.
2. A reading outside a working sensor's window is refused with the sensor's name: an
   open SENSE line (at the mirror's compliance), a shorted one (near 0 V) or an
   open SENS_REF line (the pull-up takes REFO to VDD).
3. The chord slope (V2 - V1)/(T2 - T1) must be negative, with |ST| from 1.0 to
   2.0 mV/K. A zero or positive slope, equal temperatures or T2 below T1 stop the trim
   with a message.
4. The chord is the slope at 35 C, so it is moved to the operating temperature T_op as
   chord + 2k(T_op - 35 C).
5. The code is the one whose tabled gain times |ST| at T_op comes closest to 80 mV/K,
   the lower code on a tie. An |ST| more than half an end step beyond either end code is
   rejected. With the committed table this trim range is 0.996 to 2.022 mV/K
   (`chott.trim.trim_range` on `chott/gain_table.csv`).
6. For a band of temperatures held on one code, the code with the smallest worst error
   at the two band edges is chosen instead.

In `trim` all four sensors are trimmed in one session, each tile ground 1 mV up at 70 C.
Each reads 386.36 mV at 0 C and 292.14 mV at 70 C, a chord of 1.3460 mV/K and a local
slope at 27 C of 1.3464 mV/K; the trim picks code 31 for each, predicting 80.11 mV/K. A
0.5 K tone at 1 kHz, scaled by the sensor-only ST of 1.3469 mV/K, with its line's
aggressor switching in phase, then gives 80.135 to 80.136 mV/K at OUT over the four
sensors from a lock-in of 4 cycles after 1 ms. Against the lock-in of the record's own
last half, that window reads -0.0098%.

![trimmed 0.5 K tone and its lock-in fit](plots/tone_tt.png)

**Tester temperature accuracy.** An error dT1 at T1 and dT2 at T2 scales the chord, and so
the trimmed sensitivity, by (dT2 - dT1)/70 K (`chott.trim.tester_error`; the trim test
checks that +0.1 K at T2 gives +0.143%). Each tester temperature known to within 0.1 K
costs at most 0.29% (opposite errors at the two insertions). The worst trimmed sample of
the transistors is +0.70% (ss_cold sample 19) (row sens_trimmed, below), so the 1.5% limit
leaves 0.80%: 0.1 K is the accuracy to ask of the tester.

## Sensor change, wake-up and power-up

Every reset ends with a settle phase, timed on the chip by `chott_hold`'s timer S: for
4.84 to 5.73 ms (ff_hot to ss_cold, 5.33 ms at tt) after the internal reset ends, a P
stack of three short lvt units and an N stack of twelve sit beside each pseudo-resistor
stack, on gate nodes of their own that copies of the replica loop bias, and the low corner
rises to 182 to 313 Hz (`phase`, codes 0 and 63, every corner; 185 to 320 Hz at the seven
crossings, `signoff run signoff/crossings.toml`). The OTA's offset, which the reset
stores at BPO about 81 times over at code 63, and the tone's value at the instant the
reset ends both decay within the phase. At its end the P gates go to VDD on a 20 nA
current and the N gates to VSS on 1 nA; vg, the pseudo-resistors' own bias, moves at most
0.80 mV against VCM and the gates are within 0.05 mV of their rails 0.5 ms later
(`phase`). In the phase the OTA loop keeps 88.9 deg of margin or more (`pm_ota`), and the
1 kHz gain at code 63 is -2.2 to +0.07% off its value after the phase.

`modes` runs, in one session per corner or mismatch sample, after the production trim of
sensor 3 from the tester's reads: the change from the trim's reads (sensor 0, code 0,
SEL = 0) to sensor 3's tone (its code, SEL = 1) under 1 ms of RST; the wake-up from a
settled power-down, RST held 1 ms; and the power-up from 0 V with the supply rising in
10 us and RST and PD low. Sensor 3 sits 30 mV below sensor 0 and carries the 0.5 K tone
with its aggressor, and each reset ends on the tone's worst peak: the one whose stored
value adds to the offset, chosen from the sign of BPO - VCM at the session's operating
point. Rest is the settle phase's own steady state, the mean of its last two whole
cycles, which must agree within 2 mV; the settled tone is the lock-in over the record's
last 5 cycles, after the phase.

| event | reset ends after | BPO within 20 mV of rest | tone within 1% | corners | 10 samples at tt and ss_cold |
|---|---|---|---|---|---|
| change | RST's fall | after RST falls | after RST falls | 0 ms; 5 to 6 ms | 1 ms; 0 to 7 ms |
| wake-up | 2.37 to 2.64 ms after PD falls | after RST falls | after RST falls | 0 to 2 ms; 3 to 8 ms | 0 to 3 ms; 2 to 9 ms |
| power-up | 2.09 to 2.45 ms after the ramp | after the ramp | after the ramp | 0 to 3 ms; 7 to 9 ms | 0 to 4 ms; 4 to 10 ms |

The rows are change_settle, change_tone, wakeup_settle and wakeup_tone (at most 10 ms after
RST falls), powerup_settle and powerup_tone (at most 11 ms after the ramp), and the same
rows with mismatch. The tone's time is the phase's end plus a cycle: the cycle in which the
phase ends reads the tone 1 to 3% off, since BPO's average steps there by up to fL/f of
the tone (design notes). With the reset released on a rising zero crossing of the heating,
BPO's first whole cycle lies 0.24 to 2.2 mV from rest (row change_step). While RST is held
V(VCM) moves 0.06 to 0.30 mV through the bench's 10 kOhm, since the OTA's first stage is
held on its mirror's diode. The phase's rest lies 1.45, 2.25 and 0.27 mV (tt, ss_cold,
ff_hot) above the end of a 150 ms record (`make rest-check`, `runs/rest_check.txt`), the N
stacks' share of the tone's rectified offset; at ss_cold that is over the 2 mV aimed at
(`signoff/pending`).

![sensor change, wake-up and power-up](plots/modes_tt.png)

`pd_current`: in power-down the supply draws at most 2.38 nA (ff_hot) beyond the
reference's 1 uA.

Off, the reset switches on VN and VP and the settle stacks leak at most 0.0015 (tt) of a
pseudo-resistor stack's current g Vt, and the switches on the pseudo-resistor bias (the vg
park and PL's pull-down) at most 0.43 pA at ff_hot (`rst_leak`, chott_bpf alone).

## Power-up and wake-up

`chott_hold` times the power-up from the bias chain with three timers, each a MIM
capacitor charged by 0.1 nA from the mirror's reference. While PORD is low, PARK holds vg
and the settle biases at VCM and the band-pass reset, whatever RST and PD do; PD clears
it. PORD rises 0.54 to 0.69 ms after a 10 us ramp and 0.86 to 0.93 ms after PD falls; the
reset is then held 1.45 to 1.76 ms longer (row hold_gap, at least 1 ms; 1.49 to 1.76 ms
over 10 mismatch samples at tt), in which vg settles from VCM, and the settle phase
follows (`hold`). With a 1 ms ramp PARK falls up to 0.39 ms before the ramp ends (ff_hot).
The block draws 3.1 nA idle and 0.04 nA in power-down.

`settle` starts every node at 0 V and ramps the supply in 10 us and in 1 ms with RST and
PD low, with RST held for 5 ms and with PD held for 3 ms; it also steps sensor 0's tile by
2 K with no reset. Rest is the deck's own operating point with every tone off, and each
record must end with its last 10 ms within 2 mV of rest and VN - VP within 10 mV. BPO is
within 20 mV of rest at most 17.2 ms after any of them (the 2 K step at ff_hot; the ramps
at most 5.7 ms), and vg is at most 1.14 mV from its rest 10 us before the internal reset
ends (rows settle and powerup_vg).

## Crosstalk between sensors

With sensor i selected at code 63, a 0.5 K tone on sensor j with its aggressor reaches
OUT at most 0.00017% of sensor i's own 0.5 K tone, over every pair and corner
(`crosstalk`). The mux's switches are nfets at L = 4 um. With SEL = 0 the pull-up on the
REFO bus carries 0.67 nA at most through the selected Kelvin line.

## Power

With four sensors biased, the supply draws 6.46 uA on average over 1 to 3 ms of a
transient at code 32 with SEL high, which is 11.63 uW at 1.8 V (`power`). This includes
the 1 uA reference, which flows from VDD through the mirror's diode. The specification
allows 30 uW; the plan's budget is 15 uW.

## Switch drivers

`rtl/chott_ctrl.sv` drives the array's switches, the buffer's select, the mux, the reset,
the settle phase and the power-down from the static pins and the power-on hold's timers:
S5..S0 = D5..D0, SB5..SB0 = not D5..D0, SELI = SEL, SELB = not SEL, M3..M0 one-hot on
SS1 SS0, PUB = SEL or PD (pull-up on while low), PARK = PD or not PORD (vg and the settle
biases parked), RSTI = RST or PARK or not HOLDD (the internal reset), RSTB = not RSTI,
STL = RSTI or not STLD (the settle phase), PDI = PD and PDB = not PD. PORD, HOLDD and
STLD are the outputs of `chott_hold`'s three timers (Power-up and wake-up, below). The
logic bench (`benches/chott_ctrl_tb.sv` under Icarus, on the RTL and on the flow's gate
netlist with the kit's Verilog models) checks all 16384 vectors of its 14 inputs against
its own reference, a power-up check at time 0, and each input left floating or unknown:
410350 checks on the RTL and as many on the gate netlist, failures = 0 (`signoff sim
signoff/chott.toml logic`). The stock OpenROAD flow (sky130hd, `rtl/config.mk`,
`python3 -m chott.flow_bench`) places and routes it on a 50 x 50 um die with a 10 ns
virtual clock on the pin-to-switch paths (2 ns of input and output delay), the slow (ss,
100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5% derate: worst setup
slack 4.71 ns (slow), worst hold slack 4.156 ns (fast), 0 violations after detailed
routing (`flow`). Its netlist, 56 cells (39 buf_2, 9 inv_1, 3 nand2_1, 2 nor2b_1, and one
each of nor2_1, and4bb_1 and and2_1), is `cells/chott_ctrl.spice` (`make ctrl`).

## Verilog-A model

`model/chott.va` is the macro and its four sensors as equations, compiled by OpenVAF
into each model run's folder. Its ports are those of `chott` with, for each sensor,
TEMP_i (the tile's temperature in C, 1 V per C) and SENS_S_i, and BPO. D5..D0, SEL, SS1,
SS0, RST and PD read 1 above VDD/2 and are static modes.

- Sensor i: V(SENSE_i) - V(SENS_S_i) = V0_i + ST_i (T_i - T0) + k_i (T_i - T0)^2,
  T0 = 35 C, behind r_sense_i; the selected sensor's SENSE carries Cin(code) to ground and
  Cf(code) across r_sense_i, which make the sense pole and a zero near five times it.
- REFO: the selected sensor's SENS_REF through the mux's on-resistance.
- Band-pass: V(BPO) = V(VCM) + BPO_OS - G(code) s wL / ((s + wL)(1 + s/wH))
  (V(SENSE_i) - V(SENS_REF_i)), with G(code) = G0 plus six bit weights.
- Buffer: offset and gain for each select, one pole.
- RST: BPO at VCM and its rest offset, no tone through. PD: biases off, the sensors on
  their tile grounds, BPO as in RST, OUT at VSS, no supply current beyond the reference.
- Noise: white and 1/f densities referred to the temperature input, in `.noise` only.

The `model` bench builds the parameters at its corner and mismatch draw, in one ngspice
session, from block runs of the transistors: a DC sweep of the four sensors on the mirror
from 0 to 70 C (V0, ST, k of each), AC on sensor 0 at 14 codes (code 0, each bit alone,
63 and each bit cleared from it; G, Cin and Cf as a base and six bit weights), an AC sweep at
code 63 (fL, fH, the buffer pole) and `.noise` (densities). It then runs the transistor
trim and tone of every sensor and the model's, with the same procedure, table and
lock-in, and judges the worst sensor.

| corner | transistors, code | model, code | agree (worst sensor) | G0 / G63, model | fL / fH, model | sense pole, model / transistors | noise 0.5-2 kHz, model / transistors |
|---|---|---|---|---|---|---|---|
| tt | 80.136 mV/K, 31 | 80.109 to 80.111 mV/K, 31 | 0.033% (sensor 1) | 39.92 / 80.18 | 6.49 Hz / 50.3 kHz | 14.51 / 14.58 kHz | 12.15 / 12.27 mK |
| ss_cold | 80.213 mV/K, 31 | 80.173 to 80.176 mV/K, 31 | 0.050% (sensor 0) | 39.94 / 80.21 | 3.57 Hz / 47.3 kHz | 13.51 / 13.55 kHz | 11.03 / 11.16 mK |
| ff_hot | 79.980 to 79.981 mV/K, 31 | 79.943 to 79.961 mV/K, 31 | 0.046% (sensor 3) | 39.90 / 80.14 | 13.68 Hz / 46.9 kHz | 14.90 / 15.15 kHz | 13.96 / 14.07 mK |

(`signoff run signoff/chott.toml` at commit fd70be0 in a clean-clone CI run, bench
`model`; sensor, mirror and array extracted. Every sensor of the transistors and of the model trims to code 31. The
model has no settle phase: it takes its parameters after the phase, and no row of the
model judges a reset.)

## Long lock-in records

`make lockin-long` runs the model of each corner (no mismatch) for one 10 s record per
seed, five seeds, on sensor 0 at its trimmed code 31. The model's noise sources speak
only in `.noise`, so the noise that the transient carries is a seeded trrandom source in
series with TEMP0, white Gaussian samples held 20 us, sized from the model's `.noise`
density at 1 kHz (0.318 mK/rtHz at tt). Each record is cut into windows of 0.1, 1 and
10 s and each window is demodulated by `chott/lockin.py` against the model's noiseless
tone (`runs/lockin_long.txt`, model of this release; 1570 s):

| corner | 0.1 s | 1 s | 10 s | white-noise estimate (0.1 / 1 / 10 s) |
|---|---|---|---|---|
| tt | 0.205% | 0.060% | 0.011% | 0.201 / 0.064 / 0.020% |
| ss_cold | 0.186% | 0.054% | 0.010% | 0.183 / 0.058 / 0.018% |
| ff_hot | 0.235% | 0.069% | 0.013% | 0.231 / 0.073 / 0.023% |

The figures are the sigma of the amplitude error; the mean error is +0.014 to +0.017%
(the same seeds at every corner), and no record failed.

## Mismatch

The transistor trim and tone over 20 mismatch samples at each corner, four sensors each,
give 79.53 to 80.56 mV/K, the worst +0.70% at ss_cold sample 19 (row sens_trimmed,
`signoff run signoff/chott.toml` at commit 559b1b9). The draws differ from release 2's, whose
worst was +0.85% at ss_cold sample 8: the settle path and the power-on hold add devices,
and each device takes its own draw.

The model over 200 mismatch draws at tt (`make model-mc MC_JOBS=6`: the block runs of
each draw, the model built from them, the trim and tone of its four sensors, the worst
sensor of each draw recorded; `runs/model_mc.txt`): 200 draws, no failure, every worst
sensor trimmed to code 31; mean 80.165 mV/K, sigma 0.142 mV/K (0.18%), 79.755 to
80.500 mV/K, worst draw sample 173 at +0.625%. The run took 1651 s, six draws at a time,
beside `make lockin-long`. Every draw trims to code 31, so the spread is that of |ST|
times the gain at code 31: the draws' spread of |ST| is finer than the 1.6% code step,
and the committed gain table does not see a draw's array ratio.

![trimmed sensitivity of the model over 200 mismatch draws](plots/model_mc_sens.png)

## Layout

The three drawn cells come from `layout/chott_layout.py` (`make layout`); the pictures are
drawn by `make plots-layout`. Sizes are the bounding boxes of those GDS files. The mirror
has 54 units, the four outputs interleaved in the centre, each between two input units.

| cell | size |
|---|---|
| chott_sense | 18.9 x 12.1 um |
| chott_mirror | 43.3 x 45.1 um |
| chott_array, switches included | 150.2 x 125.4 um |

![chott_sense](plots/layout_chott_sense.png)
![chott_mirror](plots/layout_chott_mirror.png)
![chott_array](plots/layout_chott_array.png)

## Rows

Every row of the specification and the project's own rows, from the whole run
`signoff run signoff/chott.toml` at commit 559b1b9 in a clean-clone CI run, unless the run
column names another commit (corners tt, ss_cold and ff_hot; "20 samples" rows draw
mismatch at each of them), with the crossings
and the drawn blocks from their own configurations. "extracted" means that the sensor, the
mirror and the array are simulated from their extracted layouts, with the mux, the
band-pass, the buffer and the power-on hold as schematics and the drivers as the flow's netlist on extracted
kit cells; "model" rows compare the Verilog-A model built at the corner with those
transistors. A row that depends on the sensor judges the worst of the four; the 64-code
step is read with sensor 0 selected (Gain and band-pass, above).

The locked rows of the specification are st_min, nonlin, sens_tt, sens_corners,
sens_trimmed, noise, pm_ota, pm_buf, power, gain_low, gain_high, gain_step, sense_pole,
model_agree, logic_bench and the three flow rows; the others are the project's own, from
the plan, its reviews and releases 2 and 3.

| row | limit | value | worst at | source | run |
|---|---|---|---|---|---|
| st_min, \|ST\| | at least 1.0 mV/K | 1.3458 mV/K | ss_cold | extracted | `st` |
| nonlin | at most 1% of span (stretch 0.5%) | 0.0233% | ff_hot | extracted | `st` |
| sens_tt | 80 mV/K within 1.5% | 80.136 mV/K | tt | extracted | `trim` |
| sens_corners | 80 mV/K within 1.5% | 79.980 to 80.213 mV/K | every corner | extracted | `trim` |
| sens_trimmed | 80 mV/K within 1.5% | 79.53 to 80.56 mV/K (worst +0.70%) | ss_cold sample 19; 20 samples at each corner | extracted | `trim` |
| noise | at most 50 mK (stretch 25 mK) | 14.03 mK | ff_hot | extracted | `noise` |
| pm_ota, in and after the settle phase | at least 55 deg | 90.7 deg | ff_hot | extracted | `pm_ota` |
| pm_buf | at least 55 deg | 66.8 deg | ff_hot | extracted | `pm_buf` |
| power, four sensors biased | at most 30 uW (plan 15 uW) | 11.63 uW | tt | extracted | `power` |
| gain_low | at most 40 | 39.928 | ss_cold | extracted | `gain` |
| gain_high | at least 80 | 80.138 | ff_hot | extracted | `gain` |
| gain_step | at most 1.6% | 1.5911% | ff_hot | extracted | `gain` |
| sense_pole | at least 10 kHz | 13.32 kHz | ss_cold | extracted | `gain` |
| f_low | at most 20 Hz | 13.67 Hz | ff_hot | extracted | `gain` |
| f_low_rise, over release 1's 3.56, 6.49, 13.84 Hz | at most 10% | +0.004% | ss_cold (tt and ff_hot lower, down to -1.26%) | extracted | `gain` |
| model_agree | at most 2% (goal 0.5%) | 0.050% | ss_cold | model against extracted | `model` at commit fd70be0 |
| model_sens | 78.8 to 81.2 mV/K | 79.943 to 80.176 mV/K | every corner | model | `model` at commit fd70be0 |
| change_settle, change_tone: BPO within 20 mV of rest, tone within 1%, after RST falls | at most 10 ms | 0 ms, 6 ms | tt | extracted | `modes` |
| change_step: first cycle after a release on a zero crossing | at most 20 mV | 2.18 mV | ss_cold | extracted | `modes` |
| wakeup_settle, wakeup_tone, after RST falls | at most 10 ms | 2 ms (tt), 8 ms (ss_cold) | | extracted | `modes` |
| powerup_settle, powerup_tone, after the ramp | at most 11 ms | 3 ms (tt), 9 ms (ss_cold) | | extracted | `modes` |
| the six rows above with mismatch | 10, 10, 10, 10, 11, 11 ms | 1, 7, 3, 9, 4, 10 ms | 10 samples at tt and at ss_cold | extracted | `modes` |
| pd_current, beyond the reference | at most 100 nA | 2.38 nA | ff_hot | extracted | `pd_current` |
| crosstalk, unselected sensor's 0.5 K tone | at most 0.1% | 0.00017% | ff_hot | extracted | `crosstalk` |
| line_coupling (stretch 12.5 mK/fF) | printed | 8.35, 10.16, 12.72 mK/fF (stretch missed at ff_hot) | ss_cold, tt, ff_hot | extracted | `crosstalk` |
| pullup on the SENS_REF bus, SEL = 0 | at most 1 nA | 0.67 nA | ff_hot | extracted | `crosstalk` |
| reset_leak, over a stack's g Vt | at most 0.1 | 0.0015 | tt | schematic chott_bpf | `rst_leak` |
| bias_switch_leak, vg, PL and yr | at most 1 pA | 0.43 pA | ff_hot | schematic chott_bpf | `rst_leak` |
| phase_fl, low corner in the settle phase | 100 to 400 Hz | 182 to 313 Hz | ss_cold, ff_hot | extracted | `phase` |
| phase_headroom, bias devices in the phase | at least 50 mV | 78.4 mV | ss_cold | schematic chott_bpf | `phase` |
| phase_vg_move, vg against VCM across the phase's end | at most 1 mV | 0.80 mV | ff_hot | extracted | `phase` |
| phase_gate_off, settle gates 0.5 ms after the phase | at most 100 mV | 0.041 mV | ff_hot | extracted | `phase` |
| f_low_after_phase | at most 20 Hz | 13.67 Hz | ff_hot | extracted | `phase` |
| hold_gap, park's release to the reset's end | at least 1 ms | 1.455 ms (1.490 ms over 10 samples at tt) | ff_hot | schematic chott_hold | `hold` |
| logic_bench | 0 failures | 0 of 410350 checks, RTL and gate netlist each | one run | Icarus | `logic` |
| flow_setup, flow_hold | at least 0 ns | 4.71 ns, 4.156 ns | slow, fast | routed by the stock flow | `flow` |
| flow_route | 0 violations | 0 | one run | routed by the stock flow | `flow` |
| headroom | at least 50 mV | 61.1 mV | ff_hot | extracted | `headroom` |
| settle, supply ramps with any RST and PD, 2 K step | at most 1 s | 17.2 ms (2 K step; ramps 5.7 ms) | ff_hot | extracted | `settle` |
| powerup_vg, vg where the internal reset ends | at most 2 mV | 1.14 mV | tt | extracted | `settle` |
| bounce | at most 7.5 mK | 1.31 mK | ff_hot | extracted | `bounce` |
| gain_sigma | sigma/mean at most 0.15% | 0.124% | tt, 20 samples | extracted | `gain_spread` |
| band | at most 1.5% | 0.36% | ff_hot | extracted | `band` |
| sense_pole_cross | at least 10 kHz | 11.07 kHz | ff, 1.98 V, 70 C, res and cap high | extracted | `signoff run signoff/crossings.toml` |
| gain_low_cross, gain_high_cross, step_cross | 40, 80, 1.6% | 39.919, 80.125, 1.5911% | seven crossings | extracted | `signoff run signoff/crossings.toml` |
| phase_fl_cross, low corner in the settle phase | 100 to 400 Hz | 184.7 to 319.6 Hz | seven crossings (highest ff, 1.62 V, 70 C, res and cap low) | extracted | `signoff run signoff/crossings.toml` |
| line_coupling_cross (stretch 12.5 mK/fF) | printed | 8.34 to 12.72 mK/fF (stretch missed at ff, 1.98 V, 70 C, res and cap high) | seven crossings | extracted | `signoff run signoff/crossings.toml` |
| sensor alone, \|ST\| at 20 nA | 1.2 to 1.4 mV/K | 1.3467 to 1.3481 mV/K | every corner | extracted | `signoff run signoff/chott_sense.toml` |
| mirror alone, drift of each 1:50 ratio | at most 15 ppm/K | 0.016 to 0.030 ppm/K | every corner | extracted | `signoff run signoff/chott_mirror.toml` |
| mirror alone, spread of the four outputs | at most 0.5% | under 1e-9% | every corner | extracted | `signoff run signoff/chott_mirror.toml` |
| array alone, C1/C2 at codes 0 and 63, step | 40, 80, 1.6% | 39.983, 80.304, 1.5911% | every corner | extracted | `signoff run signoff/chott_array.toml` |
