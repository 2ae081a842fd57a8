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
