#!/usr/bin/env python3
"""Plots the trim bench's tone at OUT for the datasheet: tone.csv of a run folder to a PNG."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(run, png):
    run = Path(run)
    data = np.loadtxt(run / "tone.csv", delimiter=",", skiprows=1)
    if data.ndim != 2 or len(data) < 100:
        sys.exit(f"plot_tone: {run / 'tone.csv'} holds no tone record")
    figures = {}
    for line in (run / "command.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = value.strip()
    time_ms = 1e3 * data[:, 0]
    out_mv = 1e3 * (data[:, 1] - data[:, 1].mean())
    plt.figure(figsize=(6, 3))
    plt.plot(time_ms, out_mv, linewidth=1)
    plt.xlabel("time (ms)")
    plt.ylabel("OUT - mean (mV)")
    plt.title(f"0.5 K tone at 1 kHz, tt, code {figures.get('code', '?')}: "
              f"{figures.get('sens_mv_per_k', '?')} mV/K (core extracted)", fontsize=9)
    plt.grid(alpha=0.3)
    plt.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    plt.savefig(png, dpi=100)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tone.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
