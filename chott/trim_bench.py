"""Trim bench: the production trim, then the 0.5 K tone at 1 kHz, in one ngspice session."""
import math
import os
import sys
import tomllib
from pathlib import Path

from chott import lockin, trim
from chott.spice import Session, SpiceError

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "chott" / "gain_table.csv"
CURVATURE = ROOT / "chott" / "curvature.toml"
IREF_A = 1e-6       # the bench reference of benches/sources.inc
TONE_K = 0.5
TONE_HZ = 1000.0
TILE_DROP_V = 1e-3   # tile ground 1 mV above VSS at T2 only: the Kelvin reading must cancel it
SETTLE_S = 4e-3
STOP_S = 14e-3
STEP_S = 5e-6         # 200 points a cycle: the trapezoid reads the amplitude 0.008% low

DECK = """* trim -- production trim, then the 0.5 K tone at 1 kHz
.include {header}
.include {netlist}
.include {root}/cells/chott.spice
.option gmin=1e-15
.param code=0 sel=0
.include {root}/benches/sources.inc
Xchott vdd 0 iref vcm sens_s sens_ref d5 d4 d3 d2 d1 d0 sel out chott
Vtile sens_ref 0 dc 0
Vtone sens_s sens_ref dc 0 sin(0 0 {tone_hz})
.end
"""

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trim bench: {name} is not set; run it through signoff")
    return value


def set_code(session, code, select):
    for bit in range(6):
        level = float(os.environ["SIGNOFF_VDD"]) * ((code >> bit) & 1)
        session.command(f"alter vd{bit} dc = {level}")
    session.command(f"alter vsel dc = {float(os.environ['SIGNOFF_VDD']) * select}")


def reading(session):
    out = session.vector("v(out)")
    ref = session.vector("v(sens_ref)")
    return [trim.sense_reading(o, r) for o, r in zip(out, ref)]


def sensor_op(session):
    """V(SENSE) - V(SENS_S) and the sensor current, read through the tone source."""
    session.command("op")
    sense = session.value("v(xchott.xchannel.sense)") - session.value("v(sens_s)")
    return sense, session.value("i(vtone)")


def sensor_st(session, t):
    """Sensor-only ST at t: dV/dT of SENSE less r_sense x dI/dT of the sensor current.

    Also the whole-die slope of the tester's reading, so SEL = 0 as on the tester.
    r_sense comes from two operating points at IREF +-1%, so no device inside the
    drawn sensor is read.
    """
    set_code(session, 0, 0)
    session.command(f"option temp={t}")
    session.command(f"alter iiref dc = {IREF_A * 1.01!r}")
    v_up, i_up = sensor_op(session)
    session.command(f"alter iiref dc = {IREF_A * 0.99!r}")
    v_down, i_down = sensor_op(session)
    session.command(f"alter iiref dc = {IREF_A!r}")
    r_sense = (v_up - v_down) / (i_up - i_down)
    session.command(f"dc temp {t - 1} {t + 1} 1")
    sense = [s - r for s, r in zip(session.vector("v(xchott.xchannel.sense)"), session.vector("v(sens_s)"))]
    current = session.vector("i(vtone)")
    whole = reading(session)
    st_sensor = (sense[2] - sense[0]) / 2.0 - r_sense * (current[2] - current[0]) / 2.0
    st_whole = (whole[2] - whole[0]) / 2.0
    return st_sensor, st_whole, r_sense


def lock_in(session, run, source, offset, amplitude, record=None):
    """Run the tone on the SIN source `source` and demodulate V(OUT): amplitude in V."""
    session.command(f"alter @{source}[sin] = [ {offset!r} {amplitude!r} {TONE_HZ} ]")
    session.command(f"tran {STEP_S} {STOP_S} 0 {STEP_S}")
    session.command("linearize v(out)")
    time = session.vector("time")
    out = session.vector("v(out)")
    window = [index for index, t_s in enumerate(time) if t_s >= SETTLE_S]
    result = lockin.demodulate([time[i] for i in window], [out[i] for i in window], TONE_HZ)
    if record:
        with open(run / record, "w") as output:
            output.write("time_s,out_v\n")
            output.writelines(f"{t_s!r},{v!r}\n" for t_s, v in zip(time, out))
    return result


