# CHOTT

CHOTT is a SKY130 hard macro for on-die thermal test of an accelerator's compute
tiles. A diode-connected nfet_01v8 in deep weak inversion, small enough for a tile's
filler area, senses the 1 kHz temperature tone that the tester makes by toggling one
tile. A pseudo-differential capacitive-feedback band-pass, trimmed by a 6-bit code on
static pins, turns it into an 80 mV/K tone at OUT. With SEL = 0, OUT buffers the sense
voltage for the production trim at two tester temperatures.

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

BPO = -(C1(code)/C2) x (V(SENSE) - V(SENS_REF)) at 1 kHz, with gains 40 to 80 in
steps of at most 1.6%. The ports of the top cell `chott` are
`VDD VSS IREF VCM SENS_S SENS_REF D5 D4 D3 D2 D1 D0 SEL OUT`.

## Results

The sensor, the mirror and the array with its switches are drawn (`layout/chott_layout.py`)
and every row of `signoff run signoff/chott.toml` simulates their extracted netlists
(capacitance only); the band-pass and the buffer are simulated from their schematics with
junction areas and estimated top-level wire loads; the switch drivers are the gate netlist
of the stock OpenROAD flow (`rtl/chott_ctrl.sv`), its kit cells extracted from the kit's
layout with capacitance. The datasheet (`doc/datasheet.md`) gives the same rows with the
model's figures, the long lock-in records and the 200-draw run. "extracted" in
the source column means that the drawn cells of the row are extracted. Corners: tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot (ff, 1.98 V, 70 C,
res and cap low). The run is `signoff run signoff/chott.toml` unless the run column names
another configuration.

| row | limit | value | corner | source | run |
|---|---|---|---|---|---|
| st_min, \|ST\| | at least 1.0 mV/K | 1.3458 mV/K | ss_cold (worst) | extracted | `st` |
| nonlin | at most 1% of span (stretch 0.5%) | 0.024% | ff_hot (worst) | extracted | `st` |
| sens_tt | 80 mV/K within 1.5% | 80.15 mV/K | tt | extracted | `trim` |
| sens_corners | 80 mV/K within 1.5% | 80.00 to 80.23 mV/K | every corner | extracted | `trim` |
| sens_trimmed | 80 mV/K within 1.5% | 79.67 to 80.50 mV/K (worst +0.63%, ss_cold sample 18) | 20 samples at each corner | extracted | `trim` |
| noise | at most 50 mK (stretch 25 mK) | 14.0 mK | ff_hot (worst) | extracted | `noise` |
| pm_ota | at least 55 deg | 90.2 deg | ff_hot (worst) | extracted | `pm_ota` |
| pm_buf | at least 55 deg | 66.5 deg | ff_hot (worst) | extracted | `pm_buf` |
| power | at most 30 uW | 11.5 uW | tt | extracted | `power` |
| gain_low | at most 40 | 39.927 | ss_cold (worst) | extracted | `gain` |
| gain_high | at least 80 | 80.141 | ff_hot (worst) | extracted | `gain` |
| gain_step | at most 1.6% | 1.5911% | ff_hot (worst) | extracted | `gain` |
| sense_pole | at least 10 kHz | 14.2 kHz | ss_cold (worst) | extracted | `gain` |
| model_agree | at most 2% (goal 0.5%) | 0.048% | ss_cold (worst) | model against extracted | `model` |
| logic_bench | 0 failures | 0 of 2016 checks, RTL and gate netlist | one run | Icarus | `logic` |
| flow_setup, flow_hold | at least 0 ns | 5.427 ns, 4.156 ns | slow, fast | routed by the stock flow | `flow` |
| flow_route | 0 violations | 0 | one run | routed by the stock flow | `flow` |
| headroom (own row) | at least 50 mV | 61.2 mV | ff_hot (worst) | extracted | `headroom` |
| settle (own row) | at most 1 s | 18 ms | ff_hot (worst) | extracted | `settle` |
| bounce (own row) | at most 7.5 mK | 2.1 mK | ff_hot (worst) | extracted | `bounce` |
| gain_sigma (own row) | sigma/mean at most 0.15% | 0.102% | tt, 20 samples | extracted | `gain_spread` |
| band (own row) | at most 1.5% | 0.38% | ff_hot (worst) | extracted | `band` |
| model_sens (own row) | 78.8 to 81.2 mV/K | 79.974 to 80.192 mV/K | every corner | model | `model` |
| sense_pole_cross (own row) | at least 10 kHz | 11.6 kHz | ff, 1.98 V, 70 C, res and cap high | extracted | `signoff run signoff/crossings.toml` |
| gain_low_cross, gain_high_cross, step_cross (own rows) | 40, 80, 1.6% | 39.919, 80.135, 1.5911% | six crossings | extracted | `signoff run signoff/crossings.toml` |
| sensor alone, \|ST\| at 20 nA | 1.2 to 1.4 mV/K | 1.3467 to 1.3481 mV/K | every corner | extracted | `signoff run signoff/chott_sense.toml` |
| mirror alone, drift of the 1:50 ratio | at most 15 ppm/K | 0.016 to 0.030 ppm/K | every corner | extracted | `signoff run signoff/chott_mirror.toml` |
| array alone, C1/C2 at codes 0 and 63, step | 40, 80, 1.6% | 39.983, 80.304, 1.5911% | every corner | extracted | `signoff run signoff/chott_array.toml` |

