# Design notes

Each entry is a design failure met while building the channel, with its cause and
fix. Figures are from the schematic with estimated wire loads unless an entry says
otherwise; "scratch" runs are ngspice decks run by hand on the same corner headers
as `signoff sim` and are not kept.

## Ports that differ from the plan
- The low-voltage cascode needs no second bias: the lvt cascodes take their gate from
  VBP itself, so chott_mirror has no VBPC port and IREF is the VBP node.
- chott_buf has an FB port (its inverting inputs) and the top is split into
  chott_channel, which brings out FB and the OTA's side of VN, and chott, which ties
  FB to OUT and joins VN. The stability benches break the loops at those ports; no
  source sits inside the IP to do it.

## Pseudo-resistor well beside C2
Cause: the BPO-VN pseudo-resistor stack had its well on BPO, so the VN-side
diffusion's junction (about 0.8 fF) sat in parallel with C2 (63 fF). Gain from
SENSE to BPO was 39.48 at code 0 instead of 40.0 (scratch AC at tt).
Fix: the well is tied to the stack's middle node, so the two end junctions are in
series through the well's capacitance to substrate. Gain 39.97 at code 0 (same
run). The plus-side stack got the same change to stay matched.

## OTA gain too low for the 0.2% gain window
Cause: the lvt input pair at L = 2 um had gds 0.25 uS at 0.5 uA; A0 was 80 dB,
which moved the closed-loop gain by 2%.
Fix: input pair W = 40, L = 4 um and an NMOS cascode on the second stage. Open-loop
gain 106 dB at 10 Hz at tt and ss_cold (scratch AC).

## Cascode bias left the driver in triode
Cause: the cascode gate at one long-L VGS (0.63 V) left the second-stage driver at
VDS 48 mV. A later bias diode at L = 30 um was outside the model bins (L up to
20.2 um) and the operating point failed at ss_cold.
Fix: bias diode of four W = 0.42, L = 10 um units in series, cascode widened to
W = 24 um. The driver keeps 174 mV above Vdsat at every corner (`signoff sim
signoff/chott.toml headroom`).

## Sensor current drifted with temperature
Cause: the 1:50 mirror used ten parallel W = 1, L = 10 um units at the input and five
of them in series at the output. The series stack does not track a single unit over
temperature: the sensor current drifted 160 ppm/K with no mismatch. The trim, which
sees the whole die warm, read ST 1.3437 mV/K while the tone, which heats only the
sensor, saw 1.3511 mV/K, so the trimmed sensitivity came out 0.55% high (80.47 mV/K,
`signoff sim signoff/chott.toml trim --corner tt`).
Fix: one unit, pfet_01v8 W = 0.42, L = 20 um at 20 nA, fifty in parallel at the input
and one at the output; the drift is 0.08 ppm/K (scratch DC sweep) and the two slopes
now differ by 0.05%. All tails use the same unit: a W = 4.2 um device at the same VBP
carried 23 to 46 nA instead of 200 nA (narrow-width effect).

## Gain at code 63 below 80
Cause: with Cb = 880 and bits of 14 units the ideal code-63 gain is 80.09; the loop's
finite gain and 0.05 fF of estimated wiring between BPO and VN took it to 79.98
(`signoff sim signoff/chott.toml gain --corner tt`).
Fix: the MSB has two extra units. Code 63 gives 80.11 and code 0 gives 39.97; the
largest step stays at code 0 (1.59%) and the step at code 32 grows to 1.22%.

## Upper corner of the band-pass
Cause: a 0.6 pF Miller capacitor put fH at 16 kHz; the 1 kHz gain then depends on the
OTA's GBW, which moves with temperature.
Fix: 0.3 pF; fH from SENSE to BPO is 54 to 57 kHz and the loop keeps 72 deg of phase
margin or more at every corner, code and mode (`signoff run signoff/chott.toml`).

## Output buffer
- The tail cascode had 33 mV of headroom at ss_cold with BPO at 0.545 V; the tail is
  a single long device.
- With SENSE at 0.275 V (ff_hot) a regular-nfet load pushed the SENSE pair into
  triode (4 mV offset); the load and driver are nfet_01v8_lvt.
- L = 1 to 2 um devices gave 67 dB of loop gain; the pair is L = 8, the load L = 4 and
  the driver L = 3 (77 dB).
- The sensor's 2 MOhm and the pair's gate capacitance cost 5 deg in the SENSE mode;
  a 94 kOhm nulling resistor moves the zero into the left half plane.
- The idle pair's well coupled OUT into SENSE (8e-4 at 1 kHz); each pair's FB gate
  goes through a pass switch and the idle one is parked at VDD (below 2e-5).

## Pseudo-resistor bias failed at ff_hot
Cause: the replica was a diode carrying 0.1 nA. At ff_hot the lvt device needs about
-0.17 V of VSG for that current, so the diode sat at VSD = 1 mV, far from saturation,
and the pseudo-resistors were biased near VSG = 0, where they conduct about 4 pA. fL
was near 500 Hz at ff_hot and the trimmed tone came out at 89.6 mV/K (`signoff run
signoff/chott.toml`, first full run). A PMOS or NMOS follower between the replica's
drain and gate cannot fix it: the gate must sit 0.36 V higher at ff_hot than at
ss_cold, more than the 0.3 V window left for the drain.
Fix: the replica is no longer a diode. Its drain is held at 0.16 to 0.19 V by a
common-gate nfet that carries the difference between a 0.2 nA sink and a 0.1 nA
source; any error in the replica's current moves the gate node, which has a single
high-impedance node and so no stability problem. fL is 3.9 Hz at tt, 2.1 Hz at ss_cold
and 8.7 Hz at ff_hot (scratch AC), and every corner meets the trimmed sensitivity
(80.08 to 80.23 mV/K, `signoff run signoff/chott.toml`).

## OTA noise over its budget
Cause: the OTA's NMOS load mirror (W = 4, L = 8 um at 0.5 uA, gm/ID 17) dominated the
noise at 1 kHz through its 1/f noise: 16.6 mK at code 0, tt, against about 6 mK from
the sensor alone (`signoff sim signoff/chott.toml noise --corner tt`).
Fix: the load is W = 4, L = 20 um (gm/ID 12.5); its input-referred 1/f noise falls as
1/L^2. Noise is 10.5 to 12.9 mK over the corners (`signoff sim signoff/chott.toml
noise`). The driver takes the same unit, three in parallel: with the old W = 12,
L = 8 um driver, o1 sat 60 mV below o1n, the first stage lost its symmetry and 0.5 mV of
tile-ground bounce gave 38 mK at ff_hot (`signoff run signoff/chott.toml`); matched,
it gives under 1 mK (scratch AC). A two-unit series load (L = 40 um) cut the noise
further but its VGS left the input pair in triode at ff_hot. The OTA is still above its own budget of 185 nV/rtHz x
Ctot/C1; the specification's 50 mK and the 25 mK stretch are met.

## Array switches leaked into SENSE
Cause: W = 0.42, L = 1 um switches leaked 8 pA out of SENSE at ff_hot (budget 5 pA),
which adds a temperature-dependent error current to the sensor's 20 nA.
Fix: L = 4 um, 3.3 pA at ff_hot (scratch operating point, code 0); the sense pole at
ss_cold moved from 10.87 to 10.76 kHz.

## Sense pole under 10 kHz at the passive crossing
Cause: the gain bench at ff, 1.98 V, 70 C with res and cap high gave a sense pole of
8.7 kHz with the first array (C2 of 22 units, 5.1 pF on SENSE at code 63). The MIM unit
gains about 30% at cap high and r_sense peaks at 70 C; the locked corners pair cap high
with cold only.
Fix: C2 of 11 units, Cb 440, LSB 7 and an MSB extra of 3, the one smaller integer set in
the gain window (`python3 tools/gen_array.py --search`). Schematic, before the array was
drawn: 15.4 kHz at that crossing and 21.4 kHz at tt (`signoff sim signoff/crossings.toml
gain`, `signoff sim signoff/chott.toml gain --corner tt`). fL rose with the halved C2,
6.8 Hz at tt and 12.3 Hz at ff, 70 C, 1.62 V.

## Copies drawn with one mismatch
Cause: `m=22` gives 22 copies one mismatch draw sized for one unit (0.43% sigma on C2,
against 0.11% for 22 separate units).
Fix: every `m=N` of a kit device also carries `mult=N`. sigma/mean of the code-0 gain
over 20 samples is 0.068% on the schematic (`signoff sim signoff/chott.toml gain_spread
--corner tt --samples 20`).

