"""Mode events of the read-out in one ngspice session per corner or mismatch sample, after
the production trim of the sensor they use: a sensor and code change under RST, a wake-up
from power-down and a power-up from 0 V. Sensor 3 carries the 0.5 K tone and its aggressor,
and each event's reset ends on the tone's worst peak."""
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
STEP_S = 10e-6         # 100 points a cycle
PIN_EDGE_S = 20e-9     # SS, D, SEL, RST and PD from the tester through their 1 kOhm
AGG_EDGE_S = 5e-9      # the aggressor's rise and fall
RAMP_S = 10e-6         # the supply's rise at power-up
START_S = 2e-3         # earliest change, two cycles into the tone
HOLD_S = 1e-3          # RST held by the tester
AFTER_S = 15e-3        # record after the reset ends: the phase, then the tone settled
SCOUT_S = 4e-3         # a wake-up's or power-up's reset ends within this, tone off
VG_AHEAD_S = 20e-6     # vg read this long before the internal reset ends
REST_RECORD_S = 150e-3 # the long record that checks the phase's rest, outside CI
WAVEFORM_S = 20e-3     # after the start, written for the datasheet plot
BAND_V = 20e-3
TOLERANCE = 0.01
PHASE_REST_CYCLES = 2  # the phase's last whole cycles give the rest
PHASE_REST_SPREAD_V = 1e-3    # the two agree within 2 mV, a tenth of the band
LONG_REST_CYCLES = 10
LONG_REST_SPREAD_V = 0.2e-3
TONE_CYCLES = 5        # the settled tone: lock-in over the record's last cycles, after the phase
OFFSET_V = -30e-3      # sensor 3 against sensor 0: 20 K x -1.35 mV/K, and 3 mV of mismatch
FROM_SENSOR, SENSOR = 0, 3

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
    "modes": "modes -- sensor and code change, wake-up and power-up: BPO's and the tone's settle",
    "onset": "onset -- the tester starts toggling tile 0: BPO's settle and the tone's settle",
}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
BPO = "v(xchott.xchannel.bpo)"
VG = "v(xchott.xchannel.xbpf.vg)"
STL = "v(xchott.xchannel.stl)"
RSTI = "v(xchott.xchannel.rsti)"
RECORDED = ("time", BPO, "v(out)", "v(vcm)", "v(rst)", VG, STL, RSTI)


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


def steady_pin(session, source, level):
    session.command(f"alter {source} dc = {level!r}")
    session.command(f"alter @{source}[pwl] = [ 0 {level!r} 1 {level!r} ]")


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


def trim_sensor(session, sensor, t_op, k, table):
    """One sensor's production code from the tester's reads and its sensor-only ST at
    t_op: (code, ST in V/K, the figures to print)."""
    result, v1, v2 = sensor_code(session, sensor, t_op, k, table)
    st, r_sense = sensor_st(session, sensor, t_op)
    return result.code, st, {
        f"code{sensor}": result.code,
        f"read{sensor}_0c_mv": 1e3 * v1,
        f"read{sensor}_70c_mv": 1e3 * v2,
        f"st_sensor{sensor}_mv_per_k": -1e3 * st,
        f"r_sense{sensor}_mohm": r_sense / 1e6,
    }


def tones(session, sensor, amplitude):
    """The tone on sensor's tile and its aggressor, a full-swing square wave in phase, both
    from t = 0 on a zero crossing; an amplitude of 0 turns both off."""
    period = 1 / TONE_HZ
    high = supply() if amplitude else 0.0
    session.command(f"alter @vtone{sensor}[sin] = [ 0 {amplitude!r} {TONE_HZ!r} ]")
    session.command(f"alter @vagg{sensor}[pulse] = [ 0 {high!r} 0 {AGG_EDGE_S!r} "
                    f"{AGG_EDGE_S!r} {period / 2 - AGG_EDGE_S!r} {period!r} ]")


def tone_on(session, sensor, st_sensor):
    """The 0.5 K tone: ST x dT with ST negative, so SENSE falls as the tile heats and the
    aggressor rises."""
    amplitude = TONE_K * st_sensor
    tones(session, sensor, amplitude)
    print(f"tone: {TONE_K} K x {1000 * abs(st_sensor):.4f} mV/K (sensor-only ST) = "
          f"{1000 * abs(amplitude):.4f} mV on Vtone{sensor}; Vagg{sensor} 0 to {supply():g} V "
          f"in phase, {AGG_EDGE_S * 1e9:g} ns edges, through the line's 0.04 fF")
    return amplitude