def tone(session, run, code, st_sensor, t, record=None):
    """Channel sensitivity in mV/K at t for a 0.5 K tone scaled by the sensor-only ST."""
    amplitude = TONE_K * abs(st_sensor)
    set_code(session, code, 1)
    session.command(f"option temp={t}")
    result = lock_in(session, run, "vtone", 0.0, amplitude, record)
    print(f"tone at {t:g} C scaled by the sensor-only ST: {1000 * amplitude:.4f} mV "
          f"= {TONE_K} K x {1000 * abs(st_sensor):.4f} mV/K, in series with SENS_S")
    return 1000 * result.amplitude / TONE_K, result.cycles


def tester_reads(session, sweep="temp"):
    """V(OUT) - V(SENS_REF) with SEL = 0 at T1 and T2, the tile ground 1 mV up at T2.

    sweep is what sets the die temperature: ngspice's temp, or a model's input source.
    """
    set_code(session, 0, 0)
    session.command(f"dc {sweep} {trim.T1_C} {trim.T2_C} {trim.T2_C - trim.T1_C}")
    v1 = reading(session)[0]
    session.command(f"alter vtile dc = {TILE_DROP_V}")
    session.command(f"dc {sweep} {trim.T1_C} {trim.T2_C} {trim.T2_C - trim.T1_C}")
    v2 = reading(session)[-1]
    session.command("alter vtile dc = 0")
    return v1, v2


def start(run, header, netlist, name="trim"):
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    deck = run / f"{name}.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, tone_hz=TONE_HZ))
    os.chdir(run)
    session = Session(run / "ngspice.log")
    session.source(deck)
    return session


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"trim bench: {name} is not finite")
        print(f"{name} = {value:.6g}")


def main(band=False):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run = Path(environment("SIGNOFF_DIR"))
    t_op = float(environment("SIGNOFF_TEMP"))
    environment("SIGNOFF_VDD")

    table = trim.load_table(TABLE)
    k = tomllib.loads(CURVATURE.read_text())["k_v_per_k2"]
    session = start(run, header, netlist)
    session.command(f"option temp={t_op}")
    session.command("op")
    bpo_vcm_mv = 1000 * (session.value("v(xchott.xchannel.bpo)") - session.value("v(vcm)"))
    v1, v2 = tester_reads(session)
    figures = {"bpo_vcm_mv": bpo_vcm_mv, "v1_mv": 1000 * v1, "v2_mv": 1000 * v2}

    if band:
        # one code held over the whole 0..70 C band, checked at both edges
        (edges, code, predicted_worst), = trim.band_codes(trim.T1_C, v1, trim.T2_C, v2, k, table)
        worst = 0.0
        for edge in edges:
            st_sensor, _, _ = sensor_st(session, edge)
            sens, _ = tone(session, run, code, st_sensor, edge)
            figures[f"sens_{edge:g}c_mv_per_k"] = sens
            worst = max(worst, abs(sens / trim.TARGET_MV_PER_K - 1))
        figures["code"] = code
        figures["band_predicted_pct"] = 100 * predicted_worst
        figures["band_worst_pct"] = 100 * worst
        session.close()
        report(figures)
        return

    figures.update(transistor_trim(session, run, t_op, v1, v2, k, table))
    session.close()
    report(figures)


def transistor_trim(session, run, t_op, v1, v2, k, table):
    """The production trim from the tester's reads, then the tone at t_op: figures."""
    result = trim.trim(trim.T1_C, v1, trim.T2_C, v2, t_op, k, table)
    st_sensor, st_whole, r_sense = sensor_st(session, t_op)
    sens, cycles = tone(session, run, result.code, st_sensor, t_op, record="tone.csv")
    return {
        "chord_mv_per_k": -1000 * result.chord_v_per_k,
        "local_mv_per_k": -1000 * result.local_v_per_k,
        "st_whole_mv_per_k": -1000 * st_whole,
        "st_sensor_mv_per_k": -1000 * st_sensor,
        "r_sense_mohm": r_sense / 1e6,
        "code": result.code,
        "predicted_mv_per_k": result.predicted_mv_per_k,
        "tone_k": TONE_K,
        "tone_cycles": cycles,
        "sens_mv_per_k": sens,
    }


if __name__ == "__main__":
    try:
        main(band="--band" in sys.argv[1:])
    except (SpiceError, trim.TrimError, lockin.LockinError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
