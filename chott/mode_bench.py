"""Mode benches of the read-out, each one ngspice session with the production trim of the
sensors it uses:

  change   a tester's sensor change: sensor 0 selected and settled, then SS 0 -> 3 and D
           to sensor 3's code together, RST held 1 ms; sensor 3 sits 30 mV below sensor 0
           (its tile 20 K warmer, and mismatch) and carries the 0.5 K tone and its aggressor
  wakeup   settled in power-down, then PD falls with RST held 1 ms; sensor 0 selected at
           its code, carrying the 0.5 K tone and its aggressor

Each prints BPO's settling (one-cycle average within 20 mV of rest), the tone's settling
(one-cycle amplitude at OUT within 1% of its settled value), both in ms after RST falls,
and the step at RST's release.
"""
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from chott import lockin, modes, trim
from chott.spice import Session, SpiceError

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "chott" / "gain_table.csv"
CURVATURE = ROOT / "chott" / "curvature.toml"
IREF_A = 1e-6          # the bench reference of benches/sources.inc
TONE_K = 0.5
TONE_HZ = 1000.0
STEP_S = 5e-6          # 200 points a cycle
PIN_EDGE_S = 20e-9     # SS, D, RST and PD from the tester through their 1 kOhm
AGG_EDGE_S = 5e-9      # the aggressor's rise and fall
START_S = 2e-3         # the change (or PD's fall) on a tone zero crossing, two cycles in
HOLD_S = 1e-3          # RST held by the tester: RST falls on a zero crossing too
RECORD_S = 150e-3      # after RST falls: BPO's rest is the end of the record
WAVEFORM_S = 20e-3     # after RST falls, written for the datasheet plot
BAND_V = 20e-3
TOLERANCE = 0.01
REST_CYCLES = 10
REST_SPREAD_V = 2e-3   # a tenth of the band over the last ten cycles
TONE_CYCLES = 20       # the settled tone: lock-in over the last 20 cycles
OFFSET_V = -30e-3      # sensor 3 against sensor 0: 20 K x -1.35 mV/K, and 3 mV of mismatch
FROM_SENSOR, TO_SENSOR = 0, 3

DECK = """* {title}
.include {header}
.include {netlist}
.include {root}/cells/chott.spice
.option gmin=1e-15 klu noopiter
.param code=0 sel=0
.include {root}/benches/sources.inc
.include {root}/benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo chott
.end
"""
TITLES = {
    "change": "change -- sensor change 0 to 3 under RST: BPO's settle, the tone's settle, the step",
    "wakeup": "wakeup -- wake-up from power-down under RST: the tone's settle, BPO's settle",
    "onset": "onset -- the tester starts toggling tile 0: BPO's settle and the tone's settle",
}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
BPO = "v(xchott.xchannel.bpo)"


class ModeBenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"mode bench: {name} is not set; run it through signoff")
    return value


def supply():
    return float(environment("SIGNOFF_VDD"))


# SESSION

def start(run, header, netlist, bench):
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    deck = run / f"{bench}.sp"
    deck.write_text(DECK.format(title=TITLES[bench], header=header, netlist=netlist, root=ROOT))
    os.chdir(run)
    session = Session(run / "ngspice.log")
    session.source(deck)
    return session


def operating_point(session):
    """op, refused when ngspice fell back to a transient operating point."""
    session.log.flush()
    mark = session.log.tell()
    session.command("op")
    session.log.flush()
    with open(session.log.name) as log:
        log.seek(mark)
        text = log.read().lower()
    if "transient op" in text or "source stepping failed" in text:
        raise ModeBenchError("the operating point failed and ngspice fell back to a transient "
                             "one: the starting state is not a settled one")


def set_code(session, code, select):
    for bit in range(6):
        session.command(f"alter vd{bit} dc = {supply() * ((code >> bit) & 1)!r}")
    session.command(f"alter vsel dc = {supply() * select!r}")


