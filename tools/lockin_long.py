"""Long lock-in records of the Verilog-A model with noise the transient carries (make lockin-long).

The model's white and 1/f sources speak only in .noise, so a transient of the model is
noiseless. Here a seeded trrandom source in series with the temperature input carries
white Gaussian noise whose density equals the model's .noise density at 1 kHz, referred
to the temperature input: sigma = density / sqrt(2 TS) for samples held TS apart.
The noise's breakpoints set the time: a 10 s record took 80 to 110 s at tt. The
0.5 K tone at 1 kHz runs on sensor 0 at its trimmed code; each record is cut into
windows of 0.1, 1 and 10 s, each demodulated by chott/lockin.py, against the same
model's noiseless tone.

For each corner the model comes from `signoff sim signoff/chott.toml model_mc` (block
runs of the transistors at that corner, no mismatch), run into build/lockin_long/CORNER.
Usage: python3 tools/lockin_long.py CSV TXT
"""
import math
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chott import lockin, runlog  # noqa: E402
from chott.spice import Session, SpiceError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SEEDS = (1, 2, 3, 4, 5)
LENGTHS_S = (0.1, 1.0, 10.0)
SETTLE_S = 4e-3
STEP_S = 10e-6         # 100 points a cycle; the noiseless reference shares the step
HOLD_S = 20e-6         # trrandom's hold: each new sample is a breakpoint, so no shorter;
                       # its density at 1 kHz is 2 sigma^2 HOLD_S x sinc^2, 0.13% low
TONE_K = 0.5
TONE_HZ = 1000.0

DECK = """* lockin_long -- the model's 0.5 K tone at 1 kHz on sensor 0, seeded noise on its temperature
.include {card}
Vdd    vdd 0 dc {vdd}
Vvcm   vcm 0 dc 0.5
Vtemp0 temp0 tnoise dc {t_op} sin({t_op} {tone_k} {tone_hz})
Vnoise tnoise 0 dc 0 trrandom(2 {hold} 0 {sigma} 0)
Vtemp  temp 0 dc {t_op}
Vtone  sens_s0 0 dc 0 ac 1
{pins}
Nchott vdd 0 iref vcm temp0 temp temp temp sens_s0 0 0 0 sense0 sense1 sense2 sense3 0 0 0 0
+      d5 d4 d3 d2 d1 d0 sel 0 0 0 0 out refo bpo chott_m
Rload  out 0 10meg
Cload  out 0 10p
Rmeter refo 0 10g
.end
"""


