# CHOTT

CHOTT is a SKY130 hard macro for on-die thermal test of an accelerator's compute
tiles. In each of four tiles a diode-connected nfet_01v8 in deep weak inversion, its own
small macro `chott_sense` in the tile's filler area, senses the 1 kHz temperature tone
that the tester makes by toggling a tile. The read-out macro `chott` biases all four,
selects one, and turns its tone into an 80 mV/K tone at OUT through a pseudo-differential
capacitive-feedback band-pass, trimmed per sensor by a 6-bit code on static pins. With
SEL = 0, OUT buffers the selected sensor's voltage and REFO its Kelvin line for the
production trim at two tester temperatures. RST resets the band-pass after a change of
sensor or code, and a settle phase timed on the chip then takes out the OTA's offset and
the tone's value stored at the reset's end; PD powers the macro down. A power-on hold
from the bias chain keeps the band-pass reset through every supply ramp and wake-up,
whatever RST and PD do.

```
 tile i (0..3): [chott_sense] SENSE_i --- 1 mm shielded line ---+
                 nfet diode   SENS_REF_i: Kelvin line, shield --+-+
 read-out chott:                                                | |
   IREF 1 uA --[chott_mirror 50 : 1,1,1,1]-- 20 nA to every SENSE_i, always
   SS1 SS0 --[chott_mux] (SENSE_i, SENS_REF_i) --> SENSE bus, REFO bus --> pin REFO
   [chott_array]  - side: SENSE/REFO --C1(code)--+--VN--C2-- BPO
                  + side: REFO -------C1max------+--VP--C2'- VCM
   [chott_bpf] lvt-input two-stage Miller OTA, replica-biased pseudo-resistors;
               RST pins VN, VP and BPO to VCM; PD stops every bias; settle stacks
               beside the pseudo-resistors for about 5 ms after every reset
   [chott_buf] SEL ? BPO : SENSE --> OUT (OUT to VSS in PD)
   [chott_hold] power-on hold and settle timer on the bias chain
   D5..D0 SEL SS1 SS0 RST PD --[chott_ctrl]-- switch drives, park, internal reset
```

BPO = -(C1(code)/C2) x (V(SENSE) - V(REFO)) at 1 kHz for the selected sensor, with gains
40 to 80 in steps of at most 1.6%. The ports of the read-out `chott` are
`VDD VSS IREF VCM SENSE0..3 SENS_REF0..3 D5..D0 SEL SS1 SS0 RST PD OUT REFO`, those of the
sensor `chott_sense` are `SENSE SENS_S`. The datasheet (`doc/datasheet.md`) gives the
ports, the modes, the tester's sequence, the line rule and every figure with its run.

**Tester's sequence.** Power up with any RST and PD. Keep VDD, VCM and IREF free of ripple
at the tone's frequency that is coherent with the tone: the channel reads it as tone.
Trim: SEL = 0; for each sensor SS = i, read V(OUT) - V(REFO) at 0 C and 70 C;
`chott/trim.py` returns a code per sensor and refuses, naming it, a sensor with an open or
shorted line or an ST outside 1.0 to 2.0 mV/K. Tone: raise RST, set SS, that sensor's code
on D5..D0 and SEL = 1, hold RST 1 ms and release it at any time, wait 10 ms after RST
falls, then lock in on OUT over whole cycles. After PD falls, or after the supply is up,
wait 11 ms. After the tester starts toggling a tile with no reset, wait 38 ms. REFO is
read with a meter of at least 10 GOhm.

**Line rule.** The sum of the coupling into a sensor and its line from every net that
switches with the tone is at most 0.04 fF; the line is shielded on all sides by its
SENS_REF_i, with a SENS_REF_i shield over the sensor; each line at most 1 mm.

## Results

The sensor, the mirror and the array with its switches are drawn (`layout/chott_layout.py`)
and every row of `signoff run signoff/chott.toml` simulates their extracted netlists
(capacitance only) with four sensors, each on its own tile ground with its line model; the
mux, the band-pass, the buffer and the power-on hold are simulated from their schematics
with junction areas and estimated top-level wire loads; the switch drivers are the gate
netlist of the
stock OpenROAD flow (`rtl/chott_ctrl.sv`), its kit cells extracted from the kit's layout
with capacitance. Each bench judges every sensor and prints the worst under the row's
name. "extracted" in the source column means that the drawn cells of the row are
extracted. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot
(ff, 1.98 V, 70 C, res and cap low). The run is `signoff run signoff/chott.toml` (at commit
559b1b9, a clean-clone CI run) unless the run column names another configuration or commit.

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

Drawn cells: chott_sense 18.9 x 12.1 um (229 um2), chott_mirror 43.3 x 45.1 um (54 units,
the four outputs interleaved in the centre), chott_array with its switches
150.2 x 125.4 um; each passes DRC in KLayout's and Magic's decks and LVS in its own
configuration. Pictures are in `doc/plots/`. The mux, the band-pass, the buffer, the
power-on hold, the drivers and the whole macro with its abstract are not drawn yet.

