"""Heating onset: the wait after the tester starts toggling tile 0 before the tone at OUT can
be read, in one ngspice session with the production trim of sensor 0."""
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from chott import lockin, modes, trim
from chott.mode_bench import (ModeBenchError, operating_point, set_code, set_sensor, start,
                              tone_on, trim_sensor)
from chott.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "chott" / "gain_table.csv"
CURVATURE = ROOT / "chott" / "curvature.toml"
SENSOR = 0
TONE_K = 0.5
TONE_HZ = 1000.0
STEP_S = 5e-6            # 200 points a cycle, as the mode benches
STEP_K = 1.0             # the tile's own heating, at once
RISE_K = 1.0             # the die's heating, on its time constant
RISE_TAU_S = 20e-3
HEAT_EDGE_S = STEP_S
HEAT_POINT_S = 1e-3      # the PWL stays within 0.3 mK of the exponential
# the tone alone: at ss_cold its rest came within 0.03 mV of a 400 ms record's, though
# modes.rest already accepts a 10 ms record, 13 mV short of it
REST_RECORD_S = 150e-3
# the heating: 7 mK short of its end at 100 ms, 0.5 mV at BPO before the band-pass
ONSET_RECORD_S = 100e-3
BAND_V = 20e-3
TOLERANCE = 0.01
REST_CYCLES = 10
REST_SPREAD_V = 2e-3
TONE_CYCLES = 20
BPO = "v(xchott.xchannel.bpo)"
VN = "v(xchott.vn)"
VP = "v(xchott.xchannel.vp)"
SIGNALS = ("time", BPO, "v(out)", "v(vcm)", VN, VP)


class OnsetError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"onset bench: {name} is not set; run it through signoff")
    return value


# HEATING

def heating(st, stop_s):
    """PWL points (s, V) of the heating on the tile's step source: STEP_K at once, then
    RISE_K x (1 - exp(-t / RISE_TAU_S)), every kelvin times st."""
    if not (math.isfinite(st) and st < 0):
        raise OnsetError(f"ST is {1e3 * st:+.4g} mV/K: the sensor's voltage must fall as its "
                         "tile heats, so the sign or the temperatures look swapped")
    if not (math.isfinite(stop_s) and stop_s >= HEAT_POINT_S):
        raise OnsetError(f"A heating record of {stop_s!r} s is shorter than one PWL point")
    count = math.floor(stop_s / HEAT_POINT_S * (1 + 1e-9))
    times = [HEAT_EDGE_S] + [k * HEAT_POINT_S for k in range(1, count + 1)]
    return [(0.0, 0.0)] + [(t, st * (STEP_K + RISE_K * (1 - math.exp(-t / RISE_TAU_S))))
                           for t in times]


def heat_on(session, st, stop_s):
    points = heating(st, stop_s)
    text = " ".join(f"{t!r} {v!r}" for t, v in points)
    session.command(f"alter @vstep{SENSOR}[pwl] = [ {text} ]")
    print(f"heating: {STEP_K:g} K at once and {RISE_K:g} K x (1 - exp(-t / "
          f"{1e3 * RISE_TAU_S:g} ms)) from t0 = 0, x {1e3 * abs(st):.4f} mV/K (sensor-only "
          f"ST, this run) on Vstep{SENSOR}, SENSE falling; {len(points)} PWL points")


# RECORDS AND MEASUREMENT

def record(session, stop_s):
    session.command(f"tran {STEP_S!r} {stop_s!r} 0 {STEP_S!r}")
    session.command(f"linearize {' '.join(SIGNALS[1:])}")
    return {name: np.array(session.vector(name)) for name in SIGNALS}


def steady_state(t, bpo, out):
    """BPO's rest and the settled tone at OUT from the end of a record with the tone alone:
    (rest, settled amplitude, BPO's one-cycle averages, the tone's)."""
    bpo_cycles = modes.cycles(t, bpo, t[0], TONE_HZ)
    out_cycles = modes.cycles(t, out, t[0], TONE_HZ)
    rest = modes.rest(bpo_cycles, REST_CYCLES, REST_SPREAD_V)
    if len(out_cycles) < TONE_CYCLES:
        raise modes.ModeError(f"The tone record holds {len(out_cycles)} cycles, under the "
                              f"{TONE_CYCLES} that its settled tone is taken from")
    step = float(np.median(np.diff(t)))
    tail = t >= out_cycles[-TONE_CYCLES].start - 0.5 * step
    settled = lockin.demodulate(t[tail], out[tail], TONE_HZ).amplitude
    return rest, settled, bpo_cycles, out_cycles


