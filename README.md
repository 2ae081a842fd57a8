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

Every figure is from the schematic with estimated wire loads (no block is drawn
yet), from `signoff run signoff/chott.toml` unless the run column says otherwise.
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot (ff,
1.98 V, 70 C, res and cap low).

| row | limit | value | corner | source | run |
|---|---|---|---|---|---|
| st_min, \|ST\| | at least 1.0 mV/K | 1.346 mV/K | ss_cold (worst) | schematic | `st` |
| nonlin | at most 1% of span (stretch 0.5%) | 0.024% | ff_hot (worst) | schematic | `st` |
| sens_tt | 80 mV/K within 1.5% | 80.20 mV/K | tt | schematic | `trim` |
| sens_corners | 80 mV/K within 1.5% | 80.08 to 80.23 mV/K | every corner | schematic | `trim` |
| sens_trimmed | 80 mV/K within 1.5% | 79.62 to 80.80 mV/K | 20 samples at each corner | schematic | `trim` |
| noise | at most 50 mK (stretch 25 mK) | 12.9 mK | ff_hot (worst) | schematic | `noise` |
| pm_ota | at least 55 deg | 71.9 deg | ss_cold (worst) | schematic | `pm_ota` |
| pm_buf | at least 55 deg | 64.8 deg | ff_hot (worst) | schematic | `pm_buf` |
| power | at most 30 uW | 11.5 uW | tt | schematic | `power` |
| gain_low | at most 40 | 39.968 | ss_cold (worst) | schematic | `gain` |
| gain_high | at least 80 | 80.075 | ff_hot (worst) | schematic | `gain` |
| gain_step | at most 1.6% | 1.591% | tt (worst) | schematic | `gain` |
| sense_pole | at least 10 kHz | 10.76 kHz | ss_cold (worst) | schematic | `gain` |
| model_agree | at most 2% | not built | | | pending |
| logic_bench, flow_setup, flow_hold, flow_route | 0 failures, no negative slack, no violation | not built | | | pending |
| headroom (own row) | at least 50 mV | 61.2 mV | ff_hot (worst) | schematic | `headroom` |
| settle (own row) | at most 1 s | 41 ms | ss_cold (worst) | schematic | `settle` |
| bounce (own row) | at most 7.5 mK | 1.75 mK | ff_hot (worst) | schematic | `bounce` |
| band (own row) | at most 1.5% | 0.52% | ff_hot (worst) | schematic | `band` |

Rows not yet met, and parts not built yet, are listed in `signoff/pending`, which CI
prints. The specification binds st_min, nonlin and noise on extracted layout; they are
met here on the schematic only.

## Set-up

```
make demo    # trim, 0.5 K tone and lock-in at tt; writes docs/plots/tone_tt.png
make test    # pytest, signoff/pending, signoff run on each configuration (CI)
```

Other targets: `make gmid` (gm/ID tables from kit sweeps), `make array` (types out
the capacitor array), `make tables` (trim gain table and curvature from the typical
schematic), `make trim-time` (times one trim run at tt, into `runs/`).

## Tools

- `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is
  signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with libngspice (the trim bench drives one session through ctypes), the
  SKY130 kit in `$PDK_ROOT` (sky130A: sky130_fd_pr models, sky130_fd_sc_hd inverters).
- Python 3.11 with NumPy; `make test` builds a virtual environment in `.venv` with
  pytest, NumPy and Matplotlib from PyPI.

## Folders

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top `chott.spice` |
| `benches/` | ngspice decks, one per figure group, and the shared bench sources |
| `chott/` | the trim procedure, the lock-in, the trim bench driver, the committed gain table and curvature |
| `tests/` | pytest tests; `tests/cases/` holds their self-written inputs |
| `tools/` | generators: gm/ID sweep, capacitor array, trim data, tone plot |
| `tables/` | gm/ID tables written by `tools/gmid.py` |
| `signoff/` | the configuration, the locked limits copy, the pending list and the planted faults |
| `docs/` | design notes, the review table and plots |
| `doc/` | the design review of the plan |
| `runs/` | results of make targets too long for CI |
