Design review
=============

The plan was reviewed before the first circuit (F1 to F14), the first circuit was
reviewed against the specification and the plan for the drawn core (R1 to R8), the plan
was read a second time against the specification (S1 to S3), release 1 was reviewed
with the plan for four sensors, reset and power-down (R9 to R15), and release 2 with the
plan for settling and power-up (R16 to R23). No limit was eased.
Each case has the run or test that covers it. "chott" is ``signoff run
signoff/chott.toml``, in which the sensor, the mirror and the array are simulated from
their extracted layouts and the band-pass, the buffer and the drivers from their
schematics; "crossings" is ``signoff run signoff/crossings.toml``; the drawn blocks have
their own runs (``signoff/chott_sense.toml``, ``chott_mirror.toml``,
``chott_array.toml``). Figures are from the last whole run of each, named in the README.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1 OTA gain error: A0 of 80 dB loses 0.85% of the gain and moves 4 dB over
       the corners, so code 63 misses 80 at some corner
     - major
     - Open-loop gain over 100 dB at every corner (lvt pair L = 4 um, L = 20 um load,
       cascoded second stage); the array centred on the measured loss of 0.16%
       (``tools/gen_array.py --search``)
     - chott rows gain_low and gain_high at every corner; crossings rows
       gain_low_cross and gain_high_cross; pm_ota prints loop_gain_db
   * - F2 fixed capacitance beside C2 does not follow the MIM corner: 1 fF moves the
       gain 0.2% between cap corners
     - major
     - Pseudo-resistor well on the stack's middle node; every MIM unit an identical
       tile with its own VN strap; VN-BPO coupling outside the tiles 0.025 fF drawn
       (``tools/gen_array.py --couplings`` on the extraction)
     - chott gain rows at ss_cold (cap high) and ff_hot (cap low); chott_array rows
       ratio_low, ratio_high, ratio_step
   * - F3 the trim uses the chord, the rows judge the local slope
     - major
     - Tester reads at 0 and 70 C; the chord is moved to the operating temperature
       with the curvature taken from the extracted netlist (``make tables``)
     - chott rows sens_tt, sens_corners, sens_trimmed and band;
       ``tests/test_trim.py`` quadratic cases
   * - F4 the sense pole is missing from the gain table (0.3% at code 63)
     - minor
     - The table holds the tone-source-to-OUT gain per code, sense pole and buffer
       included, from the extracted netlist at tt (``chott/gain_table.csv``)
     - chott rows sens_*; gain prints sense_pole_khz
   * - F5 mirror drift is in the trim but not in the tone
     - major
     - The tone is scaled by the sensor-only ST; the mirror is one parallel unit,
       0.03 ppm/K drawn without mismatch. The plan's 15 ppm/K at 3 sigma is missed
       with mismatch (32 ppm/K sigma, about 0.08% of ST per sigma), listed pending
     - chott row sens_trimmed (20 samples at each corner); chott_mirror row
       mirror_drift; ``signoff/pending`` mirror-drift-spread
   * - F6 tile ground bounce at the tone frequency
     - major
     - Kelvin line SENS_REF, pseudo-differential input, deselected bits to SENS_REF
     - chott row bounce
   * - F7 a 10 kOhm "source impedance" on the current reference
     - major
     - IREF as 1 uA with 100 MOhm and 1 pF; 10 kOhm on VCM only
     - chott rows power and st_min (benches print iref_v and isns_na)
   * - F8 no tail headroom for regular PMOS pairs at ss_cold
     - major
     - lvt input pairs, single long-L tails, low-voltage lvt cascodes
     - chott row headroom (drawn mirror read through a probe unit at its labelled
       nodes); crossings headroom runs (``runs/crossings_headroom.txt``)
   * - F9 low corner unbounded below; settling after steps
     - major
     - Replica-biased pseudo-resistors held by a common-gate loop
     - chott row settle; gain prints f_low_hz
   * - F10 gmin across the pseudo-resistor rails BPO
     - major
     - Wells on their own terminals; gmin 1e-15 in every channel deck
     - every channel deck prints bpo_vcm_mv
   * - F11 tester temperatures too close
     - minor
     - 0 and 70 C
     - ``tests/test_trim.py``: +0.1 K on T2 gives 0.143%; the datasheet states the
       tester accuracy the trim needs
   * - F12 the error budget did not close
     - major
     - \|ST\| near 1.35 mV/K, buffer loop gain over 70 dB, Kelvin trim reading
     - chott row sens_trimmed
   * - F13 C2 mismatch invisible to the trim
     - major
     - C2 and the bits from one unit, one mismatch draw per unit (``mult``); above the
       plan's 0.1% no larger C2 was drawn, because series units would hang a floating
       node and its bottom-plate capacitance on the ratio
     - chott row gain_sigma (sigma/mean of the code-0 gain over 20 samples, at most
       0.15%)
   * - F14 noise floor and loop measured without the sensor
     - major
     - noise and pm_ota run the whole channel with the sensor attached
     - chott rows noise and pm_ota
   * - R1 sense pole at ff, 1.98 V, 70 C, res and cap high: 8.7 kHz
     - major
     - C2 of 11 units (Cb 440, LSB 7, MSB extra 3); the crossing kept as a corner.
       With the array drawn the pole there is 11.6 kHz: the 10 kHz limit holds, the
       plan's 12 kHz does not (the array's shield sheet loads SENSE), listed pending
     - crossings row sense_pole_cross; chott row sense_pole;
       ``signoff/pending`` sense-pole-target
   * - R2 ``m=`` copies draw one mismatch (0.43% on C2 against 0.11%)
     - major
     - ``mult`` equal to ``m`` on every copy of a kit device; the drawn array has one
       device per unit
     - chott rows gain_sigma and sens_trimmed
   * - R3 gain window against extracted wiring: G0 and G63 clear by 0.08% and 0.09%
     - major
     - MSB extra of 3 units; identical unit tiles; trunks under a SENS_REF sheet, out
       of VN's reach. VN-to-bit coupling read per unit is 0.12 fF against the plan's
       0.05 fF (spread between rows), listed pending; the step it protects holds
     - chott and crossings gain rows; chott_array rows; ``signoff/pending``
       array-bit-coupling
   * - R4 benches read devices that extraction renumbers
     - major
     - Sensor current from the series source, r_sense from IREF +-1%, the mirror's
       headroom from a probe unit set to its labelled nodes
     - every chott row, run on the extracted sensor, mirror and array
   * - R5 the planted array fault rebuilds only the schematic
     - major
     - The layout script takes its counts from ``tools/gen_array.py``; the fault's
       build runs both
     - chott faults msb_half_weight and bpo_strap_across_vn
   * - R6 the model's noise is silent in transient
     - major
     - A seeded trrandom source in series with the model's temperature input, held
       20 us, sized from the model's ``.noise`` density at 1 kHz at each corner; five
       seeds, windows of 0.1, 1 and 10 s, each demodulated by ``chott/lockin.py``
       (the datasheet says so)
     - ``make lockin-long`` (``runs/lockin_long.txt``: the amplitude error's spread
       against record length, beside the white-noise estimate)
   * - R7 Magic's drc(full) crashes now and then on MIM arrays
     - minor
     - No crash in 16 whole DRC runs of the drawn array, 38 of earlier versions and 10
       of a 1764-unit array of the shared-plate tile; no ``tool:`` row is listed, and
       a crash in CI would fail the chott_array run
     - chott_array check drc
   * - R8 two review tables in two folders; ``make demo`` rewrote a committed plot
     - minor
     - One ``doc/`` folder with this table; the demo writes ``build/plots/``
     - this file; ``make demo``
   * - S1 one trim code checked only at the corner's own temperature
     - major
     - The trim can return a code per band; the band bench holds one code over 0 to
       70 C and runs the tone at both edges
     - chott row band; ``tests/test_trim.py`` band cases
   * - S2 rows bound on extracted layout pass on the schematic
     - major
     - Sensor, mirror and array drawn, extracted and simulated in every row
     - chott rows st_min, nonlin and noise; the three drawn-block runs
   * - S3 with SEL = 0 a tile-ground drop between the tester temperatures enters the
       trim
     - major
     - The trim reads V(OUT) - V(SENS_REF); the trim bench raises the tile ground 1 mV
       at 70 C only
     - chott rows sens_*, band; ``tests/test_trim.py`` ground-offset case
   * - R9 the Kelvin reading is lost with remote sensors: a 1 mV tile-ground step is
       1.06% of ST, and an open SENS_REF line reads the tone low while the SENSE-only
       reading stays in its window
     - major
     - Port REFO (the mux's SENS_REF bus); the trim reads V(OUT) - V(REFO) of each sensor
       and returns one code per sensor (``chott.trim.trim_sensors``); a 0.6 nA pull-up on
       the bus while SEL = 0 takes an open Kelvin line to VDD; the trim refuses an open
       SENSE, a shorted SENSE or an open SENS_REF line and an ST outside 1.0 to 2.0 mV/K,
       naming the sensor, and still trims the others
     - chott rows sens_tt, sens_corners, sens_trimmed (every tile ground 1 mV up at
       70 C); row pullup; ``tests/test_trim.py`` four-sensor and broken-line cases
   * - R10 line coupling rule ten times too loose: a net switching with the tone couples
       10 to 13 mK/fF through the sensor's impedance, and such nets add
     - major
     - Rule: the sum of coupling from nets switching with the tone, along the sensor and
       its line, at most 0.04 fF; shielded line; every bench's line model carries 0.04 fF
       from an aggressor, a full-swing square wave in phase with the tone in the trim,
       change and wake-up benches. At ff_hot the rule gives 0.51 mK, 0.102% of a 0.5 K
       tone, over the stretch row's 0.5 mK, listed pending
     - chott rows sens_* (aggressor on), crosstalk; stretch row line_coupling (mK per fF
       at every corner); ``signoff/pending`` line-coupling-stretch
   * - R11 reset closes a loop around the OTA
     - major
     - RST pins VN, VP, the stacks' middle nodes and BPO to VCM and closes no loop; VN, VP
       and the middle nodes by lvt PMOS in a well on VCM, BPO by an nfet freed 2 to 3 ns
       after them; off, the VN and VP switches leak under 0.2% of a stack's g Vt. The
       offset and the tone stored at release are R16 and R17
     - chott rows change_settle, change_tone, change_step, wakeup_tone, wakeup_settle,
       reset_leak; pm_ota with the switches off; fault reset_well_on_vdd
   * - R12 switches on the pseudo-resistor bias leak into a 0.1 nA loop
     - major
     - Two switches on those nodes, the vg park, an nfet at L = 4 um leaking 0.07 pA at
       ff_hot, and PL's pull-down while parked (R19), two L = 4 um nfets in series
       leaking 0.43 pA; PD takes VBP to VDD, which stops the bias chain at nd; vg is parked at
       VCM, not at VDD: with the middle nodes pinned it would take 4.5 ms to come back
       from VDD (design notes); OUT to VSS by an nfet; the pull-up stops with the bias
     - chott rows bias_switch_leak, f_low, f_low_rise (gain, every corner), pd_current,
       wakeup_tone
   * - R13 CI runs past 30 minutes with four sensors
     - major
     - One session per corner and sample trims all four sensors (one IREF +-1% pair and
       one sweep give every sensor's slopes); tone records of 1 ms and 4 cycles, whose
       printed window error stays under 0.02%; the new faults rerun a few-second bench and
       the logic bench; the channel's sessions go straight to gmin stepping with KLU, and
       ``gain`` sweeps the 64 codes with sensor 0 selected (design notes, "CI time with
       four sensors")
     - ``.ci/run`` time in the README (19 min 13 s on a clean clone at commit 17684e9);
       trim prints window_err_pct
   * - R14 the lock-in's drift term leaks harmonics: a 2nd harmonic five times larger
       read 1.8% low over 9 cycles
     - major
     - The fit carries the 2nd and 3rd harmonics beside the drift
     - ``tests/test_lockin.py`` harmonic cases (within 0.01%)
   * - R15 low-corner peaking of 1.8 dB near 18 Hz not analysed
     - minor
     - Cause found: the stacks' middle nodes (55 fF of well against C2's 32 fF) make the
       feedback element an R-C-R T network; the replica loop has 73.6 to 75.5 deg of margin
       at 7.5 to 8.5 kHz, and holding vg leaves the peak unchanged. Left as is: wells on
       VCM remove it but raise fL 16 to 44% above release 1
     - design notes "Low-corner peaking (R15)"; chott rows wakeup_tone, wakeup_settle
   * - R16 RST stores the OTA's offset at BPO, times 81 at code 63: 3 sigma is 320 mV,
       decaying with fL (11 to 43 ms)
     - major
     - A settle phase after every internal reset, timed on chip (chott_hold, 4.8 to 5.7 ms
       after the reset ends): P stacks of three lvt W=1 L=1 units from VN to BPO and VP to
       VCM, each in a well on VCM, on a gate node vs biased by a copy of the replica loop
       whose replica is 14 units of the stacks' own shape, fL 182 to 313 Hz; beside them N
       stacks at about 5% of their conductance on vsn from a mirrored copy loop, so a step
       down does not slew at fL x Vt; the OTA's first stage is held on its diode during
       reset, so BPO leaves the reset from its small-signal state and an offset step no
       longer rails it (design notes "Settle phase")
     - chott rows change_settle_mismatch, change_tone_mismatch, wakeup_settle_mismatch,
       wakeup_tone_mismatch, powerup_settle_mismatch, powerup_tone_mismatch (10 samples at
       tt and at ss_cold: BPO within 20 mV 4 ms or less after RST falls or the ramp, the
       tone within 1% 10 ms or less), phase_fl; crossings row phase_fl_cross
   * - R17 no release instant can be asked of the tester: RST stores the tone's value at
       release, up to 54 mV at BPO
     - major
     - The settle phase takes the stored tone out with the offset; the modes bench ends
       every reset on the tone's worst peak, chosen for each corner and sample from the
       sign of the offset it prints (``chott.mode_bench.worst_release``); the tester
       sequence asks for no release instant
     - chott rows change_*, wakeup_*, powerup_* at the corners and samples;
       ``tests/test_mode_bench.py`` worst-peak cases
   * - R18 the settle row took a railed BPO for a settled one (rest from the end of a 1.5 s
       record; BPO at 21 to 33 mV after the ramp)
     - major
     - ``settle`` takes rest from its own operating point with the tones off, runs ramps
       of 10 us and 1 ms with RST and PD low, with RST held and with PD held, and gives
       settle_s only when every record's last 10 ms lie within 2 mV of rest with VN - VP
       within 10 mV; the power-on hold pins VN, VP and BPO through every ramp
     - chott rows settle, powerup_vg
   * - R19 power-up with RST held and PD low frees the stacks while vg still moves
     - major
     - ``chott_hold``: PARK holds vg and the settle bias at VCM until a timer on the bias
       chain runs out (0.5 to 1 ms), and the internal reset is held at least 1 ms longer
       (1.29 to 1.99 ms over corners and crossings), whatever RST and PD do; the logic is
       in ``rtl/chott_ctrl.sv``; PL and the settle loops' diode are pulled down by 1 nA while
       parked, so the 0.1 nA bias is ready when the park ends (vg within 0.1 mV of rest
       when the reset ends, where it was 20 mV without)
     - chott rows hold_gap, hold_gap_mismatch, powerup_vg, powerup_settle, powerup_tone,
       logic_bench; ``make crossings`` (hold)
   * - R20 the settling rows with mismatch do not fit the CI (153 ms records, one run per
       event and phase)
     - major
     - One session per corner and sample (``modes``): one trim of sensor 3, then the
       change, the wake-up and the power-up (and, at the corners, the change released on
       a zero crossing for the step), records ending 14 ms after each reset, 10 us steps;
       rest from the settle phase's last two whole cycles, which must agree within 2 mV;
       one 150 ms record per corner compares that rest with the record's end
       (``make rest-check``, design notes)
     - CI time in the README; ``runs/rest_check.txt``
   * - R21 a raised replica current has no headroom at ss_cold, and vg moves back at the
       phase's end
     - major
     - A parallel path on its own gate nodes (vs, vsn) from copies of the replica loop on
       their own 0.1 nA diode, so vg never moves; the gates go to VDD and VSS on limited
       currents (20 nA, 1 nA), so their edges put no spike through the stacks; both sides
       matched
     - chott rows phase_headroom, phase_vg_move, phase_gate_off, f_low_after_phase,
       f_low_rise, reset_leak, bias_switch_leak, pm_ota (worst of the loop in and after the
       phase); fault settle_pullup_unbiased
   * - R22 the change bench never changed D; the open OTA's current moved VCM during RST;
       the heating's onset
     - minor
     - The change goes from the trim's reads (code 0, SEL = 0) to sensor 3's code with
       SEL = 1, so every set bit's plate moves; with the first stage held on its diode
       the OTA drives next to nothing into VCM during RST, and the modes bench prints
       V(VCM) while RST is held; the ``onset`` bench gives the wait after the tester
       starts toggling
     - modes figure vcm_rst_mv; ``make onset`` (``runs/onset.txt``); datasheet "Wait after
       toggling starts"
   * - R23 the gain bench's own scatter exceeds the step row's margin (1.6036% at ff,
       1.62 V, 70 C, res and cap low)
     - major
     - Not mended by tolerances: each code's gain moves by up to 1.2e-4 with the operating
       point that ngspice lands on, the pseudo-resistors' sub-uV VDS, at every tolerance
       that solves, above the step's 0.009-point margin (design notes); the benches keep
       ngspice's defaults, written out; the corner is a crossing with the step row, listed
       pending; release 1's fL is looked up by process, supply, temperature, res and cap
       (``chott/low_corner.py``). Weights slightly above binary, when the array is redrawn,
       widen the margin
     - crossings row step_cross (``signoff/pending``); ``tests/test_low_corner.py``
