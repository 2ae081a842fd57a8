#!/usr/bin/env python3
"""Draws the datasheet's curves (make plots) from the run folders of signoff sim at tt.

    plot_datasheet.py st RUN PNG              |ST| and residual, benches/st.sp
    plot_datasheet.py gain RUN PNG PNG        1 kHz gain per code and the responses, benches/gain.sp
    plot_datasheet.py noise RUN PNG           input-referred density, benches/noise.sp
    plot_datasheet.py mc CSV PNG              trimmed sensitivity of the model's draws (make model-mc)

Each title names the run; the figures in it are the ones the bench printed.
"""
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from chott import runlog  # noqa: E402

CODES = 64
GAIN_LOW = 40.0
GAIN_HIGH = 80.0
TARGET_MV_PER_K = 80.0
SENS_TOLERANCE = 0.015
NOISE_BAND_HZ = (500.0, 2000.0)
MC_COLUMNS = ["sample", "sens_mv_per_k", "code", "status"]
CORE = "sensor, mirror, array extracted; mux, band-pass, buffer schematic; drivers on extracted kit cells"
DPI = 100


class PlotError(ValueError):
    pass


def figures(log):
    """The 'name = number' lines a bench printed into its run.log."""
    log = Path(log)
    if not log.exists():
        raise PlotError(f"{log} is missing: the bench has not run into this folder")
    try:
        return runlog.figures(log.read_text(), log)
    except runlog.RunLogError as error:
        raise PlotError(str(error)) from None


def figure(found, name, log):
    if name not in found:
        raise PlotError(f"{log} holds no figure {name}")
    value = found[name]
    if not math.isfinite(value):
        raise PlotError(f"{log}: {name} is {value}, not a finite number")
    return value


