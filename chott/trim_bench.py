"""Trim bench: the production trim of the four sensors, then each sensor's 0.5 K tone at
1 kHz, in one ngspice session (one corner, one mismatch draw)."""
import math
import numbers
import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chott import lockin, trim
from chott.spice import Session, SpiceError

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "chott" / "gain_table.csv"
CURVATURE = ROOT / "chott" / "curvature.toml"
SENSORS = range(trim.SENSOR_COUNT)
IREF_A = 1e-6       # the bench reference of benches/sources.inc
TONE_K = 0.5
TONE_HZ = 1000.0
TILE_DROP_V = 1e-3   # every tile ground up at T2 only: the Kelvin reading must cancel it
# 1 ms and 4 cycles read within 0.005% of the 20 to 40 ms of one long record at tt,
# ss_cold and ff_hot; the bench prints the error of the window against its last half
SETTLE_S = 1e-3
CYCLES = 4
STOP_S = SETTLE_S + CYCLES / TONE_HZ
STEP_S = 5e-6         # 200 points a cycle: the trapezoid reads the amplitude 0.008% low
EDGE_S = 5e-9         # the aggressor's rise and fall
# ngspice's defaults, written out: ten times tighter moved the worst sample by 0.0015 mV/K
TOLERANCES = "reltol=1e-3 vntol=1e-6 abstol=1e-12"

DECK = """* trim -- production trim of the four sensors, then each sensor's 0.5 K tone at 1 kHz
.include {header}
.include {netlist}
.include {root}/cells/chott.spice
.option gmin=1e-15 noopiter {solver} {tolerances}
.param code=0 sel=0
.include {root}/benches/sources.inc
.include {root}/benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo chott
.end
"""

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class TrimBenchError(RuntimeError):
    pass


_START = time.monotonic()


def stamp(step):
    print(f"{step}: done at {time.monotonic() - _START:.1f} s")


@dataclass(frozen=True)
class Slope:
    st_sensor: float    # V/K, the mirror's drift taken out
    st_whole: float     # V/K, the whole die warmed
    r_sense: float      # Ohm


@dataclass(frozen=True)
class Tone:
    amplitude: float     # V at OUT, lock-in over the whole window
    cycles: int
    window_error: float  # whole window against its last half, as a share


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trim bench: {name} is not set; run it through signoff")
    return value


def supply():
    return float(environment("SIGNOFF_VDD"))


# WINDOW AND WORST SENSOR

def worst_sensor(errors):
    """The sensor whose error lies furthest from zero, either side: (sensor, error).

    errors maps every sensor 0..3 to a relative error (sens / 80 - 1, model / transistor
    - 1, ...). A missing sensor or a value that is not a finite number raises.
    """
    if not isinstance(errors, dict):
        raise TrimBenchError(
            f"errors must map each sensor to a number, not {type(errors).__name__}")
    missing = [sensor for sensor in SENSORS if sensor not in errors]
    extra = [sensor for sensor in errors if sensor not in SENSORS]
    if missing or extra:
        raise TrimBenchError(
            f"errors must be given for sensors 0 to {len(SENSORS) - 1} exactly: "
            f"missing {missing}, unknown {extra}")
    for sensor in SENSORS:
        value = errors[sensor]
        if (not isinstance(value, numbers.Real) or isinstance(value, bool)
                or not math.isfinite(value)):
            raise TrimBenchError(f"sensor {sensor}: error {value!r} is not a finite number")
    # ties go to the lower sensor
    sensor = max(SENSORS, key=lambda index: (abs(errors[index]), -index))
    return sensor, errors[sensor]