def set_sensor(session, sensor):
    session.command(f"alter vss1 dc = {supply() * ((sensor >> 1) & 1)!r}")
    session.command(f"alter vss0 dc = {supply() * (sensor & 1)!r}")


def pin(session, source, before, after, at_s):
    """A tester pin from level before to after at at_s, a real edge through its 1 kOhm."""
    session.command(f"alter {source} dc = {before!r}")
    session.command(f"alter @{source}[pwl] = [ 0 {before!r} {at_s!r} {before!r} "
                    f"{at_s + PIN_EDGE_S!r} {after!r} ]")


def pulse_pin(session, source, rise_s, fall_s):
    """A tester pin low, high from rise_s to fall_s, low again."""
    high = supply()
    session.command(f"alter {source} dc = 0")
    session.command(f"alter @{source}[pwl] = [ 0 0 {rise_s!r} 0 {rise_s + PIN_EDGE_S!r} "
                    f"{high!r} {fall_s!r} {high!r} {fall_s + PIN_EDGE_S!r} 0 ]")


# TRIM

def sensor_code(session, sensor, t_op, k, table):
    """The production trim of one sensor from the tester's reads: V(OUT) - V(REFO) with
    SEL = 0 and SS = sensor at T1 and T2. TrimResult."""
    set_code(session, 0, 0)
    set_sensor(session, sensor)
    step = trim.T2_C - trim.T1_C
    session.command(f"dc temp {trim.T1_C!r} {trim.T2_C!r} {step!r}")
    out, refo = session.vector("v(out)"), session.vector("v(refo)")
    if len(out) != 2:
        raise ModeBenchError(f"the tester's sweep returned {len(out)} points, not 2")
    v1, v2 = (trim.sense_reading(o, r) for o, r in zip(out, refo))
    session.command(f"option temp={t_op!r}")
    return trim.trim(trim.T1_C, v1, trim.T2_C, v2, t_op, k, table), v1, v2


def sensor_st(session, sensor, t):
    """Sensor-only ST at t, V/K: dV/dT of SENSE_i less r_sense x dI/dT of its current,
    r_sense from two operating points at IREF +-1%, so the mirror's drift, which the
    1 kHz tone does not carry, is taken out. No device inside a drawn cell is read."""
    set_code(session, 0, 0)
    session.command(f"option temp={t!r}")
    points = []
    for scale in (1.01, 0.99):
        session.command(f"alter iiref dc = {IREF_A * scale!r}")
        operating_point(session)
        points.append((session.value(f"v(sense_t{sensor})") - session.value(f"v(sens_s{sensor})"),
                       session.value(f"i(vtone{sensor})")))
    session.command(f"alter iiref dc = {IREF_A!r}")
    r_sense = (points[0][0] - points[1][0]) / (points[0][1] - points[1][1])
    session.command(f"dc temp {t - 1!r} {t + 1!r} 1")
    sense = [s - r for s, r in zip(session.vector(f"v(sense_t{sensor})"),
                                   session.vector(f"v(sens_s{sensor})"))]
    current = session.vector(f"i(vtone{sensor})")
    if len(sense) != 3:
        raise ModeBenchError(f"the +-1 K sweep returned {len(sense)} points, not 3")
    session.command(f"option temp={t!r}")
    return (sense[2] - sense[0]) / 2 - r_sense * (current[2] - current[0]) / 2, r_sense