Rows not yet met, and parts not built yet, are listed in `signoff/pending`, which CI
prints; every row of the specification is met on the cells as built. Figures of the plan
(not of the specification) that are missed are listed there too: the mirror's drift
spread with mismatch, the 12 kHz sense-pole target at the passive crossing, the array's
fixed VN-to-bit coupling, the line-coupling stretch at ff_hot, the CI time and the whole
macro's layout. The gain step's margin, 0.009 points, is below what the gain bench
resolves: each code's gain depends by up to 1.2e-4 on the operating point that ngspice
lands on, at every tolerance that solves, and before the settle path the crossing ff,
1.62 V, 70 C, res and cap low read 1.6036% (design notes). The design notes
(`doc/design-notes.md`) give each with its cause; `doc/design_review.rst` gives every
review finding with the run that covers it.

## Set-up

```
make demo    # trim, 0.5 K tone and lock-in at tt; writes build/plots/tone_tt.png
make test    # pytest, the layouts, signoff/pending, signoff run on each configuration (CI)
```

`.ci/run` on a clean clone with an empty HOME on this machine's 8 cores took 82 min 4 s
at commit fd70be0: `signoff run signoff/chott.toml` 4903 s (its spec check 3716 s, its
faults 1107 s), `signoff/crossings.toml` 1135 s, run beside chott's faults,
`signoff/chott_array.toml` 30 s, `signoff/chott_mirror.toml` 8 s,
`signoff/chott_sense.toml` 8 s, and the virtual environment, pytest and the layouts the
rest. `make test` runs chott first and starts the other configurations once chott reaches
its planted faults (`tools/signoff_all.sh`). The same code took 108 min 13 s at commit
2490e1c when this host ran slower (spec check 4655 s, faults 1811 s, crossings 1750 s).
At commit cd16e00 CI took 99 min 49 s here
and over 120 minutes on the CI host; release 2 took 19 min 13 s; the plan's 30 minutes
are missed (`signoff/pending`, design notes "CI over two hours"). The last line of each
`signoff run` is its verdict; only SIGNOFF PASS is signed off.

Other targets: `make layout` (writes `build/gds/` for the three drawn cells), `make gmid`
(gm/ID tables from kit sweeps), `make array` (types out the capacitor array's schematic;
`python3 tools/gen_array.py --search` lists the integer sets of the gain window),
`make tables` (trim gain table and curvature from the typical corner, drawn cells
extracted), `make ctrl` (the stock OpenROAD flow of the switch drivers, then
`rtl/chott_ctrl.gates.v` and `cells/chott_ctrl.spice` from its netlist, about 100 s),
`make plots` (st, gain, noise, trim and modes at tt, one at a time, and the
datasheet's plots and layout pictures in `doc/plots/`; it stops when `runs/model_mc.csv`
is missing), `make plots-layout` (the layout pictures alone), `make crossings` (each block's
shortest bench and each mode bench at the seven crossings, into `runs/`;
`CROSSING_BENCHES="gain"` reruns some), `make trim-time` (one trim run at
tt, timed, into `runs/`), `make onset` (the wait after the tester starts toggling a tile,
once at each corner with its CPU time, into `runs/onset.txt`), `make rest-check` (the
settle phase's rest against the end of a 150 ms record, once at each corner, into
`runs/rest_check.txt`), `make model-mc` (the Verilog-A model over 200 mismatch draws
at tt, into `runs/model_mc.*`; `MC_JOBS=4` runs four at a time) and `make lockin-long`
(long lock-in records of the model at each corner with seeded noise, into
`runs/lockin_long.*`).

## Tools

- `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is
  signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with libngspice (the trim and model benches drive one session through
  ctypes), the SKY130 kit in `$PDK_ROOT` (sky130A: sky130_fd_pr models, sky130_fd_sc_hd
  cells with their Liberty, Verilog and layout).
- OpenVAF, which compiles `model/chott.va` into each model run's folder.
- Icarus Verilog (the logic bench), and the OpenROAD flow scripts in `$FLOW_HOME` with
  Yosys and OpenROAD (the flow bench, platform sky130hd).
- Magic, Netgen and KLayout, which `signoff` runs for DRC, LVS and extraction; the
  KLayout Python module (`$PYTHON_EXE`) for the layout pictures.
- Python 3.11 with NumPy; `make test` builds a virtual environment in `.venv` with
  pytest, NumPy, Matplotlib and gdstk from PyPI.

## Folders

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top `chott.spice`; `chott_ctrl.spice` is generated from the flow's netlist |
| `model/` | `chott.va`, the Verilog-A model of the channel |
| `rtl/` | `chott_ctrl.sv`, the switch drivers as logic, with the flow's configuration, constraints and generated gate netlist |
| `layout/` | `chott_layout.py`, the gdstk script that draws the sensor, the mirror and the array |
| `benches/` | ngspice decks, one per figure group, the shared bench sources, and the Icarus bench of the drivers |
| `chott/` | the trim procedure, the lock-in, the trim, model, logic and flow bench drivers, the model's parameter fits, the reader of bench logs, the committed gain table and curvature |
| `tests/` | pytest tests; `tests/cases/` holds their self-written inputs |
| `tools/` | generators: gm/ID sweep, capacitor array, trim data, driver netlist; plots; the model's 200-draw and long-record runs; the order of make test's signoff runs |
| `tables/` | gm/ID tables written by `tools/gmid.py` |
| `signoff/` | the configurations, the locked limits copy, the pending list and the planted faults |
| `doc/` | the datasheet, design notes, the design review table and plots |
| `runs/` | results of make targets too long for CI |