Drawn cells: chott_sense 18.9 x 12.1 um (229 um2), chott_mirror 41.2 x 45.1 um,
chott_array with its switches 150.2 x 125.4 um; each passes DRC in KLayout's and
Magic's decks and LVS in its own configuration. Pictures are in `doc/plots/`.

Rows not yet met, and parts not built yet, are listed in `signoff/pending`, which CI
prints; every row of the specification is met. Three figures of the plan (not of the
specification) are missed and listed there: the mirror's drift spread with mismatch, the 12 kHz sense-pole target at the
passive crossing (11.6 kHz) and the fixed VN-to-bit coupling of the array. The
design notes (`doc/design-notes.md`) give each with its cause.

## Set-up

```
make demo    # trim, 0.5 K tone and lock-in at tt; writes build/plots/tone_tt.png
make test    # pytest, the layouts, signoff/pending, signoff run on each configuration (CI)
```

A whole `.ci/run` on a clean clone with an empty HOME took 25.6 minutes on 8 cores
(commit 7bd6284): `signoff run` took 1288 s on chott (its rows 767 s, the five planted
faults 520 s), 36 s on chott_array, 6 s on chott_mirror, 5 s on chott_sense and 170 s on
crossings; every run ended SIGNOFF PASS. Most of chott's time is the 63 trims of
sens_trimmed and the model bench at three corners.

Other targets: `make layout` (writes `build/gds/` for the three drawn cells), `make gmid`
(gm/ID tables from kit sweeps), `make array` (types out the capacitor array's schematic;
`python3 tools/gen_array.py --search` lists the integer sets of the gain window),
`make tables` (trim gain table and curvature from the typical corner, drawn cells
extracted), `make ctrl` (the stock OpenROAD flow of the switch drivers, then
`rtl/chott_ctrl.gates.v` and `cells/chott_ctrl.spice` from its netlist, about 100 s),
`make plots` (st, gain, noise and trim at tt, one at a time, and the datasheet's plots
and layout pictures in `doc/plots/`; it stops when `runs/model_mc.csv` is missing),
`make plots-layout` (the layout pictures alone), `make crossings` (each block's
shortest bench at the six crossings, into `runs/`), `make trim-time` (one trim run at
tt, timed, into `runs/`), `make model-mc` (the Verilog-A model over 200 mismatch draws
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
| `tools/` | generators: gm/ID sweep, capacitor array, trim data, driver netlist; plots; the model's 200-draw and long-record runs |
| `tables/` | gm/ID tables written by `tools/gmid.py` |
| `signoff/` | the configurations, the locked limits copy, the pending list and the planted faults |
| `doc/` | the datasheet, design notes, the design review table and plots |
| `runs/` | results of make targets too long for CI |