## Benches read devices that extraction renumbers
Cause: st, power, noise, bounce, trim and headroom read `@m...xsense.xm1[id]`, `[gm]`,
`[gds]` and the mirror's devices; the extracted sensor is eight devices with new names.
Fix: the sensor current is read through the series source each bench has (Vsens, Vtone),
r_sense comes from two operating points at IREF +-1%, and the mirror's headroom from a
probe unit outside the IP set to the voltages of the labelled nodes VDD, VBP, xi, xo and
SENSE. The probe first had its body on its source: the lvt cascode read 766 mV of margin
against the device's own 806 mV at ss_cold; with the body on VDD both read 805.9 mV
(`signoff sim signoff/chott.toml headroom --corner ss_cold`, schematic).

## Control-language vectors lost between analyses
Cause: the two-point r_sense kept its operating points in `let` vectors, which belong to
the plot of their analysis and are gone after the next `op`; the noise deck named its
integrated plot (`setplot noise2`), and the extra analyses renumbered the plots.
Fix: the vectors are created in the constant plot before the first analysis, and the
noise deck reads the integrated plot, which is current after `noise`.

## Sensor cell: contact ends and junction perimeters
Cause: the first drawn sensor failed li.5, licon.7 and licon.8 where contact rows ran to
the ends of the ring sides and the gate strip; the schematic's pd and ps left out the
gate edge that the kit's models (permod = 1) and Magic both count.
Fix: every contact row stays 0.12 um from its box's ends; ad=5.8 as=8.7 pd=42.32
ps=63.48 as drawn. Two rows of four fingers sharing one gate-contact strip, 229 um2
(`signoff run signoff/chott_sense.toml`).

## Sensor bench loaded by its own bias
Cause: the sensor-only bench fed 20 nA with 100 MOhm across SENSE, as the reference is
fed; 3.4 nA went into the resistor and the sensor ran at 16 to 17 nA.
Fix: 10 GOhm and 1 pF, as the mirror's cascoded output is; the row reads the sensor at
20 nA.

## Mirror cell: latch-up taps and poly contacts
Cause: one tap strip above the main row left the cascode row's diffusion about 20 um
away (LU.3 wants 15 um; 106 Magic errors); the VBP poly contacts sat inside psdm or
0.125 um from it (licon.9 and psdm.5a want 0.235 um).
Fix: the tap is a ring with a middle bar between the rows, which splits the main drain
from the cascode source (a met1 jumper per column joins them); psdm is cut to the
diffusion and the poly contacts moved 0.36 um from it (`signoff run
signoff/chott_mirror.toml`).

## Mirror drift with mismatch (open)
The drawn mirror drifts 0.03 ppm/K at every corner without mismatch, but with mismatch
each output's drift spreads: over 20 samples at tt, with four outputs, the sigma is 18 to
39 ppm/K per output and the worst of the four reaches 83 ppm/K (`signoff sim
signoff/chott_mirror.toml mirror_drift --corner tt --samples 20`), against the plan's
15 ppm/K at 3 sigma. Each output is one W = 0.42, L = 20 um unit (8.4 um2) in moderate
inversion, whose current error scales about as 1/T. In the sensor's voltage it is n Vt
times the drift, about 0.08% of ST per sigma, which the sens_trimmed row carries over its
samples. A threefold cut needs nine times the output area; series stacks of units drifted
160 ppm/K systematic before. Listed in `signoff/pending`.

## Array: via2 beside the top plate and wide met2
Cause: Magic reads via2 0.04 um larger than drawn, so a via2 0.1 um from the capm plate
failed capm.8 (0.14 um); empty tiles and the solid edges of the met2 sheet formed met2
regions over 3 um wide, which need 0.28 um of spacing (m2.3ab).
Fix: via2 0.14 um below the plate (bottom plate reaching 0.52 um below it, row pitch
2.91 um); every tile keeps its hole in the sheet, and slits one gap beyond the outer
rows (`signoff run signoff/chott_array.toml`).

## Array: trunks seen from VN
Cause: met1 trunks under the rows picked up about 10 aF from VN for each column gap they
crossed; met4 shields over the gaps barely helped. Magic's per-unit coupling from VN
(about 193 aF) also moved by up to 3 aF with a unit's neighbouring trunks, which took
the code-0 ratio to 40.015.
Fix: a met2 sheet on SENS_REF between the trunks and the plates, with a hole under each
plate, and SENS_REF guard lines so that every trunk has the same neighbours. The
extracted ratio is 39.971 to 39.983 at code 0 over the corners, 80.30 to 80.33 at code
63, step 1.591% (`signoff run signoff/chott_array.toml`).

## Array: BPO coupled to the bit nodes
Cause: BPO's trunk ran beside bit trunks and coupled 16.5 fF to them; at code 63 that
capacitance sits between BPO and SENSE and loads SENSE about 81-fold through the gain.
Fix: guards on both sides of BPO's trunk, and BPO rises on met3 over the sheet outside
the array: 3.1 fF is left, plate to plate with C2's neighbours.

## Array: placement changed with the hash seed
Cause: sorting a set of nets with tied keys gave a different slot order with each Python
hash seed, so two builds of one commit drew different arrays.
Fix: names break the ties; the GDS is the same under every seed.

## Array: the sheet loads SENSE (open)
The sheet, guards and trunks add 1.23 pF to SENSE at code 63, about 48% of the units'
own capacitance at tt. The sense pole with the extracted array is 15.3 kHz at tt and
11.6 kHz at the passive crossing (ff, 1.98 V, 70 C, res and cap high), which meets the
specification's 10 kHz but not the plan's 12 kHz. A version without guards loaded SENSE
with 1.14 pF but put code 0 over 40; taking the sheet away needs rows of a single net,
which the common-centroid centre row does not allow. Listed in `signoff/pending`.

## Array: bit coupling read per unit
`tools/gen_array.py --couplings` subtracts the least per-unit coupling among VN's plates
and calls the rest fixed. Read so, VN to a bit node is 0.12 fF, over the plan's 0.05 fF;
it is the spread of about 0.6 aF per unit between rows, not wiring outside the tiles.
The code-0 step, which that budget protects, is 1.5911% extracted at every corner.
Listed in `signoff/pending`.

## Magic's DRC on the MIM array
Magic 8.3.629's drc(full) crashed in 0 of 16 whole DRC runs of the final array and 0 of
38 runs of earlier versions of the same tile, and 0 of 10 runs of a 1764-unit array of
the shared-plate tile. The crash was not reproduced here, so no tile is claimed to
avoid it; no `tool:` row is listed.

## Array placement dropped units with two odd counts
Cause: the centre row's free tiles were listed from the left half only, and their mirror
tiles could already hold a triple of another odd net; with only two odd counts (an MSB
extra of 0) the mirror overwrote two units of the LSB (`tests/test_layout.py`).
Fix: a centre-row tile is free only when its mirror is free too, and the placement stops
with an error when any net does not get all its units. The drawn array is unchanged.

## Crossings with the core drawn
Each block's shortest bench ran once at the six crossings of `signoff/crossings.toml`
with the sensor, mirror and array extracted (`make crossings`, `runs/crossings_*.txt`).
Every case held: |ST| 1.3453 to 1.3470 mV/K, headroom 61.1 mV at least (ff, 70 C,
1.62 V), pm_ota 91.0 deg and pm_buf 69.3 deg at least, gain 39.887 to 39.919 at code 0
and 80.135 to 80.201 at code 63, step 1.5911% at most. The sense pole at ff, 1.98 V,
70 C, res and cap high is 11.6 kHz; it and the gain rows stay as rows of
`signoff/crossings.toml`, which CI runs.

## Trim bench time with the array extracted
Cause: one trim at tt took 35 s with the extracted array against 11 s on the schematic;
the 1 kHz tone was integrated at 2 us steps, 500 points a cycle.
Fix: 5 us steps, 200 points a cycle, 25 s; the trapezoid then reads the amplitude about
0.008% low (10 us read 0.036% low against 2 us, `signoff sim signoff/chott.toml trim
--corner tt --samples 0`).