def window_lockin(time, out, settle_s=SETTLE_S, f_hz=TONE_HZ):
    """Lock-in of the record after settle_s, and the error of that window against its
    own last half: a window still settling reads differently from its later part.
    Returns Tone (amplitude over the whole window)."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if time.shape != out.shape or time.ndim != 1:
        raise lockin.LockinError(
            f"Time and OUT must be 1-D records of equal length, got {time.shape} and {out.shape}")
    if time.size == 0 or not np.isfinite(time).all() or time[-1] <= settle_s:
        raise lockin.LockinError(f"The record does not reach past the settling time of "
                                 f"{settle_s * 1e3:g} ms")
    # a millionth of a cycle of slack: the grid point at settle_s may fall a hair after it
    window = time >= settle_s - 1e-6 / f_hz
    whole = lockin.demodulate(time[window], out[window], f_hz)
    if whole.cycles < 2 * lockin.MIN_CYCLES:
        raise lockin.LockinError(
            f"The window after {settle_s * 1e3:g} ms holds {whole.cycles} cycles: its error "
            f"against its last half needs at least {2 * lockin.MIN_CYCLES}")
    # a hair over half the cycles, so that the lock-in keeps exactly that many
    last = time >= time[-1] - (whole.cycles // 2 + 0.01) / f_hz
    half = lockin.demodulate(time[last], out[last], f_hz)
    return Tone(amplitude=whole.amplitude, cycles=whole.cycles,
                window_error=whole.amplitude / half.amplitude - 1.0)


# SESSION

def start(run, header, netlist, name="trim", solver="klu"):
    """The channel's session. solver is the matrix option: KLU, or sparse where a noise
    analysis follows (ngspice has no noise with KLU)."""
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    deck = run / f"{name}.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, solver=solver,
                               tolerances=TOLERANCES))
    os.chdir(run)
    session = Session(run / "ngspice.log")
    session.source(deck)
    return session


def set_code(session, code, select):
    for bit in range(6):
        session.command(f"alter vd{bit} dc = {supply() * ((code >> bit) & 1)!r}")
    session.command(f"alter vsel dc = {supply() * select!r}")


def set_sensor(session, sensor):
    session.command(f"alter vss1 dc = {supply() * ((sensor >> 1) & 1)!r}")
    session.command(f"alter vss0 dc = {supply() * (sensor & 1)!r}")


def die_temperature(session, t):
    session.command(f"option temp={t!r}")


# TESTER'S READS

def read_sensors(session, t, die=die_temperature):
    """V(OUT) and V(REFO) of each sensor at t: one DC sweep of SS0 inside SS1."""
    die(session, t)
    level = supply()
    session.command(f"dc vss0 0 {level!r} {level!r} vss1 0 {level!r} {level!r}")
    out, refo = session.vector("v(out)"), session.vector("v(refo)")
    if len(out) != len(SENSORS) or len(refo) != len(SENSORS):
        raise TrimBenchError(f"the sweep over SS returned {len(out)} points, not {len(SENSORS)}")
    return [trim.Reading(v_out=o, v_refo=r) for o, r in zip(out, refo)]


def tester_reads(session, die=die_temperature):
    """Each sensor's V(OUT) and V(REFO) with SEL = 0 at T1 and T2, every tile ground
    TILE_DROP_V up at T2. die sets the die temperature: ngspice's, or a model's input."""
    set_code(session, 0, 0)
    first = read_sensors(session, trim.T1_C, die)
    for sensor in SENSORS:
        session.command(f"alter vtile{sensor} dc = {TILE_DROP_V!r}")
    second = read_sensors(session, trim.T2_C, die)
    for sensor in SENSORS:
        session.command(f"alter vtile{sensor} dc = 0")
    stamp("tester's reads")
    return {sensor: (first[sensor], second[sensor]) for sensor in SENSORS}


def reading_figures(readings, suffix=""):
    figures = {}
    for sensor, pair in readings.items():
        for reading, t in zip(pair, (trim.T1_C, trim.T2_C)):
            figures[f"read{sensor}_{t:g}c{suffix}_mv"] = 1000 * (reading.v_out - reading.v_refo)
        figures[f"refo{sensor}_{trim.T2_C:g}c{suffix}_mv"] = 1000 * pair[1].v_refo
    return figures


def trim_all(readings, t_op, k, table):
    """The production trim of the four sensors; a refused sensor fails the bench."""
    codes, refused = trim.trim_sensors(readings, t_op, k, table)
    if refused:
        for sensor in sorted(refused):
            print(f"refused: {refused[sensor]}")
        raise TrimBenchError(
            "; ".join(refused[sensor] for sensor in sorted(refused))
            + ": a working chip must trim all four sensors")
    return codes


# SENSOR-ONLY SLOPE

def sensor_points(session):
    """V(SENSE_i) - V(SENS_S_i) and the sensor current of every sensor, from one operating point."""
    session.command("op")
    return [(session.value(f"v(sense_t{sensor})") - session.value(f"v(sens_s{sensor})"),
             session.value(f"i(vtone{sensor})")) for sensor in SENSORS]


def sensor_slopes(session, t):
    """Sensor-only ST, whole-die slope and r_sense of every sensor at t.

    Every sensor is biased at once, so one IREF +-1% pair of operating points gives each
    r_sense and one +-1 K sweep each slope; ST less r_sense x dI/dT takes out the mirror's
    drift, which the 1 kHz tone does not carry. No device inside a drawn cell is read.
    """
    set_code(session, 0, 0)
    die_temperature(session, t)
    session.command(f"alter iiref dc = {IREF_A * 1.01!r}")
    up = sensor_points(session)
    session.command(f"alter iiref dc = {IREF_A * 0.99!r}")
    down = sensor_points(session)
    session.command(f"alter iiref dc = {IREF_A!r}")
    session.command(f"dc temp {t - 1!r} {t + 1!r} 2")
    slopes = []
    for sensor in SENSORS:
        (v_up, i_up), (v_down, i_down) = up[sensor], down[sensor]
        r_sense = (v_up - v_down) / (i_up - i_down)
        sense = [s - r for s, r in zip(session.vector(f"v(sense_t{sensor})"),
                                       session.vector(f"v(sens_s{sensor})"))]
        current = session.vector(f"i(vtone{sensor})")
        if len(sense) != 2:
            raise TrimBenchError(f"the +-1 K sweep returned {len(sense)} points, not 2")
        st_whole = (sense[1] - sense[0]) / 2.0
        slopes.append(Slope(st_sensor=st_whole - r_sense * (current[1] - current[0]) / 2.0,
                            st_whole=st_whole, r_sense=r_sense))
    stamp(f"sensor slopes at {t:g} C")
    return slopes


# TONE

def lock_in(session, run, source, offset, amplitude, aggressor=None, record=None):
    """The tone on the SIN source `source`, V(OUT) demodulated: Tone.

    aggressor names a source driven as a full-swing square wave, high while the tone's
    sine is positive. Both sources are quiet again afterwards.
    """
    period = 1.0 / TONE_HZ
    session.command(f"alter @{source}[sin] = [ {offset!r} {amplitude!r} {TONE_HZ!r} ]")
    if aggressor:
        session.command(f"alter @{aggressor}[pulse] = [ 0 {supply()!r} 0 {EDGE_S!r} {EDGE_S!r} "
                        f"{period / 2 - EDGE_S!r} {period!r} ]")
    try:
        session.command(f"tran {STEP_S!r} {STOP_S!r} 0 {STEP_S!r}")
        session.command("linearize v(out)")
        time = session.vector("time")
        out = session.vector("v(out)")
    finally:
        session.command(f"alter @{source}[sin] = [ {offset!r} 0 {TONE_HZ!r} ]")
        if aggressor:
            session.command(f"alter @{aggressor}[pulse] = [ 0 0 0 {EDGE_S!r} {EDGE_S!r} "
                            f"{period / 2 - EDGE_S!r} {period!r} ]")
    if record:
        with open(run / record, "w") as output:
            output.write("time_s,out_v\n")
            output.writelines(f"{t_s!r},{v!r}\n" for t_s, v in zip(time, out))
    return window_lockin(time, out)


def sensor_tone(session, run, sensor, code, st_sensor, t, record=None):
    """Channel sensitivity in mV/K of one sensor at t: its 0.5 K tone scaled by its
    sensor-only ST on Vtone_i, its line's aggressor switching in phase. Tone."""
    # the tone is ST x dT: negative ST, so SENSE falls as the tile heats and its
    # aggressor rises
    amplitude = TONE_K * st_sensor
    set_code(session, code, 1)
    set_sensor(session, sensor)
    die_temperature(session, t)
    result = lock_in(session, run, f"vtone{sensor}", 0.0, amplitude,
                     aggressor=f"vagg{sensor}", record=record)
    print(f"sensor {sensor} tone at {t:g} C scaled by its sensor-only ST: "
          f"{1000 * abs(amplitude):.4f} mV = {TONE_K} K x {1000 * abs(st_sensor):.4f} mV/K, "
          f"on Vtone{sensor}; Vagg{sensor} 0 to {supply():g} V in phase, "
          "through the line's 0.04 fF")
    stamp(f"sensor {sensor} tone")
    return result


