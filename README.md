# CHOTT

CHOTT is a SKY130 hard macro for on-die thermal test of an accelerator's compute
tiles. In each of four tiles a diode-connected nfet_01v8 in deep weak inversion, its own
small macro `chott_sense` in the tile's filler area, senses the 1 kHz temperature tone
that the tester makes by toggling a tile. The read-out macro `chott` biases all four,
selects one, and turns its tone into an 80 mV/K tone at OUT through a pseudo-differential
capacitive-feedback band-pass, trimmed per sensor by a 6-bit code on static pins. With
SEL = 0, OUT buffers the selected sensor's voltage and REFO its Kelvin line for the
production trim at two tester temperatures. RST resets the band-pass after a change of
sensor, code or power state; PD powers the macro down.

```
 tile i (0..3): [chott_sense] SENSE_i --- 1 mm shielded line ---+
                 nfet diode   SENS_REF_i: Kelvin line, shield --+-+
 read-out chott:                                                | |
   IREF 1 uA --[chott_mirror 50 : 1,1,1,1]-- 20 nA to every SENSE_i, always
   SS1 SS0 --[chott_mux] (SENSE_i, SENS_REF_i) --> SENSE bus, REFO bus --> pin REFO
   [chott_array]  - side: SENSE/REFO --C1(code)--+--VN--C2-- BPO
                  + side: REFO -------C1max------+--VP--C2'- VCM
   [chott_bpf] lvt-input two-stage Miller OTA, replica-biased pseudo-resistors;
               RST pins VN, VP and BPO to VCM; PD stops every bias
   [chott_buf] SEL ? BPO : SENSE --> OUT (OUT to VSS in PD)
   D5..D0 SEL SS1 SS0 RST PD --[chott_ctrl]-- switch drives
```

BPO = -(C1(code)/C2) x (V(SENSE) - V(REFO)) at 1 kHz for the selected sensor, with gains
40 to 80 in steps of at most 1.6%. The ports of the read-out `chott` are
`VDD VSS IREF VCM SENSE0..3 SENS_REF0..3 D5..D0 SEL SS1 SS0 RST PD OUT REFO`, those of the
sensor `chott_sense` are `SENSE SENS_S`. The datasheet (`doc/datasheet.md`) gives the
ports, the modes, the tester's sequence, the line rule and every figure with its run.

**Tester's sequence.** Trim: SEL = 0; for each sensor SS = i, read V(OUT) - V(REFO) at
0 C and 70 C; `chott/trim.py` returns a code per sensor and refuses, naming it, a sensor
with an open or shorted line or an ST outside 1.0 to 2.0 mV/K. Tone: raise RST, set SS,
that sensor's code on D5..D0 and SEL = 1 (PD = 0), hold RST 1 ms and release it on a
rising zero crossing of the heating or with the tile idle, wait (the tone is within 1%
at most 1 ms after RST falls at every corner), then lock in on OUT over whole cycles.
REFO is read with a meter of at least 10 GOhm.

**Line rule.** The sum of the coupling into a sensor and its line from every net that
switches with the tone is at most 0.04 fF; the line is shielded on all sides by its
SENS_REF_i, with a SENS_REF_i shield over the sensor; each line at most 1 mm.

## Results

The sensor, the mirror and the array with its switches are drawn (`layout/chott_layout.py`)
and every row of `signoff run signoff/chott.toml` simulates their extracted netlists
(capacitance only) with four sensors, each on its own tile ground with its line model; the
mux, the band-pass and the buffer are simulated from their schematics with junction
areas and estimated top-level wire loads; the switch drivers are the gate netlist of the
stock OpenROAD flow (`rtl/chott_ctrl.sv`), its kit cells extracted from the kit's layout
with capacitance. Each bench judges every sensor and prints the worst under the row's
name. "extracted" in the source column means that the drawn cells of the row are
extracted. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot
(ff, 1.98 V, 70 C, res and cap low). The run is `signoff run signoff/chott.toml` (⟨commit⟩)
unless the run column names another configuration.

⟨readme_rows⟩

Drawn cells: chott_sense 18.9 x 12.1 um (229 um2), chott_mirror 43.3 x 45.1 um (54 units,
the four outputs interleaved in the centre), chott_array with its switches
150.2 x 125.4 um; each passes DRC in KLayout's and Magic's decks and LVS in its own
configuration. Pictures are in `doc/plots/`. The mux, the band-pass, the buffer, the
drivers and the whole macro with its abstract are not drawn yet.

Rows not yet met, and parts not built yet, are listed in `signoff/pending`, which CI
prints; every row of the specification is met on the cells as built. Figures of the plan
(not of the specification) that are missed are listed there too: the mirror's drift
spread with mismatch, the 12 kHz sense-pole target at the passive crossing, the array's
fixed VN-to-bit coupling; and release 2's open cases: the OTA's offset stored at RST's
release with mismatch, a release on a tone peak, the line-coupling stretch at ff_hot and
the whole macro's layout. The design notes (`doc/design-notes.md`) give each with its
cause; `doc/design_review.rst` gives every review finding with the run that covers it.

## Set-up

```
make demo    # trim, 0.5 K tone and lock-in at tt; writes build/plots/tone_tt.png
make test    # pytest, the layouts, signoff/pending, signoff run on each configuration (CI)
```

⟨ci_time⟩

Other targets: `make layout` (writes `build/gds/` for the three drawn cells), `make gmid`
(gm/ID tables from kit sweeps), `make array` (types out the capacitor array's schematic;
`python3 tools/gen_array.py --search` lists the integer sets of the gain window),
`make tables` (trim gain table and curvature from the typical corner, drawn cells
extracted), `make ctrl` (the stock OpenROAD flow of the switch drivers, then
`rtl/chott_ctrl.gates.v` and `cells/chott_ctrl.spice` from its netlist, about 100 s),
`make plots` (st, gain, noise, trim, change and wakeup at tt, one at a time, and the
datasheet's plots and layout pictures in `doc/plots/`; it stops when `runs/model_mc.csv`
is missing), `make plots-layout` (the layout pictures alone), `make crossings` (each block's
shortest bench and each mode bench at the six crossings, into `runs/`;
`CROSSING_BENCHES="gain"` reruns some), `make trim-time` (one trim run at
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