## Layout cell written twice
Cause: the array's drawing code made its cell with `library.new_cell`, and the script's
writer added the cell to the library again; the GDS held two cells of one name and
could not be read.
Fix: every drawing function makes a free `gdstk.Cell`, which the writer adds once.

## Operating-point guesses tried and dropped
Cause: each operating point of the channel takes ngspice about 1700 iterations (the nA
bias stacks of the band-pass), which dominates the 64-code gain sweep.
A `.nodeset` of the typical operating point inside chott_bpf and chott_buf cut it to
under 20 iterations at tt only when given to 0.1 mV; at ff_hot the same guess took 1240
iterations, and rounded to 10 mV it helped at one corner and not the other. It was
taken out: a guess that helps by luck is no fix. The gain sweep now alters the code
pins instead of re-reading the netlist per code (96 s to 80 s at tt).

## Delay buffers on the drivers' ports
Cause: the stock flow's `buffer_ports` put `clkdlybuf4s15_1` on every port of
chott_ctrl, 0.36 to 0.54 ns each at the slow corner, for no use.
Fix: `BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2` (rtl/config.mk); setup
slack at slow went from 5.00 to 5.43 ns (`signoff sim signoff/chott.toml flow`).

## Extracted kit cells hidden under chott_ctrl
Cause: with chott_ctrl listed among the sign-off library's cells, signoff put the kit's
schematic of its child cells inside it, so the kit cells extracted with capacitance
never reached the simulated netlist.
Fix: chott_ctrl left the library's cells; `cells/chott.spice` includes it, and the two
kit cells it uses are listed with `parasitics = "c"`. The run's cells.spice names them
as extracted by Magic.

## No slack per corner from the stock report
Cause: this OpenROAD's `report_worst_slack` has no `-corner` option (STA-0562), and the
flow stopped in the hook that reads each corner's slack.
Fix: `rtl/corner_slack.tcl` uses `report_checks -scenes CORNER -format slack_only`.

## The drivers' routed wiring is not simulated
The flow's routed wiring of chott_ctrl (its SPEF) is not in `cells/chott_ctrl.spice`;
only the kit cells' own extracted capacitance is. The drivers hold static switch gates,
so the wiring changes no settled figure; it is written down here as not simulated.

## The sense node is not one pole
Cause: a one-pole fit of the sense node from its 1 kHz phase put the pole at 19 kHz,
where its -3 dB point is 15.3 kHz at tt: 0.9 to 1.5 pF, growing with the code, couple
SENSE to the source side of the sensor and put a zero near five times the pole.
Fix: the model carries Cin(code) to ground and Cf(code) across r_sense, fitted from the
complex response of SENSE from 100 Hz to 10 kHz at each code; its pole is within 0.6 to
2.3% of the transistors' (`signoff sim signoff/chott.toml model`, each corner).

## Model bench time
Cause: in one session each code's operating point took 2.2 s after the tone transient,
against 0.9 s before it, and a DC sweep in 1 K steps took 70 s, each point a full
operating point at nA bias; the bench took 184 s of simulation at tt.
Fix: the block runs come before the transistor trim, and the sensor is swept in 7 K
steps (11 points for a quadratic); 64 to 89 s of simulation a corner.

## Noise in the model's long records
Cause: the model's noise sources speak only in `.noise`, and a trrandom source held
5 us ran at 27 s per simulated second, each new sample being a breakpoint.
Fix: trrandom held 20 us at a 10 us step, about 8 s per simulated second; its density
at 1 kHz is then 0.13% low (sinc squared of the hold). A `.save v(out)` line in the deck
stopped `.noise` ("no data saved"), so `tools/lockin_long.py` saves OUT by a command just
before the transient.

## Peaking at the low corner
Observed, not a failure of a row: V(BPO)/V(SENSE) rises about 1.8 dB above its 1 kHz
value near 18 Hz at codes 0 and 63 (`doc/plots/response_tt.png`, from the gain bench's
response at tt), where a first-order high-pass would not. The cause was not analysed.
At 1 kHz it is two decades away; the settle row (5.3 ms after a 2 K step at tt) covers
the step response it shapes. The model's high-pass is first order.

## The noise spectrum behind the integrated plot
Cause: after `noise`, ngspice leaves the integrated plot current, so a deck that writes
the spectrum for the datasheet read the wrong plot.
Fix: `benches/noise.sp` reaches the spectrum with `setplot previous`, after every use of
the integrated plot's vectors.

## Plot titles that named the drivers as schematics
Cause: the datasheet plots' titles were written while the drivers were hand-drawn kit
inverters and still said "drivers schematic" after the flow's netlist on extracted kit
cells replaced them; five readers of bench logs also each parsed "name = number" lines
in their own way.
Fix: the titles name the drivers as extracted kit cells and the plots were redrawn by
`make plots`; the logs are read by one parser, `chott/runlog.py`, with its own tests.

# Release 2: four sensors on one read-out