def worst_release(offset_v, amplitude_v, after_s, f_hz=TONE_HZ):
    """The first time at or after after_s at which the tone A sin(2 pi f t) at SENSE sits on
    the peak whose sign is the offset's: RST stores the tone's value there, and the loop
    adds the OTA's offset with the same sign at BPO, so the two steps add."""
    for name, value in (("offset", offset_v), ("amplitude", amplitude_v), ("time", after_s),
                        ("frequency", f_hz)):
        if not math.isfinite(value):
            raise ModeBenchError(f"the {name} {value!r} is not a finite number")
    if amplitude_v == 0 or f_hz <= 0:
        raise ModeBenchError(f"a tone of {amplitude_v!r} V at {f_hz!r} Hz has no peak")
    period = 1 / f_hz
    # sin = +1 a quarter period in, -1 three quarters in
    quarter = 0.25 if (offset_v >= 0) == (amplitude_v > 0) else 0.75
    count = math.ceil((after_s / period - quarter) * (1 - 1e-12))
    return (count + quarter) * period


# RECORD

def transient(session, stop_s, uic=False):
    """The record on a uniform grid: BPO, OUT, VCM, the RST pin, vg, and the internal reset
    and settle phase as they reach the band-pass."""
    session.command(f"tran {STEP_S!r} {stop_s!r} 0 {STEP_S!r}{' uic' if uic else ''}")
    session.command(f"linearize {' '.join(RECORDED[1:])}")
    return {name: np.array(session.vector(name)) for name in RECORDED}


def falls(record, name, after_s=0.0):
    """Time of the last fall of a logic node through VDD/2 after after_s."""
    t = record["time"]
    keep = t >= after_s
    return modes.falling_edge(t[keep], record[name][keep], supply() / 2)


def vg_error(record, release_s, vg_rest):
    """vg against its operating point just before the internal reset ends, ahead of the
    release's own edge, mV."""
    return 1e3 * (float(np.interp(release_s - VG_AHEAD_S, record["time"], record[VG])) - vg_rest)


def phase_rest(bpo_cycles, release_s, phase_end_s):
    """BPO's rest from the settle phase's own steady state: the mean of the last whole cycles
    of the phase, which must agree within 2 mV. V."""
    inside = [c for c in bpo_cycles if c.start + 1 / TONE_HZ <= phase_end_s + 1e-9]
    if len(inside) < PHASE_REST_CYCLES + 1:
        raise ModeBenchError(f"the settle phase holds {len(inside)} whole cycles after the reset "
                             f"ends at {1e3 * release_s:.3f} ms (it ends at "
                             f"{1e3 * phase_end_s:.3f} ms): too short to reach its steady state")
    try:
        return modes.rest(inside, PHASE_REST_CYCLES, PHASE_REST_SPREAD_V)
    except modes.ModeError as error:
        raise ModeBenchError(f"the settle phase did not reach its steady state: {error}") from None


def settling(record, event, start_s, release_s, run):
    """Figures of one event: times after start_s (RST's fall, or the supply's ramp), rest
    from the settle phase, the settled tone from the record's last cycles."""
    t = record["time"]
    phase_end = falls(record, STL, release_s)
    bpo_from_release = modes.cycles(t, record[BPO], release_s, TONE_HZ)
    rest = phase_rest(bpo_from_release, release_s, phase_end)
    inside = [c.average for c in bpo_from_release if c.start + 1 / TONE_HZ <= phase_end + 1e-9]
    bpo = modes.cycles(t, record[BPO], start_s, TONE_HZ)
    out = modes.cycles(t, record["v(out)"], start_s, TONE_HZ)
    if out[-TONE_CYCLES].start < phase_end + 1 / TONE_HZ:
        raise ModeBenchError(f"the {event} record ends {1e3 * (t[-1] - phase_end):.2f} ms after the "
                             f"settle phase: under {TONE_CYCLES + 1} cycles to read the tone in")
    tail = t >= out[-TONE_CYCLES].start - 0.5 * STEP_S
    settled = lockin.demodulate(t[tail], record["v(out)"][tail], TONE_HZ).amplitude
    with open(run / f"{event}_settling.csv", "w") as output:
        output.write("cycle_start_ms,bpo_average_mv,out_amplitude_mv\n")
        output.writelines(f"{1e3 * (b.start - start_s):.3f},{1e3 * b.average:.4f},"
                          f"{1e3 * o.amplitude:.5f}\n" for b, o in zip(bpo, out))
    shown = np.flatnonzero((t >= start_s - 2 * HOLD_S) & (t <= start_s + WAVEFORM_S))[::4]
    with open(run / f"{event}_waveform.csv", "w") as output:
        output.write("time_after_start_ms,bpo_mv,out_mv\n")
        output.writelines(f"{1e3 * (t[i] - start_s):.4f},{1e3 * record[BPO][i]:.4f},"
                          f"{1e3 * record['v(out)'][i]:.4f}\n" for i in shown)
    return {
        f"{event}_release_ms": 1e3 * (release_s - start_s),
        f"{event}_phase_ms": 1e3 * (phase_end - release_s),
        f"{event}_rest_vcm_mv": 1e3 * (rest - float(np.mean(record["v(vcm)"][t >= phase_end]))),
        f"{event}_phase_last_mv": 1e3 * (inside[-1] - inside[-2]),
        f"{event}_first_mv": 1e3 * (bpo_from_release[0].average - rest),
        f"{event}_settle_ms": 1e3 * modes.settle_time(bpo, rest, BAND_V),
        f"{event}_tone_settled_mv": 1e3 * settled,
        f"{event}_tone_ms": 1e3 * modes.tone_time(out, settled, TOLERANCE),
    }