def corner_table():
    limits = tomllib.loads((ROOT / "signoff" / "chott.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def build_model(corner):
    out = ROOT / "build" / "lockin_long" / corner
    command = ["signoff", "sim", "signoff/chott.toml", "model_mc", "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run = out / "spec" / "model_mc" / corner
    log = run / "command.log"
    figures = runlog.figures(log.read_text(), log) if log.exists() else {}
    if result.returncode != 0 or "code_model0" not in figures:
        raise RuntimeError(f"the model bench failed at {corner}: {' '.join(command)}\n"
                           f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return run, figures


def card_values(card):
    values = {}
    for line in card.read_text().splitlines():
        if line.startswith("+ "):
            name, value = line[2:].split("=")
            values[name] = float(value)
    return values


def deck(path, card, vdd, t_op, code, sigma):
    pins = "\n".join(f"Vd{bit}    d{bit} 0 dc {vdd * ((code >> bit) & 1)}" for bit in range(6))
    pins += f"\nVsel   sel 0 dc {vdd}"
    path.write_text(DECK.format(card=card, vdd=vdd, t_op=t_op, tone_k=TONE_K, tone_hz=TONE_HZ,
                                hold=HOLD_S, sigma=sigma, pins=pins))
    return path


def record(session, stop):
    # only OUT is kept: 2 million points a 10 s record
    session.command("save v(out)")
    session.command(f"tran {STEP_S} {stop} 0 {STEP_S}")
    session.command("linearize v(out)")
    t = session.vector("time")
    v = session.vector("v(out)")
    session.command("destroy all")
    return t, v


def windows(t, v, length):
    """Amplitudes of consecutive windows of `length` seconds after the settling time."""
    step = t[1] - t[0]
    per = round(length / step)
    first = next(i for i, value in enumerate(t) if value >= SETTLE_S)
    out = []
    start = first
    while start + per <= len(t):
        out.append(lockin.demodulate(t[start:start + per + 1], v[start:start + per + 1],
                                     TONE_HZ).amplitude)
        start += per
    return out


def main(csv_path, txt_path):
    begin = time.monotonic()
    corners = corner_table()
    csv_lines = ["corner,seed,record_s,window,amplitude_mv,error_pct"]
    summary = []
    failures = 0
    for corner in CORNERS:
        try:
            run, figures = build_model(corner)
            params = card_values(run / "chott_model.inc")
            vdd, t_op = float(corners[corner]["vdd"]), float(corners[corner]["temp"])
            code = int(figures["code_model0"])
            st_op = params["st_0"] + 2 * params["k_0"] * (t_op - params["t0"])
            session = Session(run / "lockin_long.log")
            session.command(f"osdi {run / 'chott.osdi'}")
            # the model's .noise density at 1 kHz, referred to the temperature input
            session.source(deck(run / "lockin_long_clean.sp", run / "chott_model.inc", vdd, t_op,
                                code, 0.0))
            session.command("noise v(out) vtone dec 1 1000 10000")
            plot = session.current_plot()
            spectrum = f"noise{int(plot[5:]) - 1}"
            density_k = session.vector(f"{spectrum}.inoise_spectrum")[0] / abs(st_op)
            t, v = record(session, SETTLE_S + 0.1)
            clean = windows(t, v, 0.1)[0]
            sigma = density_k / math.sqrt(2 * HOLD_S)
            session.source(deck(run / "lockin_long.sp", run / "chott_model.inc", vdd, t_op, code,
                                sigma))
            errors = {length: [] for length in LENGTHS_S}
            for seed in SEEDS:
                session.command(f"setseed {seed}")
                t, v = record(session, SETTLE_S + max(LENGTHS_S))
                for length in LENGTHS_S:
                    for index, amplitude in enumerate(windows(t, v, length)):
                        error = 100 * (amplitude / clean - 1)
                        errors[length].append(error)
                        csv_lines.append(f"{corner},{seed},{length:g},{index},"
                                         f"{1000 * amplitude:.6f},{error:.5f}")
                print(f"{corner} seed {seed}: {time.monotonic() - begin:.0f} s", flush=True)
            session.close()
        except (RuntimeError, SpiceError, lockin.LockinError, KeyError, ValueError) as error:
            failures += 1
            summary.append(f"{corner}: FAILED: {error}")
            continue
        summary.append(f"{corner}: code {code}, noiseless tone {1000 * clean:.4f} mV "
                       f"({2000 * clean:.3f} mV/K), .noise density at 1 kHz "
                       f"{1e3 * density_k:.4f} mK/rtHz, trrandom sigma {1e3 * sigma:.2f} mK "
                       f"held {HOLD_S * 1e6:g} us")
        for length in LENGTHS_S:
            values = errors[length]
            expected = 100 * density_k / math.sqrt(length) / TONE_K
            spread = statistics.stdev(values) if len(values) > 1 else math.nan
            summary.append(f"  {length:>5g} s records: {len(values):3d} windows over {len(SEEDS)} "
                           f"seeds, amplitude error mean {statistics.fmean(values):+.4f}%, "
                           f"sigma {spread:.4f}% (white-noise estimate {expected:.4f}%), "
                           f"worst {max(values, key=abs):+.4f}%")
    Path(csv_path).write_text("\n".join(csv_lines) + "\n")
    header = ["# Generated by tools/lockin_long.py (make lockin-long): the Verilog-A model built",
              "# from block runs at each corner (no mismatch), seeded trrandom at the temperature",
              "# input sized from the model's .noise density at 1 kHz, chott/lockin.py on each window",
              f"wall time: {time.monotonic() - begin:.0f} s, failures: {failures}"]
    Path(txt_path).write_text("\n".join(header + summary) + "\n")
    print("\n".join(header + summary))
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