def tone_on(session, sensor, st_sensor):
    """The 0.5 K tone on sensor's tile, its aggressor a full-swing square wave in phase:
    the tone is ST x dT with ST negative, so SENSE falls as the tile heats and the
    aggressor rises. Both start at t = 0 on a zero crossing."""
    amplitude = TONE_K * st_sensor
    period = 1 / TONE_HZ
    session.command(f"alter @vtone{sensor}[sin] = [ 0 {amplitude!r} {TONE_HZ!r} ]")
    session.command(f"alter @vagg{sensor}[pulse] = [ 0 {supply()!r} 0 {AGG_EDGE_S!r} "
                    f"{AGG_EDGE_S!r} {period / 2 - AGG_EDGE_S!r} {period!r} ]")
    print(f"tone: {TONE_K} K x {1000 * abs(st_sensor):.4f} mV/K (sensor-only ST) = "
          f"{1000 * abs(amplitude):.4f} mV on Vtone{sensor}; Vagg{sensor} 0 to {supply():g} V "
          f"in phase, {AGG_EDGE_S * 1e9:g} ns edges, through the line's 0.04 fF")
    return amplitude


# RECORD AND MEASUREMENT

def transient(session, stop_s):
    """The record: RST's pin on the simulator's own steps (its edge is 20 ns), BPO, OUT
    and VCM on a uniform grid."""
    session.command(f"tran {STEP_S!r} {stop_s!r} 0 {STEP_S!r}")
    record = {"release": modes.falling_edge(session.vector("time"), session.vector("v(rst)"),
                                            supply() / 2)}
    session.command(f"linearize {BPO} v(out) v(vcm)")
    record.update({name: np.array(session.vector(name))
                   for name in ("time", BPO, "v(out)", "v(vcm)")})
    return record


def settling(record, run):
    """BPO's and the tone's settling after RST falls: figures in ms and mV."""
    t = record["time"]
    release = record["release"]
    bpo = modes.cycles(t, record[BPO], release, TONE_HZ)
    out = modes.cycles(t, record["v(out)"], release, TONE_HZ)
    rest = modes.rest(bpo, REST_CYCLES, REST_SPREAD_V)
    tail = t >= out[-TONE_CYCLES].start - 0.5 * STEP_S
    settled = lockin.demodulate(t[tail], record["v(out)"][tail], TONE_HZ).amplitude
    step = modes.step(bpo, rest)
    with open(run / "settling.csv", "w") as output:
        output.write("cycle_start_ms,bpo_average_mv,out_amplitude_mv\n")
        output.writelines(f"{1e3 * (b.start - release):.3f},{1e3 * b.average:.4f},"
                          f"{1e3 * o.amplitude:.5f}\n" for b, o in zip(bpo, out))
    # waveforms for the datasheet plot: from the start to 20 ms after RST falls, every
    # fourth point
    shown = np.flatnonzero(t <= release + WAVEFORM_S)[::4]
    with open(run / "waveform.csv", "w") as output:
        output.write("time_after_release_ms,bpo_mv,out_mv\n")
        output.writelines(f"{1e3 * (t[i] - release):.4f},{1e3 * record[BPO][i]:.4f},"
                          f"{1e3 * record['v(out)'][i]:.4f}\n" for i in shown)
    return {
        "release_ms": 1e3 * release,
        "rest_vcm_mv": 1e3 * (rest - float(np.mean(record["v(vcm)"][t >= bpo[-REST_CYCLES].start]))),
        "step_signed_mv": 1e3 * step,
        "step_mv": 1e3 * abs(step),
        "settle_ms": 1e3 * modes.settle_time(bpo, rest, BAND_V),
        "tone_settled_mv": 1e3 * settled,
        "sens_settled_mv_per_k": 1e3 * settled / TONE_K,
        "tone_first_err_pct": 100 * (out[0].amplitude / settled - 1),
        "tone_ms": 1e3 * modes.tone_time(out, settled, TOLERANCE),
    }


# BENCHES