def onset(t, bpo, out, t0, rest, settled):
    """Times after t0 (ms) at which BPO's one-cycle average stays within BAND_V of rest and
    the tone's one-cycle amplitude within TOLERANCE of settled, and the worst of the two."""
    bpo_cycles = modes.cycles(t, bpo, t0, TONE_HZ)
    out_cycles = modes.cycles(t, out, t0, TONE_HZ)
    settle = 1e3 * modes.settle_time(bpo_cycles, rest, BAND_V)
    tone = 1e3 * modes.tone_time(out_cycles, settled, TOLERANCE)
    figures = {
        "onset_step_mv": 1e3 * modes.step(bpo_cycles, rest),
        "onset_peak_mv": 1e3 * max((c.average - rest for c in bpo_cycles), key=abs),
        "onset_settle_ms": settle,
        "onset_tone_ms": tone,
        "onset_wait_ms": max(settle, tone),
    }
    return figures, bpo_cycles, out_cycles


def write_cycles(path, t0, bpo_cycles, out_cycles):
    with open(path, "w") as output:
        output.write("cycle_start_ms,bpo_average_mv,out_amplitude_mv\n")
        output.writelines(f"{1e3 * (b.start - t0):.3f},{1e3 * b.average:.4f},"
                          f"{1e3 * o.amplitude:.5f}\n" for b, o in zip(bpo_cycles, out_cycles))


def end_value(rec, name, cycles=REST_CYCLES):
    """Mean of a signal over the record's last cycles."""
    t = rec["time"]
    step = float(np.median(np.diff(t)))
    return float(np.mean(rec[name][t > t[-1] - cycles / TONE_HZ + 0.5 * step]))


# BENCH

def bench(session, run, t_op, k, table):
    code, st, figures = trim_sensor(session, SENSOR, t_op, k, table)

    # THE TESTER'S STATE: sensor 0 at its code, SEL = 1, settled, tile idle
    set_code(session, code, 1)
    set_sensor(session, SENSOR)
    operating_point(session)
    figures["bpo_start_vcm_mv"] = 1e3 * (session.value(BPO) - session.value("v(vcm)"))
    tone_on(session, SENSOR, st)

    # Rest is the end of a record of the tone alone, long enough to settle the tone's
    # rectified offset, so what is left of the die's heating never enters it. Both records'
    # ends are printed against VCM and across the OTA's inputs, so a railed end shows.
    steady = record(session, REST_RECORD_S)
    rest, settled, bpo_cycles, out_cycles = steady_state(steady["time"], steady[BPO],
                                                         steady["v(out)"])
    write_cycles(run / "tone_alone.csv", 0.0, bpo_cycles, out_cycles)
    figures["rest_vcm_mv"] = 1e3 * (rest - end_value(steady, "v(vcm)"))
    figures["rest_end_vn_vp_mv"] = 1e3 * (end_value(steady, VN) - end_value(steady, VP))
    figures["tone_settled_mv"] = 1e3 * settled
    figures["sens_settled_mv_per_k"] = 1e3 * settled / TONE_K

    # TOGGLING STARTS AT t0 = 0: THE TONE AND THE HEATING
    heat_on(session, st, ONSET_RECORD_S)
    heated = record(session, ONSET_RECORD_S)
    onset_figures, bpo_cycles, out_cycles = onset(heated["time"], heated[BPO],
                                                  heated["v(out)"], 0.0, rest, settled)
    write_cycles(run / "onset.csv", 0.0, bpo_cycles, out_cycles)
    figures["end_bpo_vcm_mv"] = 1e3 * (end_value(heated, BPO) - end_value(heated, "v(vcm)"))
    figures["end_bpo_rest_mv"] = 1e3 * (end_value(heated, BPO) - rest)
    figures["end_vn_vp_mv"] = 1e3 * (end_value(heated, VN) - end_value(heated, VP))
    figures.update(onset_figures)
    return figures


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise OnsetError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run = Path(environment("SIGNOFF_DIR"))
    t_op = float(environment("SIGNOFF_TEMP"))
    environment("SIGNOFF_VDD")
    table = trim.load_table(TABLE)
    k = tomllib.loads(CURVATURE.read_text())["k_v_per_k2"]
    session = start(run, header, netlist, "onset")
    session.command(f"option temp={t_op!r}")
    operating_point(session)
    figures = bench(session, run, t_op, k, table)
    session.close()
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.TrimError, lockin.LockinError, modes.ModeError,
            ModeBenchError, OnsetError) as error:
        print(f"onset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