def columns(path, names, min_rows=3):
    """A wrdata table with one scale and named vectors (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing: the bench wrote no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][1:] != names:
        header = " ".join(lines[0]) if lines else "nothing"
        raise PlotError(f"{path}: header reads {header!r}, expected a scale and {' '.join(names)}")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names) + 1:
            raise PlotError(f"{path} line {number}: {len(row)} columns, expected {len(names) + 1}")
    if len(lines) - 1 < min_rows:
        raise PlotError(f"{path}: {len(lines) - 1} rows, expected at least {min_rows}")
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise PlotError(f"{path}: a row is not numbers") from None
    if not np.isfinite(data).all():
        raise PlotError(f"{path}: a value is not finite")
    return data


def per_code(found, prefix, log):
    return np.array([figure(found, f"{prefix}{code}", log) for code in range(CODES)])


def mc_draws(csv):
    """Trimmed sensitivities of the draws marked ok, and the failed draws with their reasons."""
    csv = Path(csv)
    if not csv.exists():
        raise PlotError(f"{csv} is missing: run make model-mc first; the histogram of the "
                        "model's trimmed sensitivity is not drawn")
    lines = [line.strip() for line in csv.read_text().splitlines() if line.strip()]
    if not lines or [field.strip() for field in lines[0].split(",")] != MC_COLUMNS:
        raise PlotError(f"{csv}: the header should read {','.join(MC_COLUMNS)}")
    sens, failed, samples = [], [], set()
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(MC_COLUMNS):
            raise PlotError(f"{csv} line {number}: expected {len(MC_COLUMNS)} fields, got {line!r}")
        sample, value, _code, status = fields
        if sample in samples:
            raise PlotError(f"{csv} line {number}: sample {sample} is listed twice")
        samples.add(sample)
        if not status:
            raise PlotError(f"{csv} line {number}: the status is empty")
        if status != "ok":
            failed.append((sample, status))
            continue
        try:
            value = float(value)
        except ValueError:
            raise PlotError(f"{csv} line {number}: sensitivity {value!r} is not a number") from None
        if not math.isfinite(value) or value <= 0.0:
            raise PlotError(f"{csv} line {number}: sensitivity {value} mV/K is not a finite positive number")
        sens.append(value)
    if not sens:
        raise PlotError(f"{csv}: no draw has status ok, so there is nothing to draw")
    return np.array(sens), failed


def mc_summary(sens):
    """Mean, sample sigma and the worst deviation from 80 mV/K in per cent, signed."""
    worst = sens[np.argmax(np.abs(sens / TARGET_MV_PER_K - 1.0))]
    sigma = float(np.std(sens, ddof=1)) if sens.size > 1 else 0.0
    return float(np.mean(sens)), sigma, 100.0 * (worst / TARGET_MV_PER_K - 1.0)


def _save(fig, png):
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(png, dpi=DPI)
    plt.close(fig)
    print(f"wrote {png}")


def _title(axis, what, bench=None):
    """What the plot shows, then the run: bench at tt and which cells are extracted."""
    run = f"\nsignoff sim {bench} --corner tt\n{CORE}" if bench else ""
    axis.set_title(what + run, fontsize=7.5)


def plot_st(run, png):
    run = Path(run)
    log = run / "run.log"
    found = figures(log)
    st = figure(found, "st_mv_per_k", log)
    nonlin = figure(found, "nonlin_pct", log)
    data = columns(run / "st_sweep.txt", ["sense_mv", "st_local_mv_per_k", "resid_uv"], min_rows=29)
    temp = data[:, 0]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(temp, data[:, 2], label="local |dV/dT|")
    top.axhline(st, color="k", linestyle="--", linewidth=1, label=f"least-squares line, {st:.4f} mV/K")
    top.set_ylabel("|ST| (mV/K)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    _title(top, "slope of the sense voltage V(SENSE) - V(SENS_S), 0 to 70 C", "st")
    bottom.plot(temp, data[:, 3], color="tab:red")
    bottom.set_ylabel("residual (uV)")
    bottom.set_xlabel("temperature (C)")
    bottom.grid(alpha=0.3)
    _title(bottom, f"residual from the line: nonlinearity {nonlin:.4f}% of span")
    _save(fig, png)


def plot_gain(run, png, response_png):
    run = Path(run)
    log = run / "run.log"
    found = figures(log)
    bpf = per_code(found, "bpf_gain_code", log)
    tone = per_code(found, "tone_gain_code", log)
    low = figure(found, "gain_code0", log)
    high = figure(found, "gain_code63", log)
    step = figure(found, "step_max_pct", log)
    codes = np.arange(CODES)
    fig, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(codes, bpf, ".-", markersize=4, label="V(BPO)/V(SENSE)")
    axis.plot(codes, tone, ".", markersize=3, label="V(OUT)/V(tone), sense pole and buffer in")
    for end in (GAIN_LOW, GAIN_HIGH):
        axis.axhline(end, color="k", linestyle="--", linewidth=0.8)
    axis.annotate(f"code 0: {low:.3f} (at most 40)", (0, low), xytext=(14, low + 1.5), fontsize=8,
                  arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    axis.annotate(f"code 63: {high:.3f} (at least 80)", (63, high), xytext=(40, high - 25), fontsize=8,
                  arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    axis.set_xlabel("code D5..D0")
    axis.set_ylabel("gain at 1 kHz")
    axis.set_xlim(-1, 64)
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3)
    _title(axis, f"closed-loop gain at 1 kHz against code, largest step {step:.4f}%", "gain")
    _save(fig, png)

    pole = figure(found, "sense_pole_khz", log)
    fig, axis = plt.subplots(figsize=(6, 3.4))
    for code, colour in ((0, "tab:blue"), (63, "tab:orange")):
        data = columns(run / f"response_code{code}.txt", ["bpf_mag", "out_mag"], min_rows=100)
        axis.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), color=colour,
                      label=f"code {code}, V(BPO)/V(SENSE)")
        axis.semilogx(data[:, 0], 20 * np.log10(data[:, 2]), color=colour, linestyle=":",
                      label=f"code {code}, V(OUT)/V(tone)")
    axis.axvline(1e3, color="k", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(0, 45)
    axis.legend(fontsize=7, loc="lower center")
    axis.grid(alpha=0.3, which="both")
    _title(axis, f"band-pass response at codes 0 and 63, sense pole {pole:.1f} kHz at code 63", "gain")
    _save(fig, response_png)


def plot_noise(run, png):
    run = Path(run)
    log = run / "run.log"
    found = figures(log)
    # the density files are sensor 0's
    totals = {code: figure(found, f"noise0_code{code}_mk", log) for code in (0, 63)}
    st = figure(found, "st_sensor0_mv_per_k", log)
    fig, axis = plt.subplots(figsize=(6, 3.4))
    for code in (0, 63):
        data = columns(run / f"noise_code{code}.txt", ["density_mk"], min_rows=20)
        axis.loglog(data[:, 0], data[:, 1],
                    label=f"code {code}: {totals[code]:.2f} mK rms over 0.5 to 2 kHz")
    axis.axvspan(*NOISE_BAND_HZ, color="0.85", label="0.5 to 2 kHz, the noise row's band")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (mK/rtHz)")
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_yticks([0.2, 0.3, 0.5, 1, 2])
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    _title(axis, f"noise at OUT referred to sensor 0's tone source, over its ST {st:.4f} mV/K", "noise")
    _save(fig, png)


def plot_mc(csv, png):
    sens, failed = mc_draws(csv)
    mean, sigma, worst = mc_summary(sens)
    fig, axis = plt.subplots(figsize=(6, 3.4))
    axis.hist(sens, bins=25, color="tab:blue")
    for number, edge in enumerate((1 - SENS_TOLERANCE, 1 + SENS_TOLERANCE)):
        axis.axvline(TARGET_MV_PER_K * edge, color="k", linestyle="--", linewidth=0.8,
                     label="80 mV/K +-1.5%" if number == 0 else None)
    axis.set_xlabel("trimmed sensitivity (mV/K)")
    axis.set_ylabel("draws")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    note = f"; {len(failed)} failed draws, not drawn" if failed else ""
    _title(axis, f"trimmed sensitivity of {sens.size} mismatch draws: mean {mean:.3f}, "
                 f"sigma {sigma:.3f} mV/K, worst {worst:+.2f}%\n"
                 f"Verilog-A model, make model-mc ({csv}){note}")
    _save(fig, png)
    for sample, status in failed:
        print(f"plot_datasheet: draw {sample} failed: {status}")


def main(argv):
    plots = {"st": (plot_st, 2), "gain": (plot_gain, 3), "noise": (plot_noise, 2), "mc": (plot_mc, 2)}
    if not argv or argv[0] not in plots or len(argv) - 1 != plots[argv[0]][1]:
        sys.exit(__doc__)
    function, _ = plots[argv[0]]
    try:
        function(*argv[1:])
    except PlotError as error:
        sys.exit(f"plot_datasheet {argv[0]}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