def change(session, run, t_op, k, table):
    figures = {}
    codes = {}
    for sensor in (FROM_SENSOR, TO_SENSOR):
        result, v1, v2 = sensor_code(session, sensor, t_op, k, table)
        codes[sensor] = result.code
        figures[f"code{sensor}"] = result.code
        figures[f"read{sensor}_0c_mv"] = 1e3 * v1
        figures[f"read{sensor}_70c_mv"] = 1e3 * v2
    st, r_sense = sensor_st(session, TO_SENSOR, t_op)
    figures[f"st_sensor{TO_SENSOR}_mv_per_k"] = -1e3 * st
    figures[f"r_sense{TO_SENSOR}_mohm"] = r_sense / 1e6

    # THE TESTER'S STATE: sensor 0 at its code, SEL = 1, settled
    high = supply()
    session.command(f"alter vstep{TO_SENSOR} dc = {OFFSET_V!r}")
    session.command(f"alter @vstep{TO_SENSOR}[pwl] = [ 0 {OFFSET_V!r} 1 {OFFSET_V!r} ]")
    print(f"sensor {TO_SENSOR}: {1e3 * OFFSET_V:g} mV in series with its source (Vstep{TO_SENSOR}), "
          f"its tile 20 K warmer than sensor {FROM_SENSOR}'s, with mismatch")
    tone_on(session, TO_SENSOR, st)
    set_code(session, codes[FROM_SENSOR], 1)
    for name, bit in (("vss1", 1), ("vss0", 0)):
        pin(session, name, high * ((FROM_SENSOR >> bit) & 1), high * ((TO_SENSOR >> bit) & 1),
            START_S)
    for bit in range(6):
        pin(session, f"vd{bit}", high * ((codes[FROM_SENSOR] >> bit) & 1),
            high * ((codes[TO_SENSOR] >> bit) & 1), START_S)
    pulse_pin(session, "vrst", START_S, START_S + HOLD_S)
    operating_point(session)
    figures["bpo_start_vcm_mv"] = 1e3 * (session.value(BPO) - session.value("v(vcm)"))

    # SS AND D CHANGE, RST HELD 1 MS
    record = transient(session, START_S + HOLD_S + RECORD_S)
    figures.update(settling(record, run))
    return figures


def wakeup(session, run, t_op, k, table):
    figures = {}
    result, v1, v2 = sensor_code(session, FROM_SENSOR, t_op, k, table)
    figures[f"code{FROM_SENSOR}"] = result.code
    st, r_sense = sensor_st(session, FROM_SENSOR, t_op)
    figures[f"st_sensor{FROM_SENSOR}_mv_per_k"] = -1e3 * st
    figures[f"r_sense{FROM_SENSOR}_mohm"] = r_sense / 1e6

    # SETTLED IN POWER-DOWN: sensor 0 at its code, SEL = 1, PD = 1
    high = supply()
    set_code(session, result.code, 1)
    set_sensor(session, FROM_SENSOR)
    tone_on(session, FROM_SENSOR, st)
    pin(session, "vpd", high, 0.0, START_S)
    pulse_pin(session, "vrst", START_S, START_S + HOLD_S)
    operating_point(session)
    figures["vg_pd_vcm_mv"] = 1e3 * (session.value("v(xchott.xchannel.xbpf.vg)")
                                     - session.value("v(vcm)"))
    figures["out_pd_mv"] = 1e3 * session.value("v(out)")

    # PD FALLS, RST HELD 1 MS
    record = transient(session, START_S + HOLD_S + RECORD_S)
    figures.update(settling(record, run))
    return figures


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModeBenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(bench):
    if bench not in TITLES:
        raise SystemExit(f"mode bench: name one of {', '.join(TITLES)}, not {bench!r}")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run = Path(environment("SIGNOFF_DIR"))
    t_op = float(environment("SIGNOFF_TEMP"))
    supply()
    table = trim.load_table(TABLE)
    k = tomllib.loads(CURVATURE.read_text())["k_v_per_k2"]
    session = start(run, header, netlist, bench)
    session.command(f"option temp={t_op!r}")
    operating_point(session)
    figures = (change if bench == "change" else wakeup)(session, run, t_op, k, table)
    session.close()
    report(figures)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except (SpiceError, trim.TrimError, lockin.LockinError, modes.ModeError,
            ModeBenchError) as error:
        print(f"mode bench failed: {error}", file=sys.stderr)
        sys.exit(1)