# EVENTS

def change_record(session, codes, release, after_s):
    """From the trim's reads (sensor 0, code 0, SEL = 0) to sensor 3's tone: SS, D and SEL
    change together as RST rises, and RST falls 1 ms later at release."""
    high = supply()
    begin = release - HOLD_S
    set_code(session, 0, 0)
    set_sensor(session, FROM_SENSOR)
    steady_pin(session, "vpd", 0.0)
    for name, bit in (("vss1", 1), ("vss0", 0)):
        pin(session, name, high * ((FROM_SENSOR >> bit) & 1), high * ((SENSOR >> bit) & 1), begin)
    for bit in range(6):
        pin(session, f"vd{bit}", 0.0, high * ((codes[SENSOR] >> bit) & 1), begin)
    pin(session, "vsel", 0.0, high, begin)
    pulse_pin(session, "vrst", begin, release)
    operating_point(session)
    return transient(session, release + after_s)


def change(session, run, codes, amplitude, offset):
    """The change with RST falling on the tone's worst peak; V(VCM) while RST is held."""
    tones(session, SENSOR, amplitude)
    release = worst_release(offset, amplitude, START_S + HOLD_S)
    record = change_record(session, codes, release, AFTER_S)
    rst_fall = falls(record, "v(rst)")
    figures = settling(record, "change", rst_fall, falls(record, RSTI), run)
    held = (record["time"] > rst_fall - HOLD_S + 0.1e-3) & (record["time"] < rst_fall)
    vcm = record["v(vcm)"][held] - 0.5
    figures["vcm_rst_mv"] = 1e3 * float(vcm[np.argmax(np.abs(vcm))])
    return figures


def step(session, run, codes, amplitude):
    """The change with RST falling on a rising zero crossing of the heating: BPO's first
    whole cycle after it against the phase's rest."""
    tones(session, SENSOR, amplitude)
    release = math.ceil((START_S + HOLD_S) * TONE_HZ - 1e-9) / TONE_HZ
    record = change_record(session, codes, release, AFTER_S)
    figures = settling(record, "zero", falls(record, "v(rst)"), falls(record, RSTI), run)
    return {"step_mv": abs(figures["zero_first_mv"]), "step_signed_mv": figures["zero_first_mv"]}


def reset_end(session, uic):
    """A scout record with the tone off: when the internal reset ends after the event at
    START_S. The power-on hold's timers do not see the tone, so the real record, shifted,
    ends its reset the same time after the event."""
    record = transient(session, START_S + SCOUT_S, uic=uic)
    try:
        return falls(record, RSTI, START_S) - START_S
    except modes.ModeError:
        raise ModeBenchError(f"the internal reset did not end within {1e3 * SCOUT_S:g} ms of "
                             "the event") from None


def wakeup(session, run, codes, amplitude, offset, vg_rest):
    """Settled in power-down at sensor 3, its code and SEL = 1; PD falls and RST is held
    1 ms by the tester, and the power-on hold keeps the reset inside until its timers end."""
    high = supply()
    set_code(session, codes[SENSOR], 1)
    set_sensor(session, SENSOR)

    def events(at):
        pin(session, "vpd", high, 0.0, at)
        pulse_pin(session, "vrst", at, at + HOLD_S)

    tones(session, SENSOR, 0.0)
    events(START_S)
    operating_point(session)
    delay = reset_end(session, uic=False)
    release = worst_release(offset, amplitude, START_S + delay)
    events(release - delay)
    tones(session, SENSOR, amplitude)
    operating_point(session)
    record = transient(session, release + AFTER_S)
    release = falls(record, RSTI, START_S)
    figures = settling(record, "wakeup", falls(record, "v(rst)"), release, run)
    figures["wakeup_hold_ms"] = 1e3 * delay
    figures["wakeup_vg_mv"] = vg_error(record, release, vg_rest)
    return figures