def sens_mv_per_k(tone):
    return 1000 * tone.amplitude / TONE_K


# BENCHES

def transistor_trim(session, run, t_op, readings, k, table, slopes=None):
    """The production trim of every sensor, then each sensor's tone at t_op; slopes are
    sensor_slopes at t_op when already read.

    Returns (figures, {sensor: sensitivity in mV/K}).
    """
    codes = trim_all(readings, t_op, k, table)
    slopes = slopes or sensor_slopes(session, t_op)
    figures, sens, window = {}, {}, {}
    for sensor in SENSORS:
        result, slope = codes[sensor], slopes[sensor]
        tone = sensor_tone(session, run, sensor, result.code, slope.st_sensor, t_op,
                           record="tone.csv" if sensor == 0 else None)
        sens[sensor] = sens_mv_per_k(tone)
        window[sensor] = tone.window_error
        figures.update({
            f"code{sensor}": result.code,
            f"chord{sensor}_mv_per_k": -1000 * result.chord_v_per_k,
            f"local{sensor}_mv_per_k": -1000 * result.local_v_per_k,
            f"st_sensor{sensor}_mv_per_k": -1000 * slope.st_sensor,
            f"st_whole{sensor}_mv_per_k": -1000 * slope.st_whole,
            f"r_sense{sensor}_mohm": slope.r_sense / 1e6,
            f"predicted{sensor}_mv_per_k": result.predicted_mv_per_k,
            f"window{sensor}_err_pct": 100 * tone.window_error,
            f"sens{sensor}_mv_per_k": sens[sensor],
        })
    worst, _ = worst_sensor({sensor: sens[sensor] / trim.TARGET_MV_PER_K - 1 for sensor in SENSORS})
    _, window_worst = worst_sensor(window)
    figures.update({
        "tone_k": TONE_K,
        "tone_settle_ms": 1000 * SETTLE_S,
        "tone_cycles": tone.cycles,
        "window_err_pct": 100 * window_worst,
        "worst_sensor": worst,
        "sens_mv_per_k": sens[worst],
    })
    return figures, sens


