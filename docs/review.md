# Review table

Each finding of the plan's design review, the case that failed, the fix in the
circuit, and the run or test that shows it. "signoff sim X" is `signoff sim
signoff/chott.toml X`; figures are from the schematic with estimated wire loads.
The whole run is `signoff run signoff/chott.toml`.

| finding | failing case | fix | shown by | status |
|---|---|---|---|---|
| F1 OTA gain error | A0 80 dB moves the gain 0.85%, outside the 0.12% level budget | open-loop gain at least 105 dB at 10 Hz at every corner (scratch AC; L = 4 um lvt pair, L = 20 um load, cascoded second stage); G0 39.947 to 39.968, G63 80.075 to 80.117 | `gain` at every corner; `pm_ota` prints the in-band loop gain per code and mode | met at every corner |
| F2 fixed capacitance beside C2 | 1 fF beside a 65 fF C2 moves the gain 0.2% between cap corners | pseudo-resistor well on the stack's middle node (it was 0.8 fF); 0.05 fF wiring estimate counted in the centring | `gain` at ss_cold (cap high) and ff_hot (cap low): G0 39.968 and 39.962 | met |
| F3 chord against local slope | quadratic V(T): the local slope at 0 or 70 C differs from the chord | tester reads at 0 and 70 C, chord moved to T_op with the committed curvature; sensor nonlinearity 0.024% | `trim` prints chord and local ST; `band` holds one code at 0 and 70 C (0.52% worst, ff_hot); `tests/test_trim.py` quadratic cases | met at every corner |
| F4 sense pole missing from the table | 0.3% loss at code 63 not in any budget | the table is tone source to OUT per code, sense pole and buffer included (`chott/gain_table.csv`, `make tables`) | `gain` prints `sense_pole_khz` (10.8 kHz worst, ss_cold); `trim` | met |
| F5 mirror drift in the trim, not in the tone | the DC trim counts mirror drift, the sensor-only tone does not | tone scaled by the sensor-only ST; mirror of one parallel unit (0.08 ppm/K systematic, was 160 ppm/K) | `trim` prints `st_whole_mv_per_k` and `st_sensor_mv_per_k` over 20 samples | met at every corner (60 of 60 samples); the random part is still 0.28% sigma in the sensor-only ST at tt, to be cut with the mirror's area |
| F6 tile ground bounce | 0.4 mV at 1 kHz against a 0.75 mV tone | Kelvin line SENS_REF, C1', C2' and pseudo-R' on the plus side, deselected bits to SENS_REF | `bounce` (1.75 mK worst, ff_hot; limit 7.5 mK) | met |
| F7 source impedance on IREF | a 10 kOhm shunt steals the reference | IREF as 1 uA with 100 MOhm and 1 pF; 10 kOhm only on VCM (`benches/sources.inc`) | `st` and `power` print `iref_v` and `isns_na` (0.752 V, 20.15 nA at tt) | met |
| F8 tail headroom at ss_cold | regular pfet pairs leave 0.1 V of tail headroom at 1.62 V | lvt input pairs, single long tails, low-voltage lvt cascodes | `headroom` (least 61.2 mV, ff_hot) | met |
| F9 low corner unbounded, settling | leakage pseudo-resistors span 7e4 over corners | replica-biased pseudo-resistors, the replica's drain held by a common-gate loop: fL 2.1 Hz (ss_cold) to 8.8 Hz (ff_hot) | `settle` (41 ms worst after a 2 K step, 12 us after the supply ramp); `gain` prints `f_low_hz` | met |
| F10 gmin across the pseudo-resistor | gmin rails BPO or masks fL | wells on their own terminals, `.option gmin=1e-15` in every channel deck | every deck prints `bpo_vcm_mv` (within 0.01 mV everywhere) | met |
| F11 tester temperatures too close | 0.1 K at each insertion gives 0.8% over 25 K | tester reads at 0 and 70 C | `tests/test_trim.py`: +0.1 K on T2 gives 0.143% | met |
| F12 budget sum did not close | signed sum -1.68% at ss_cold | \|ST\| 1.35 mV/K (quantisation within 0.56%), buffer loop gain 77 dB, Kelvin trim read | `trim` at every corner and sample | met at every corner and sample |
| F13 C2 mismatch | 0.5% sigma by the reviewed estimate | C2 and bits from one unit; sigma of the trimmed sensitivity over 20 samples | `trim` with samples (79.62 to 80.80 mV/K over 60 samples) | met |
| F14 noise and loop without the sensor | sensor shot noise alone 145 to 166 nV/rtHz; loop moves with the sensor attached | `noise` and `pm_ota` run the whole channel with the sensor | `noise` (12.9 mK worst), `pm_ota` (71.9 deg worst) | met; the OTA is still over its own noise budget (design notes) |