def powerup(session, run, codes, amplitude, offset, vg_rest):
    """Every node from 0 V, the supply rising in 10 us with RST and PD low, sensor 3 at its
    code and SEL = 1: the power-on hold parks vg and holds the reset inside."""
    high = supply()
    set_code(session, codes[SENSOR], 1)
    set_sensor(session, SENSOR)
    steady_pin(session, "vpd", 0.0)
    steady_pin(session, "vrst", 0.0)

    def ramp(at):
        session.command(f"alter @vdd[pwl] = [ 0 0 {at!r} 0 {at + RAMP_S!r} {high!r} ]")

    tones(session, SENSOR, 0.0)
    ramp(START_S)
    delay = reset_end(session, uic=True)
    release = worst_release(offset, amplitude, START_S + delay)
    ramp(release - delay)
    tones(session, SENSOR, amplitude)
    record = transient(session, release + AFTER_S, uic=True)
    release = falls(record, RSTI, START_S)
    figures = settling(record, "powerup", release - delay, release, run)
    figures["powerup_hold_ms"] = 1e3 * delay
    figures["powerup_vg_mv"] = vg_error(record, release, vg_rest)
    session.command(f"alter @vdd[pwl] = [ 0 {high!r} 1 {high!r} ]")
    return figures


def long_rest(session, codes, amplitude, offset):
    """The change with a 150 ms record: the settle phase's rest against BPO's rest at the
    record's end (outside CI, for the design notes)."""
    tones(session, SENSOR, amplitude)
    release = worst_release(offset, amplitude, START_S + HOLD_S)
    record = change_record(session, codes, release, REST_RECORD_S)
    release = falls(record, RSTI)
    cycles = modes.cycles(record["time"], record[BPO], release, TONE_HZ)
    short = phase_rest(cycles, release, falls(record, STL, release))
    try:
        final = modes.rest(cycles, LONG_REST_CYCLES, LONG_REST_SPREAD_V)
    except modes.ModeError as error:
        raise ModeBenchError(f"the 150 ms record did not come to rest: {error}") from None
    vcm = float(np.mean(record["v(vcm)"][-round(LONG_REST_CYCLES / TONE_HZ / STEP_S):]))
    return {"rest_phase_vcm_mv": 1e3 * (short - vcm), "rest_long_vcm_mv": 1e3 * (final - vcm),
            "rest_difference_mv": 1e3 * (short - final)}


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModeBenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(arguments):
    bench = "modes"
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run = Path(environment("SIGNOFF_DIR"))
    t_op = float(environment("SIGNOFF_TEMP"))
    corner_run = not os.environ.get("SIGNOFF_SEED")
    supply()
    table = trim.load_table(TABLE)
    k = tomllib.loads(CURVATURE.read_text())["k_v_per_k2"]
    session = start(run, header, netlist, bench)
    session.command(f"option temp={t_op!r}")
    operating_point(session)

    code, st, figures = trim_sensor(session, SENSOR, t_op, k, table)
    codes = {SENSOR: code}
    session.command(f"alter vstep{SENSOR} dc = {OFFSET_V!r}")
    session.command(f"alter @vstep{SENSOR}[pwl] = [ 0 {OFFSET_V!r} 1 {OFFSET_V!r} ]")
    print(f"sensor {SENSOR}: {1e3 * OFFSET_V:g} mV in series with its source (Vstep{SENSOR}), "
          f"its tile 20 K warmer than sensor {FROM_SENSOR}'s, with mismatch")
    amplitude = tone_on(session, SENSOR, st)

    # THE OFFSET AT BPO SETS THE WORST PEAK
    set_code(session, codes[SENSOR], 1)
    set_sensor(session, SENSOR)
    operating_point(session)
    offset = session.value(BPO) - session.value("v(vcm)")
    vg_rest = session.value(VG)
    figures["offset_mv"] = 1e3 * offset
    print(f"BPO - VCM = {1e3 * offset:+.4f} mV at the operating point: each reset ends on the "
          f"tone's {'positive' if (offset >= 0) else 'negative'} peak at SENSE")

    if "--long-rest" in arguments:
        figures.update(long_rest(session, codes, amplitude, offset))
    else:
        figures.update(change(session, run, codes, amplitude, offset))
        figures.update(wakeup(session, run, codes, amplitude, offset, vg_rest))
        figures.update(powerup(session, run, codes, amplitude, offset, vg_rest))
        if corner_run:
            figures.update(step(session, run, codes, amplitude))
    session.close()
    report(figures)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SpiceError, trim.TrimError, lockin.LockinError, modes.ModeError,
            ModeBenchError) as error:
        print(f"mode bench failed: {error}", file=sys.stderr)
        sys.exit(1)
