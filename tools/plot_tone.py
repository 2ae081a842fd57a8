#!/usr/bin/env python3
"""Plots the trim bench's tone at OUT and its lock-in fit for the datasheet: tone.csv of a run folder to a PNG."""
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from chott import runlog  # noqa: E402
from chott.lockin import demodulate  # noqa: E402
from chott.trim_bench import SETTLE_S, TONE_HZ, TONE_K  # noqa: E402


def main(run, png):
    run = Path(run)
    data = np.loadtxt(run / "tone.csv", delimiter=",", skiprows=1)
    if data.ndim != 2 or len(data) < 100:
        sys.exit(f"plot_tone: {run / 'tone.csv'} holds no tone record")
    try:
        figures = runlog.figures((run / "command.log").read_text(), run / "command.log")
    except runlog.RunLogError as error:
        sys.exit(f"plot_tone: {error}")
    # tone.csv is sensor 0's record
    for name in ("code0", "sens0_mv_per_k"):
        if name not in figures:
            sys.exit(f"plot_tone: {run / 'command.log'} holds no figure {name}")
    time_s, out_v = data[:, 0], data[:, 1]
    # the bench's lock-in window: the record after the settling time
    window = time_s >= SETTLE_S
    fit = demodulate(time_s[window], out_v[window], TONE_HZ)
    time_ms = 1e3 * time_s
    plt.figure(figsize=(6, 3))
    plt.axvspan(0, 1e3 * SETTLE_S, color="0.9", label="settling, not demodulated")
    plt.plot(time_ms, 1e3 * (out_v - fit.dc), linewidth=1, label="OUT - lock-in DC")
    sine = 1e3 * fit.amplitude * np.sin(2 * math.pi * TONE_HZ * time_s[window] + fit.phase_rad)
    plt.plot(time_ms[window], sine, "k--", linewidth=0.8,
             label=f"lock-in fit, {1e3 * fit.amplitude:.2f} mV over {fit.cycles} cycles")
    plt.xlabel("time (ms)")
    plt.ylabel("OUT (mV)")
    peak = 1e3 * np.abs(out_v - fit.dc).max()
    plt.ylim(-1.2 * peak, 1.8 * peak)
    plt.legend(fontsize=7, loc="upper center", ncol=3)
    plt.title(f"{TONE_K} K tone at 1 kHz on sensor 0, tt, code {int(figures['code0'])}: "
              f"{figures['sens0_mv_per_k']:.3f} mV/K: signoff sim trim --corner tt\n"
              "(sensor, mirror, array extracted; band-pass, buffer, mux schematic; drivers on extracted kit cells)", fontsize=8)
    plt.grid(alpha=0.3)
    plt.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    plt.savefig(png, dpi=100)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tone.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