def band_trim(session, run, t_op, readings, k, table):
    """One code per sensor held over the 0..70 C band, each sensor's tone at both edges."""
    # a refused sensor fails here as in the trim
    trim_all(readings, t_op, k, table)
    picks = {}
    for sensor in SENSORS:
        v1, v2 = (trim.sense_reading(r.v_out, r.v_refo) for r in readings[sensor])
        (_, code, predicted), = trim.band_codes(trim.T1_C, v1, trim.T2_C, v2, k, table)
        picks[sensor] = (code, predicted)
    figures = {}
    errors = {sensor: [] for sensor in SENSORS}
    window = {sensor: [] for sensor in SENSORS}
    for edge in (trim.T1_C, trim.T2_C):
        slopes = sensor_slopes(session, edge)
        for sensor in SENSORS:
            tone = sensor_tone(session, run, sensor, picks[sensor][0],
                               slopes[sensor].st_sensor, edge)
            sens = sens_mv_per_k(tone)
            figures[f"sens{sensor}_{edge:g}c_mv_per_k"] = sens
            errors[sensor].append(sens / trim.TARGET_MV_PER_K - 1)
            window[sensor].append(tone.window_error)
    band = {sensor: max(errors[sensor], key=abs) for sensor in SENSORS}
    _, window_worst = worst_sensor({sensor: max(window[sensor], key=abs) for sensor in SENSORS})
    figures["window_err_pct"] = 100 * window_worst
    for sensor in SENSORS:
        figures[f"band_code{sensor}"] = picks[sensor][0]
        figures[f"band_predicted{sensor}_pct"] = 100 * picks[sensor][1]
        figures[f"band{sensor}_pct"] = 100 * abs(band[sensor])
    worst, error = worst_sensor(band)
    figures["band_worst_sensor"] = worst
    figures["band_worst_pct"] = 100 * abs(error)
    return figures


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise TrimBenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(band=False):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run = Path(environment("SIGNOFF_DIR"))
    t_op = float(environment("SIGNOFF_TEMP"))
    supply()

    table = trim.load_table(TABLE)
    k = tomllib.loads(CURVATURE.read_text())["k_v_per_k2"]
    session = start(run, header, netlist)
    die_temperature(session, t_op)
    session.command("op")
    bpo = session.value("v(xchott.xchannel.bpo)")
    figures = {"bpo_vcm_mv": 1000 * (bpo - session.value("v(vcm)"))}
    readings = tester_reads(session)
    figures.update(reading_figures(readings))
    if band:
        figures.update(band_trim(session, run, t_op, readings, k, table))
    else:
        figures.update(transistor_trim(session, run, t_op, readings, k, table)[0])
    session.close()
    report(figures)


if __name__ == "__main__":
    try:
        main(band="--band" in sys.argv[1:])
    except (SpiceError, trim.TrimError, lockin.LockinError, TrimBenchError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