## Mirror with four outputs
No design failure. The mirror is 54 unit columns with the four outputs interleaved in the
centre, each between two input units, mirror-symmetric about the centre (xi x23, xo0 xi
xo1 xi xi xo2 xi xo3, xi x23), so every output has the same neighbours and the outputs'
mean sits on the inputs' centroid; 43.3 x 45.1 um. Every row of `signoff run
signoff/chott_mirror.toml` holds on the extracted cell: drift of the worst output
0.016 to 0.030 ppm/K, spread between the outputs 0% without mismatch. With mismatch the
spread is 1.0 to 8.6% over 20 samples at tt (sigma 1.9%; one output's sigma is 2.0%), at
most 3 mV between two sensors' sense voltages, which the 30 mV sensor-change budget
includes (`signoff sim signoff/chott_mirror.toml mirror_spread --corner tt --samples 20`).

## Deck rerun by hand outside signoff
Cause: a run deck copied from a signoff run folder and run with `ngspice -b` stopped at
ss_cold with "Pclm is not positive" in the pfet_01v8 bin, and its control block printed
leftovers as figures; signoff's own start-up file sets `ngbehavior=hsa`, which the kit's
models need.
Fix: a scratch folder gets a `.spiceinit` with `set ngbehavior=hsa`, `set num_threads=1`
and `set ng_nomodcheck`.

## Lock-in leaked harmonics through its drift term
Cause: the demodulator fitted DC, a linear drift and the tone; over whole cycles the
drift column is not orthogonal to the harmonics, so a 1 kHz tone with a 2 kHz harmonic
five times larger read 1.75% low over 9 cycles and a third harmonic of a third read 0.08%
low. The aggressor that switches with the tone, and the band-pass's own distortion, put
such harmonics at OUT.
Fix: the fit carries the 2nd and 3rd harmonics beside the drift (`chott/lockin.py`);
both cases now read within 0.01% (`tests/test_lockin.py`). A record must have at least 8
samples a cycle, so that the 3rd harmonic stays below Nyquist. Higher harmonics still
leak: a full square wave reads 0.086% low over 9 cycles (0.17% before), which on the
0.04 fF aggressor's share of the tone (0.1%) is under 1e-6.

## Benches of four sensors
Each bench instances the four sensor macros on their own tile grounds with their lines
(`benches/tiles.inc`) and judges every sensor: it selects each in turn and prints the
worst under the row's name, each sensor's figure beside it. The DC sweep of `st` now runs
four times (about 3 minutes at tt on the schematic) and the 64-code sweep of `gain` four
times (4 minutes at tt on the schematic); both are single jobs per corner and run beside
the trim samples.


## Power-down left the stacks' inner nodes to drift
Cause: the first cut of power-down parked vg at VDD. The stacks' middle nodes f4 and g4,
which carry their wells (about 55 fF each, mostly gate to bulk), followed vg up; their lvt
units at VSG near 0 leaked towards VN and BPO, and on waking the middle nodes came back
22 mV below VCM and emptied into VN over the stacks' own tens of ms: BPO's average drifted
25 mV over 30 ms after RST fell (tt, code 63, after 10 ms and after 200 ms of power-down;
scratch wake decks on the schematic). The power-down operating point also failed and fell
back to a transient one.
Fix: RST, held inside during power-down, pins f4 and g4 to VCM too (XRF, XRG: minimum lvt
PMOS in a well on VCM; f4 moves 1.7 mV at release).

## vg parked at VCM, not VDD
Cause: with f4 and g4 pinned, vg drives the stacks' 0.33 pF of gate into fixed nodes. From
VDD the replica loop's 0.1 nA brought vg down at 0.3 V/ms, 4.5 ms, past the 1 ms of RST;
the middle nodes were freed before vg had settled and fell 50 mV as it went on (scratch
wake deck at tt).
Fix: power-down parks vg at VCM (XPG, nfet W = 0.42 L = 4 um, gate from a local inverter of
PDB). vg rests at 0.31 V (ss_cold) to 0.68 V (ff_hot), so it has at most 0.19 V to travel
and is within 1.2 mV of rest when RST falls at every corner. In power-down the stacks are
pinned at both ends and in the middle, so they carry no current with vg at VCM either;
the plan's "vg to VDD" was meant to stop them. The park's off leak into vg is 0.07 pA at
ff_hot, its drain junction (`rst_leak`). The power-down operating point now converges.

## BPO's reset switch too weak
Cause: the first cut pinned BPO with an lvt PMOS (W = 10, L = 0.5 um) whose gate swings only
0.5 V below its source at VCM: about 49 kOhm at ss_cold, so the open-loop OTA's 1.5 uA
held BPO some 70 mV off VCM, and BPO returns there after release.
Fix: an nfet, W = 2 L = 0.15 um, 1.2 kOhm at ss_cold (1.8 mV at 1.5 uA). BPO's leakage does
not matter: the OTA drives it. Its gate is RSTB through three inverters at L = 1.5 um, so
BPO opens 1.9 to 3.4 ns after VN, VP and the middle nodes (2.3 ns or more with a 1 ns edge
on RSTB), where two inverters at L = 0.5 um gave 0.35 to 0.6 ns.

## The step at release is the tone's rectified offset
Observed, not a failure of a row. With the 0.5 K tone on (40 mV at BPO at the trimmed code)
the pseudo-resistors rectify it, and BPO's average rests 11 to 14 mV below VCM, reached
with a time constant of about 10 ms. RST pins BPO at VCM, so the first cycle after release
sits that far from rest: the change and wake-up benches read steps of 12 to 15 mV of the
20 mV allowed, and BPO stays inside the 20 mV band throughout. The benches take rest from
the end of a 150 ms record with the tone on, never from an operating point.

## RST released on a tone peak (open)
RST pins VN while the tone runs, so the charge kept at release holds the tone's value at
that instant. Released on a peak, BPO starts off by the tone's amplitude at BPO (40 mV),
less the rectified offset on one peak and more on the other, and the offset decays with fL.
With RST falling a quarter cycle into the tone (scratch change deck, schematic) the step is
27.2, 26.9 and 28.6 mV at tt, ss_cold and ff_hot and BPO is within 20 mV after 13, 23 and
7 ms; the other peak gives about 54 mV. The benches release RST on a rising zero crossing
of the heating, and the datasheet's tester sequence asks for it (or for the tile to idle
while RST is held). No circuit inside the 1 ms of RST removes it without closing a loop
around the OTA. Listed in `signoff/pending`.

## The OTA's offset is stored at release (open)
RST pins VN = VP = VCM; after release the loop restores VN = VP + Vos, and the charge this
takes at VN puts (C1 + C2)/C2 x Vos, about 81 Vos at code 63, on BPO, which decays with fL.
The offset's sigma is 1.3 mV over 8 mismatch samples at tt (BPO - VCM at the operating
point, scratch), so the step has a sigma of about 100 mV that the rows at the corners do
not see: three samples at tt gave steps of 22 to 84 mV and BPO back within 20 mV after 2 to
10 ms; at ss_cold (fL 3.7 Hz) it takes far longer. The tone itself is within 1% at once,
since the lock-in takes out a slow drift. Removing the step needs an auto-zero, which
closes a loop around the OTA (ruled out by the review at 5 to 10 MOhm), or a timed phase
of higher stack conductance after release. Listed in `signoff/pending`.

## Low-corner peaking (R15)
Cause: not the pseudo-resistor bias loop. The replica loop (XMR, XMCG, node vg) has 46 to
51 dB of loop gain and crosses over at 7.5 to 8.5 kHz with 73.6 to 75.5 deg of margin over
the corners (scratch `bloop`: Tian's method with vg broken between XMCG's drain and the
stacks' gates, schematic). Holding vg with 1 uF left V(BPO)/V(SENSE) unchanged (1.84 dB),
and so did holding VP. The cause is each stack's middle node: its well carries about 55 fF
against C2's 32 fF, so the feedback element is a resistor, a capacitor to ground and a
resistor, and the low corner is second order with a zero. A fit of that T network gives
1.8 dB near 18 Hz for 55 fF, and 100 fF added at f4 gave 3.64 dB in the run against 3.66 dB
predicted (scratch `resp`, AC from the tone source to BPO at code 63, gmin 1e-15).
Not changed: the bias loop has margin, and wells on VCM remove the peak (0.23 dB) but raise
fL to 9.36, 4.84 and 16.07 Hz (tt, ss_cold, ff_hot), 16 to 44% above release 1, where no
single rescaling of the stacks brings all three corners back within 10%. The reset pins the
middle nodes, so their charge is fixed at every release.

## fL with the reset and power-down switches
From the tone source to BPO at code 63 (scratch `resp`, schematic, sensor 0): 6.81, 3.71
and 14.58 Hz at tt, ss_cold and ff_hot; with the switches taken out 6.82, 3.71 and
14.72 Hz. The switches move fL by -0.2, -0.15 and -0.9%. Against release 1's 6.49, 3.56
and 13.84 Hz the channel sits 4.9, 4.1 and 5.4% higher with or without them: the lines and
the mux's on-resistance in series with the sensor move the response's shape, not the
stacks.

## Line coupling at ff_hot over its stretch (open)
The selected line's aggressor alone reads 12.72 mK/fF at ff_hot (r_sense 2.16 MOhm), 10.16
at tt and 8.35 at ss_cold (`crosstalk`, schematic), against the stretch row's 12.5 mK/fF,
the 0.04 fF rule's 0.5 mK: at ff_hot the rule's 0.04 fF gives 0.51 mK, 0.102% of a 0.5 K
tone. It is the sensor's impedance, not the mux's. Listed in `signoff/pending`.

## Trim bench time with four sensors
Cause: the release-1 tone record (4 ms settling and 10 cycles, 14 ms at 5 us steps) costs
about 0.75 s of simulation per ms at tt; four sensors in one session would spend 45 s in
the tones alone, and sens_trimmed runs 60 sessions.
Fix: 1 ms of settling and 4 cycles, 5 ms a tone. One 40 ms record per corner (sensor 0,
code 31, tone and aggressor) set the choice: against the lock-in of its last 20 ms the
1 ms + 4 cycle window reads +0.0045%, +0.0042% and +0.0015% at tt, ss_cold and ff_hot;
the old window read -0.0058%, -0.0002% and -0.0167%. Windows started early and run longer
read worse at ff_hot (+0.05% for 0.5 ms + 10 cycles): the low corner's start transient is
not a straight line over 10 ms. The bench prints each window's error against its own last
half (`window_err_pct`, at most 0.02% in magnitude at the corners). The +-1 K sweep of the
sensor-only ST keeps its two end points. One trim of all four sensors takes 32.7 s at tt
against 20.8 s for one sensor in release 1 (`signoff sim signoff/chott.toml trim --corner
tt --samples 0 -j 1`).

## Lock-in window lost a cycle at the settling time
Cause: the grid point meant to fall on the settling time can sit a hair after it in
floating point; `time >= settle` then dropped it and the window held 3 whole cycles
instead of 4.
Fix: the window starts a millionth of a cycle early; `tests/test_trim_bench.py` holds
4-cycle records and a 3-cycle one that must fail.

## Aggressor edges and the selected sensor's slope
Observed, not failures. The line's 0.04 fF from a 0 to 1.8 V square wave with 5 ns edges,
in phase with the heating, moves sensor 0's tone by -0.0067% at tt (code 31); 50 ns edges
give the same within 0.0006% at half the simulation time, and the benches keep 5 ns. With
sensor 0 selected, its whole-die slope at ff_hot is 0.04% above the unselected sensors'
(the bus's leakage into the selected SENSE changes with temperature), but the sensor-only
ST differs by 0.001%, so one set of slopes with SS = 0 serves every sensor's tone.

## Broken lines on transistors
A scratch trim at tt with sensor 1's SENSE line opened (1e15 Ohm in its first segment) and
sensor 2's Kelvin line opened read V(OUT) - V(REFO) of 1.415 V on sensor 1 and V(REFO) of
1.791 V on sensor 2; the trim refused both, naming them, and the bench failed. The window
of `chott/trim.py` (0.15 to 0.65 V, REFO within 0.1 V of VSS) sits far from both.

## Gain bench out of memory at the crossings
Cause: `gain` runs 4 x 64 one-point AC analyses and five sweeps, and ngspice kept every
vector of the extracted netlist in each plot: 7 GB for one run at tt. At the six crossings
four of the six runs were killed by the kernel's out-of-memory killer (exit code -9) on
the machine's 23 GB; a whole CI run would have met the same.
Fix: the deck saves only OUT, BPO and SENSE after its operating point (0.36 GB, the same
figures at tt to the last digit); the trim, model and mode sessions drop the earlier plots
before each analysis (`chott/spice.py`), since each reads its vectors at once.

## CI time with four sensors
Cause: a clean-clone CI ran the chott configuration in 1090 s of its 30-minute budget, with
8606 job-seconds of benches (trim 3272, gain 1231 at some 500 s a corner, st 1175). Every
operating point of the whole channel fails ngspice's direct iteration and then takes over
a thousand iterations of gmin stepping (the nA stacks near 1 TOhm); gain solves 4 x 64
of them and st 4 x 71.
Fix: the channel's sessions (gain, trim, model, change, wakeup) go straight to gmin
stepping (`noopiter`) and solve with KLU; st reads 2.5 K steps (29 points) for its
least-squares line. The model bench's transistor session keeps the sparse solver:
ngspice has no noise analysis under KLU (its first run failed on `noise`). At tt
(`signoff sim signoff/chott.toml BENCH --corner tt --samples 0`, drawn cells extracted): one trim session 42.0 s to 33.3 s with every figure equal to its
printed digits; gain 5 min 16 s with its extraction, G0 39.9135, G63 80.1873, step
1.59105%, fL 6.483 Hz (80.1827 and 6.488 Hz before: the operating point of the 1 TOhm
stacks is solved only to ngspice's tolerances: the four identical sensors' fL spread from
6.473 to 6.483 Hz in one run); st 1.3462 mV/K, nonlinearity 0.0224% (0.0230% over 1 K
steps); change step 14.58 mV, wake-up step 14.52 mV (14.6 and 14.5 before).
Tried and dropped: source stepping in place of gmin stepping took 420 iterations a point
where gmin stepping took 1500, but in st's temperature sweep it landed on wrong points
(nonlinearity 1.88%). Three operating points (codes 0, 63, 31) took 5200 iterations; a
`.nodeset` of VN, VP, BPO and the stacks' inner nodes at VCM left them at 5209, and a gmin
factor of 100 at 4451 (scratch decks from the gain run at tt).
Still too long: the next clean-clone CI took 30 min 5 s (chott 1410 s, crossings 362 s).
Its faults ran each fault's row alone on one core, corner after corner; the two array
faults each waited some 4.5 min a corner for `gain` (256 operating points at about 1 s).
Fix: `gain` reads all 64 codes with sensor 0 selected and codes 0 and 63 and the poles at
code 63 with each of the others: the gain is the ratio V(BPO)/V(SENSE) from the bus,
which the selection does not enter (the four sensors' codes 0 and 63 agreed within
0.003%). 256 operating points become 70: 1 min 34 s at tt with the rows' figures the same
to five digits (`signoff sim signoff/chott.toml gain --corner tt --samples 0`). The
clean-clone CI after it took 19 min 13 s (chott 978 s, its faults 369 s; crossings 133 s).

## Power-up without RST at ff_hot (observed)
Not a failure: the settle row (at most 1 s) holds. After the supply ramp with RST and PD
low, BPO comes within 20 mV of its end value 0.85 s after the ramp at ff_hot, against
13 us at tt and ss_cold and 18 ms at ff_hot in release 1 (`settle`, clean-clone CI at
commit 17684e9). A scratch rerun of the ff_hot ramp from that run's deck, writing the
band-pass's nodes: the ramp leaves VP about 70 mV below VCM and BPO near VSS with the
OTA saturated; VP climbs back only through its pseudo-resistor stack (0.430 V at 0.03 s,
0.463 V at 0.79 s), BPO leaves the rail at 0.83 s, and VP is still 15 mV low and rising
at 1.5 s. RST pins VP, VN and BPO to VCM, so the datasheet asks for RST (or PD) held
through power-up; a ramp with RST held is not simulated.

# Release 3

## Onset bench's rest accepted 13 mV short of the steady state
Cause: with the tone on, the pseudo-resistors hold BPO's average 13.6 mV below VCM at
ss_cold (12.7 mV at tt), and that offset builds up on the low corner's time constant after
the tone starts, at under 0.4 mV/ms. `modes.rest` asks only that the last ten one-cycle
averages lie within 2 mV of their mean, so it accepts such a drift. On a 400 ms record of
the tone alone at ss_cold it accepted the first 10 ms as rest 12.9 mV away from the
record's end, and the first 60 ms 1.5 mV away. A rest window that starts soon after the
tone does, or soon after RST pins BPO to VCM, meets the same drift.
Fix: the tone-alone record of `onset` runs 150 ms, whose rest lies within 0.03 mV of the
400 ms record's at ss_cold and within 0.004 mV at tt (scratch runs of `signoff sim
signoff/chott.toml onset --corner ss_cold --samples 0` and `--corner tt` with 400 and
300 ms records, the one-cycle averages in tone_alone.csv; transistors, sensor, mirror and
array extracted). `make onset` then read rest 13.657 mV below VCM at ss_cold against
13.626 mV from the 400 ms record, and the same waits (38 ms at ss_cold, 22 ms at tt).

## Gain bench: each code's gain depends on where the operating point lands (R23)
Cause: at 1 kHz the gain of one code moves by up to 1.2e-4 with the operating point that
ngspice lands on, at every tolerance that runs, and the step row's margin (0.009 points)
is 9e-5 of the gain. The pseudo-resistor stacks carry fA, so their devices sit at VDS of
0.1 to 5 uV, below what any tolerance resolves at 0.5 V, and the kit's BSIM4 gives a
gain that changes by 1e-5 to 1e-4, not monotonically, with that VDS. At ff, 1.62 V,
70 C, res and cap low, code 1 read 2e-5 apart between two tolerances with only XMF5 to
XMF7 changing the sign of their VDS (+0.9 uV against -0.65 uV). With 50 fA forced either
way from f4 to BPO (VDS near 2 mV) the two settings gave the same gains to six digits;
0.5 fA and 5 fA moved code 0 by 1.7e-5 and by -1.5e-5 between the two directions
(scratch decks of codes 0 and 1 from the run's deck). Tighter tolerances make gmin
stepping fail more often, and some points then fall back to a transient operating point
far from the real one: reltol 1e-6, vntol 1e-9 with abstol 1e-15 or 1e-16 gave a gain of
9.2 and 5.6 at code 47 at the R23 crossing in 160 s, and reltol 1e-5 gave 6.2 at code 63
on sensor 3 at ss_cold and at ss_cold_rc_low.
The decade below each of ngspice's defaults (reltol 1e-4, vntol 1e-7, abstol 1e-13, L1),
against the one below it (1e-5, 1e-8, 1e-14, L2), moves the step by more than a tenth of
its margin at two corners of five, as do the defaults (1e-3, 1e-6, 1e-12, L0) against L1:

| corner | setting | step % | G0 | G63 | sense pole kHz | fL Hz | CPU s |
|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 70 C, res and cap low | L0 | 1.60361 | 39.8909 | 80.1338 | 14.8997 | 13.998 | 51.8 |
| | L1 | 1.5911 | 39.8819 | 80.1255 | 14.9000 | 14.049 | 54.1 |
| | L2 | 1.5911 | 39.8819 | 80.1256 | 14.9000 | 14.050 | 55.5 |
| tt | L0 | 1.59104 | 39.9135 | 80.1873 | 14.4176 | 6.483 | 94.7 |
| | L1 | 1.59105 | 39.9136 | 80.1831 | 14.4176 | 6.488 | 117.0 |
| | L2 | 1.59105 | 39.9136 | 80.1874 | 14.4176 | 6.480 | 125.1 |
| ss_cold_rc_low | L0 | 1.5911 | 39.8878 | 80.1362 | 17.9448 | 5.199 | 81.1 |
| | L1 | 1.59109 | 39.8880 | 80.1332 | 17.9443 | 5.203 | 132.3 |
| | L2 | 1.59109 | 39.8878 | false point | false point | false point | 139.1 |
| ss_cold | L0 | 1.5908 | 39.9276 | 80.2169 | 13.3189 | 3.561 | 81.9 |
| | L1 | 1.5885 | 39.9275 | 80.2151 | 13.3189 | 3.564 | 122.6 |
| | L2 | 1.59101 | 39.9275 | false point | false point | false point | 142.9 |
| ff_hot | L0 | 1.59109 | 39.8901 | 80.1420 | 15.0169 | 13.711 | 51.9 |
| | L1 | 1.59108 | 39.8885 | 80.1388 | 15.0168 | 13.713 | 48.4 |
| | L2 | 1.57885 | 39.8885 | 80.1384 | 15.0156 | 13.715 | 51.1 |

The L0 rows are `signoff sim signoff/crossings.toml gain --corner ff_hot_lv_rc_low
--samples 0`, `signoff sim signoff/crossings.toml gain --corner ss_cold_rc_low --samples
0` and `signoff sim signoff/chott.toml gain --corner tt,ss_cold,ff_hot --samples 0`
(schematic band-pass, buffer and mux; sensor, mirror and array extracted); L1 and L2 are
the same run decks with the tolerances changed, rerun by `ngspice -b` (scratch), whose L0
reruns gave the signoff figures to every printed digit. CPU s is ngspice's user time of
one run. The step's tenth of margin is 0.0009 points: L0 to L1 moved it 0.0125 at the
R23 crossing and 0.0023 at ss_cold, L1 to L2 moved it 0.0025 at ss_cold and 0.0122 at
ff_hot. G0, G63, the sense pole and fL held within a tenth of their margins in every
pair that solved (G0 0.009 at most against 0.012). Inside one run the four identical
sensors' G0 differ by up to 5e-5 for the same reason.
Fix: none by tolerance. The bench keeps ngspice's defaults, now written out, since L1
costs up to 63% more time and is no steadier, so its time in CI is unchanged. The R23
crossing is a corner of `signoff/crossings.toml` (ff_hot_lv_rc_low), one more gain run of
52 s of ngspice CPU. Before the settle path its step read 1.6036%, listed in
`signoff/pending`; the other crossings read 1.59102 to 1.59131% and the locked corners
1.5908 to 1.59109% (`signoff sim signoff/crossings.toml gain --samples 0`). With the
settle path in the band-pass, off at every code, the operating points land elsewhere and
the R23 crossing reads 1.59108% (`signoff sim signoff/crossings.toml gain --corner
ff_hot_lv_rc_low`), so the pending row covered nothing and went. The scatter stays: any
change to the circuit can move the step by 1.2e-4 either way, at any corner.
Open: the margin has to grow past the scatter, for example by weights slightly above
binary when the array is next redrawn (R23: 1.553% at a span of 2.01). A bench that can
measure the step to 1e-5 would need the stacks' VDS solved to well under a uV. Tried in
scratch decks of codes 0 to 7 (and 63 at ss_cold): gmin 1e-13 for the code sweep made
L0, L1 and L2 agree to 3e-6 at the R23 crossing but not at ss_cold (4e-5), with the gains
5e-5 and 1e-5 above gmin 1e-15's, and 2.5 times faster at ss_cold; gmin 1e-12 agreed at
the R23 crossing but lifted the gains by 6e-4. Neither is taken.

## Array ratio bench: tolerances (R23)
No failure. ratio_low sits 0.044% from its limit at ss_cold and ratio_step 0.56% at
ff_hot. ngspice's defaults, now written out in `benches/array_ratio.sp`, against L1:
39.9825, 80.3278, 1.59102% at ss_cold and 39.971, 80.3041, 1.59108% at ff_hot with both,
12.6 s and 13.0 s, 12.8 s and 11.7 s of CPU (`signoff sim signoff/chott_array.toml
array_ratio --corner ss_cold`, `--corner ff_hot`; L1 as a scratch rerun of the run deck).
The array is linear and its switches sit at the rails, so the tolerances do not reach it.

## Trim bench: tolerances (R23)
No failure. The worst trimmed sample, ss_cold sample 8, sits 0.52 mV/K (0.64%) from
81.2 mV/K. ngspice's defaults, now written out as `TOLERANCES` in `chott/trim_bench.py`
(the model bench's transistor session takes the same), against L1 on the same header
and netlist: 80.6818 against 80.6833 mV/K in 31.2 s and 40.8 s of CPU; at ss_cold
without mismatch (sens_corners' worst corner) 80.2129 against 80.2143 mV/K in 27.2 s
and 39.2 s. Every sensor kept code 31. The tenth of margin is 0.052 mV/K (`signoff sim
signoff/chott.toml trim --corner ss_cold --samples 8 -j 2`; L1 as a scratch run of the
bench with TOLERANCES changed). No other row of the results table is within 1% of its
limit: sens_corners' 80.213 mV/K is 1.2% from it, model_sens' 80.178 mV/K 1.3%.

## Release 1's fL looked up by supply and temperature alone (R23)
Cause: the gain deck took release 1's fL from V(vdd) and the temperature, so
ss_cold_rc_low and fs_cold_lv were compared with ss_cold's 3.56 Hz (ss_cold_rc_low read
f_low_rise +46%) and ff_hot_rc_high with ff_hot's 13.84 Hz. A deck is not told its
process; signoff gives a deck's post script the corner's process, supply, temperature,
res and cap.
Fix: `chott/low_corner.py` runs after the gain deck, reads f_low_hz from its log and
prints f_low_rise_pct only where process, res, cap, supply and temperature all match one
of release 1's three corners; elsewhere it prints that release 1 has no fL there
(`signoff sim signoff/chott.toml gain --corner tt,ss_cold,ff_hot --samples 0`: -0.10%,
+0.04% and -0.93% at tt, ss_cold and ff_hot, as before; `signoff sim
signoff/crossings.toml gain --samples 0` prints the sentence at all seven crossings).

## Power-on, hold and settle timers (chott_hold)
We time the power-up and the settle phase on the chip with three timers on one bias chain
from VBP: eight mirror units in series (2.5 nA) into an nfet diode, one unit of it (0.5 nA)
into a PMOS diode of five mirror units, and one mirror unit (0.1 nA) into each timer's
MIM capacitor. Each capacitor is cleared to VSS by an nfet and read by a long-L inverter
and an L = 0.5 inverter. Timer A (2 units of 4.2 um) is cleared by PD and gives PORD,
timer B (7 units) is cleared by PARK and gives HOLDD, timer S (about 0.22 ms a unit at
tt; 18 units here, 22 since the settle phase was measured, "Settle phase" below) is
cleared by RSTI and gives STLT. The logic makes PARK = PD | ~PORD,
RSTI = RST | PARK | ~HOLDD and STL = RSTI | ~STLD. The figures below are from
`signoff sim signoff/chott.toml hold --corner C --samples 0` and
`signoff sim signoff/crossings.toml hold`, schematic chott_hold and chott_bpf with the
drivers from the flow.

| figure | tt | ss_cold | ff_hot | six crossings |
|---|---|---|---|---|
| hold gap (RSTI's fall after PARK's fall), least | 1.621 ms | 1.755 ms | 1.456 ms | 1.286 (ss, 1.62 V, 0 C, res and cap low) to 1.994 ms |
| t_S, every case | 4.03 to 4.04 ms | 4.32 to 4.33 ms | 3.67 to 3.68 ms | 3.19 to 4.97 ms |
| t_A after a 10 us ramp | 0.62 ms | 0.69 ms | 0.55 ms | 0.56 to 0.69 ms |
| t_A after PD falls (10 us ramp) | 0.90 ms | 0.93 ms | 0.86 ms | 0.80 to 1.01 ms |
| t_A after a 1 ms ramp's end | -0.18 ms | +0.01 ms | -0.39 ms | -0.33 to -0.06 ms |
| idle current of the block | 3.06 nA | 3.06 nA | 3.14 nA | 3.00 to 3.14 nA |
| current in power-down | 0.027 nA | 0.023 nA | 0.039 nA | 0.022 to 0.047 nA |

With mismatch (`signoff sim signoff/chott.toml hold --corner tt --samples 10`) the hold gap
reads 1.473 to 1.801 ms over the ten samples (sigma 0.094 ms after a 10 us ramp) and t_S
3.70 to 4.40 ms (sigma 0.20 ms); the samples at ss_cold were not run here. Through the
channel, the block and the larger gate netlist (56 kit cells against 47) move pd_current
at ff_hot to 2.41 nA (2.06 nA in release 2) and power at tt to 11.63 uW (11.62 uW).
Wake-up now ends its internal reset t_A + t_B after PD falls, 2.55 ms at tt, where the
tester's RST falls at 1 ms: the wakeup bench at tt reads tone_ms = 2 (0 in release 2),
settle_ms = 0 and a 12.7 mV step, and change reads the same as before (14.58 mV, 0 ms)
(`signoff sim signoff/chott.toml wakeup --corner tt --samples 0`, and change). These
figures were taken before PARK and STL reached the band-pass; the settle phase's own are
under "Settle phase" below.

## PORD rose during a fast supply ramp
Cause: while VDD rises in 10 us, the first stage's long-L PMOS stays below its threshold
and its output lags VDD, so the output stage lifts PORD with the supply. The first cut
(1.05 um MIM units) set PORD 4.6 us into the ramp at ss, 1.98 V, 0 C; with the final sizes
and no help PORD still came 55 mV above VDD/2 at ss, 0 C (scratch transient of the block
on the mirror with behavioural logic, at the three corners and six crossings, not
committed).
Fix: 9 fF (a 2 um MIM) from each first-stage output to VDD; PORD then stays at least
0.31 V below VDD/2 from VDD = 0.6 V on, at every corner and crossing (same scratch deck),
and `hold` finds PARK's first fall only after the timer.

## Timer spread from the MIM edge term
Cause: on 1.05 um units the hold gap read 0.86 to 1.52 ms over the corners and crossings
(ss, 1.62 V, 0 C, res and cap low, to ff, 1.98 V, 70 C, res and cap high): such a unit is
2.17 to 3.74 fF between cap low and high, and the first stage's threshold follows VDD the
same way at those two crossings (scratch deck).
Fix: 4.2 um units, which the edge term moves by 4.5% where it moved a 1.05 um unit by 25%;
1.286 to 1.994 ms now (`hold` at the crossings).

## Feedback latched PORD in a ramp
Cause: a PMOS from the timer node to VDD, gated by the first stage's output, ends the slow
crossing, but in a 10 us ramp the lagging output turned it on: PORD rose 14 us into the
ramp at ff, 1.62 V, 70 C (scratch deck).
Fix: feedback in timers B and S only, whose nodes PARK and RSTI clear as soon as the logic
runs; timer A keeps the plain long-L stage (L = 8).

## Timer stage drew nA for ms after it turned
Cause: without feedback the node crawls from the threshold to VDD - |Vtp| on 0.1 nA with
the first stage conducting: the block drew 7.9 nA 1.5 ms after STLT rose at ff, 1.98 V,
70 C, cap high, against 3.1 nA idle (scratch deck).
Fix: the feedback PMOS of B and S (W = 0.42, L = 4), with L = 4 first stages; the idle
current is 3.00 to 3.14 nA at every corner and crossing (`hold`, hold_idle_na).

## Power-down leakage of the output stages
Cause: with L = 0.15 output inverters the block drew 0.75 nA in power-down at tt, 0.24 nA
a stage through the PMOS with its output low (`hold` at tt, first cut).
Fix: L = 0.5; 0.027 nA at tt and 0.047 nA at most (`hold`, hold_pd_na).

## Clear switches kicked their nodes below VSS
Cause: an L = 4 clear nfet releases its channel charge into the timer node and left it
80 mV below VSS, about 0.1 ms of timer A after PD (scratch deck made from the hold bench
at tt).
Fix: L = 1; 20 mV.

## t_A after PD includes the chain's restart (observed)
In power-down the PMOS diode drifts to about 1.77 V at tt and, after PD falls, the 0.5 nA
sink takes about 0.25 ms to bring it to 1.09 V, so t_A after PD is 0.25 to 0.3 ms longer
than after a fast ramp. With three units timer A gave 1.18 ms after PD at tt; two units
give 0.90 ms, and 1.01 ms at ff, 1.98 V, 70 C, res and cap high, just past the 1 ms
target (`hold`).

## PARK falls before a 1 ms ramp ends (observed, open)
With a 1 ms ramp the mirror runs from VDD of about 0.6 V, so timer A starts early: PARK
falls 0.18 ms before the ramp's end at tt, 0.39 ms before at ff_hot (VDD near 1.2 V) and
0.01 ms after at ss_cold (`hold`, ta_run_1ms). The hold still counts its whole t_B from
PARK's fall, so at ff_hot the internal reset ends 1.07 ms after the ramp's end. A longer
t_A would delay every wake-up from PD by as much; whether vg, freed while the supply
still rises, is at rest when RSTI falls is for the power-up bench of the band-pass.

## Settle phase (R16, R17, R21)
After every internal reset the band-pass runs a settle phase of about 5 ms, timed by
chott_hold's timer S, in which a second path in parallel with each pseudo-resistor stack
raises the low corner to 182 to 313 Hz (`signoff sim signoff/chott.toml phase`, every
corner; 185 to 320 Hz at the seven crossings). The P path is three lvt units W=1 L=1 in series from VN to BPO and its twin from
VP to VCM, each in a well on VCM, on a gate node vs that a copy of the replica loop sets:
its replica is 14 units of the stacks' own shape, so a stack's conductance is the loop's
0.1 nA over (14 x 3) Vt with no shape factor between them. The N path, twelve lvt nfet
units W=0.42 L=1 on vsn from a mirrored copy loop, has about 5% of the P path's
conductance. Both copy loops run from their own 0.1 nA PMOS diode (pc), so vg and its
loop never see the phase. To end the phase vs goes to VDD on a 20 nA mirror unit and vsn
to VSS on a 1 nA nd unit. The OTA's first stage is held on its mirror's diode while BPO is
pinned. Over the phase's end vg moves 0.61 to 0.80 mV against VCM, the bias devices keep
78 to 96 mV over Vdsat, and 0.5 ms after it the gates sit within 0.05 mV of their rails
(same runs, in the clean-clone CI at commit 559b1b9). pm_ota in the phase is within 2 deg
of the normal loop's. The phase lasts 4.8 to 5.7 ms (`hold`); at 4.5 ms a sample's step
was still moving when it ended, and at 6 ms the tone after a power-up at ss_cold took up
to 11 ms of the 11 allowed. With the P copy replica at 17 units the phase's fL was 151 to
258 Hz, and a 1.5-sigma sample's 44 mV step down had not settled when a 4.7 ms phase
ended; at 14 units the P path is 21% stronger.

## A P settle stack alone slewed a step down at fL x Vt
Cause: a PMOS pseudo-resistor on a fixed gate and well conducts exponentially while BPO
is above VN, but with BPO below VN no more than its forward current, g Vt. A step of
-244 mV (4 mV of offset at code 31) slewed at fL x Vt, 20 to 33 mV/ms, and with the PMOS
path alone took 82 ms to come within 20 mV at tt (scratch decks with an offset source at
the OTA's input, schematic band-pass, transistors elsewhere).
Fix: an NMOS stack beside it, which conducts exponentially the other way.

## An equal N stack made the phase rest where BPO does not
Cause: with P and N stacks of equal conductance the path conducts as a sinh and the
0.5 K tone (40 mV at BPO) rectifies to nothing, while the pseudo-resistors rectify it to
12 to 14 mV below VCM: the phase settled 12 mV above the rest that BPO drifts to over the
next 100 ms. With the N stack at a tenth the phase's rest was 3.4 mV above it, at 3% 1.7 mV
but the 3.2 mV step down of a 1.5-sigma sample was still moving 1.1 mV a cycle when a
4.5 ms phase ended (scratch 130 ms records at tt; `signoff sim signoff/chott.toml modes
--corner tt --samples 10`).
Fix: the N stack at about 5% of the P stack. At 4% a 1.5-sigma sample's 44 mV step down
(its offset near zero, the tone's stored peak against it) still moved 2.6 mV a cycle at
ss_cold when its phase ended; at 7% the phase's rest sat 2.1 mV (tt) and 2.5 mV (ss_cold)
above the 150 ms rest (`signoff sim signoff/chott.toml modes --corner tt,ss_cold --samples
10`, `make rest-check`). `make rest-check` compares the two at each corner
(`runs/rest_check.txt`): 1.45, 2.25 and 0.27 mV at tt, ss_cold and ff_hot, so ss_cold
misses the 2 mV aimed at by 0.25 mV (listed in `signoff/pending`). The rows read BPO
against the phase's rest, so the drift after the phase is inside their 20 mV band.

## The OTA's offset railed BPO at release
Cause: with RST held the open-loop OTA sat at a rail, pushed there by its offset, and BPO
was pinned through 1.2 kOhm. At release BPO swung towards that rail faster than the loop
could close through C2, the settle stack under a VSG of 1 V carried uA into VN, and VN
overshot by 240 mV; the loop then held BPO at the bottom rail while VN came back through
the stack's slow direction, over 20 ms (scratch, -4 mV offset at tt). The OTA's current
into the pinned BPO also moved VCM by 15 mV through the bench's 10 kOhm.
Fix: XRC holds the first stage's output on its mirror's diode while BPO is pinned, so the
OTA sits balanced and BPO leaves the reset from its small-signal state; V(VCM) now moves
0.15 to 0.24 mV while RST is held (modes, vcm_rst_mv).

## Gate edges moved vg and VCM
Cause: the first gate switches took vs to VDD and vsn to VSS in a few ns, and the edges
reached VCM through the stacks' gate capacitance and the copy replicas' sources, and vg
with it through its replica: vg moved 15 mV for some 10 ns (phase bench, tt).
Fix: vs and vsn move on limited currents (20 nA and 1 nA), and the bench reads vg against
VCM, the source and well of its replica and of every stack, since a common spike of both
is nothing the stacks see; vg alone moves 2.7 mV for 10 ns. The trapezoidal rule rang for
some 10 ns after the edges by a few mV, so the phase bench integrates with gear.

## The settle loops on PL slowed vg's return
Cause: the copy loops' 0.1 nA sources first mirrored PL, three more units on it. PL starts
at VDD after a supply ramp or power-down and comes down on its own 0.1 nA, about 0.7 V/ms;
after a 10 us ramp vg was 20 mV off its rest when the internal reset ended (settle, tt).
Fix: the copy loops have their own diode pc, and while PARK is high an nd unit adds 1 nA to
PL and to pc, through two L = 4 um nfets in series on PL (one leaked 0.74 pA at ff_hot
at 1.3 V, into a node where each pA is 1%; two in series leak 0.43 pA, rst_leak). vg is now
within 0.1 mV of rest when the internal reset ends after every ramp (settle, modes).

## rst_leak fell back to a transient operating point
Cause: with the settle path's fA nodes the operating point at reltol 1e-5 failed at tt and
ss_cold and ngspice fell back to a transient one, which read a leak ratio of 1e6.
Fix: reltol 1e-4 at abstol 1e-16; the leak ratios read 1.6e-4 to 1.4e-3 (rst_leak, every
corner). KLU with noopiter converged at tt and failed at ss_cold.

## Long N units lifted the tone in the phase
Cause: N stacks of three W=0.42 L=4 units raised the 1 kHz gain in the phase by 0.93% at
tt, against 0.08% with either stack alone (scratch AC, tone source to BPO, code 31): the
long units' channel charge coupled the two stacks through their shared gate and well.
Fix: twelve W=0.42 L=1 units, the same W/L in series: 0.02% at tt; the phase bench prints
the gain in the phase against after it at code 63 (-0.78 to +0.49%).

## The phase's end steps BPO (observed)
Not a failure of a row. At the phase's end the pseudo-resistors' state freezes the tone's
share that the settle path was carrying, up to fL/f of the tone's 40 mV at BPO, and BPO's
average steps by up to 8 mV, then decays on the low corner. The cycle in which it happens
reads the tone 1 to 3% off, so the tone's settling time is the phase's end plus a cycle
at most. A phase that fades over several ms would take the step away; it was not built.

## CI time with the settle path (open)
Cause: the first clean-clone CI with the settle path and the power-on hold ran 66 min and
failed. Its spec check took 2600 s: the hold bench ran 2 us steps and 20 samples, some
4 min each at ss_cold; the trim sessions took 77 s each against 52 s in release 2, and the
model bench 390 s a corner, where its 64-code AC took 236 s. Every operating point of the
channel now fails ngspice's dynamic gmin stepping and finishes in true gmin stepping: 17
of 17 in a trim session, 93 of 96 in the model bench. In a trim session at tt the settle
stacks alone cost 16 s of 79 s (62 s with them taken out, 71 s with each P stack one
device); nodesets on their inner nodes changed nothing, and gminsteps = 10 ran over 10 min.
Fix, in part: the hold bench steps 10 us and its mismatch row runs at tt only; pm_ota runs
the loop in the phase on sensor 0 alone, since the phase moves the loop only below a few
kHz. The next clean-clone CI took 56 min 45 s (chott 2941 s, spec 1800 s, faults 1140 s,
of which the model fault's three corners, one after another, took 19 min; crossings
421 s). Listed in `signoff/pending`.

## CI over two hours
Cause: at commit cd16e00 the clean-clone CI took 99 min 49 s here and did not finish in
120 minutes on the CI host. Each planted fault runs in a signoff run of its own with one
core (signoff shares `-j` out among the faults), so the model fault ran the model bench at
three corners one after another, some 650 s each, where the 64-code AC took 390 s; once
the spec check had ended, most cores idled, and crossings ran only after chott.
Fix: the model takes its seven gain and capacitance unknowns from 14 codes, as make
model-mc always did (at tt 327 s against 646 s; model sensitivity 80.109 to 80.111 mV/K,
agreement 0.033%), and `make test` starts the other configurations, at nice 10, once
chott reaches its faults (`tools/signoff_all.sh`). At commit fd70be0 the clean-clone CI
took 82 min 4 s (chott 4903 s, its spec check 3716 s, its faults 1107 s; crossings
1135 s beside chott's faults), on a host whose spec check ran 21% slower than at cd16e00.
Tried and dropped: `-j 4`. An st deck run without signoff's init (no `ngbehavior=hsa`,
no gmin stepping) took 58 s alone and 217 to 232 s each with eight side by side, but with
signoff's init the same deck cut to 12 points took 69 s alone, 87 to 105 s each with four
and 65 to 98 s each with eight: eight side by side do the most work.

## rst_leak's operating point at ss_cold, again
Cause: with the N replica at 81 units the clean-clone CI's rst_leak fell back to a
transient operating point at ss_cold at reltol 1e-4 and read a leak ratio of 3.6e8.
Fix: ngspice's default reltol with abstol 1e-16, and the off settle stacks' inner nodes
set at VCM; 1.5e-3 at tt, 1.1e-3 at ss_cold, 7.5e-5 at ff_hot, no fallback (`rst_leak`).

## Crossings with the settle path
The modes and settle benches ran once at the seven crossings of `signoff/crossings.toml`
(`make crossings CROSSING_BENCHES="modes settle"`, `runs/crossings_modes.txt` and
`runs/crossings_settle.txt`; no mismatch). Every case held: BPO within 20 mV of rest at
most 3 ms after RST falls or the ramp, the tone within 1% at most 9 ms after (wake-up at
ff, 1.98 V, 70 C, res and cap high, whose phase is the longest, 6.7 ms), the step at a
zero-crossing release at most 2.9 mV; after the supply ramps and the 2 K step BPO is
within 20 mV of rest at most 42 ms after (ss, 1.62 V, 0 C, res and cap low, the 2 K
step), and vg is at most 1.70 mV off its rest where the internal reset ends (the same
crossing). The phase's low corner, 184.7 to 319.6 Hz, is a row of the crossings
configuration (phase_fl_cross). The other benches of `make crossings` ran there too with
the settle path in (`runs/crossings_*.txt`): |ST| 1.3454 to 1.3470 mV/K, headroom 61.1 mV
at least, pm_ota 90.1 deg and pm_buf 66.9 deg at least (in and after the phase), the hold
gap 1.26 ms at least (ff, 1.62 V, 70 C, res and cap low) with the phase 4.2 to 6.6 ms long,
pd_current 2.38 nA at most, the reset leak ratio 1.3e-3 and the bias switches 0.59 pA at
most, crosstalk 0.00022% at most.
