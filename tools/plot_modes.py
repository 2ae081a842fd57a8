#!/usr/bin/env python3
"""Plots the sensor change and the wake-up from power-down for the datasheet: waveform.csv and settling.csv of the change and wakeup run folders to one PNG."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from chott import runlog  # noqa: E402
from chott.mode_bench import HOLD_S  # noqa: E402

TITLES = {
    "change": "sensor 0 to 3 (30 mV apart), code change, RST 1 ms",
    "wakeup": "wake-up from power-down, RST 1 ms",
}
SHOWN_MS = 15.0


def load(run):
    run = Path(run)
    tables = {}
    for name in ("waveform.csv", "settling.csv"):
        path = run / name
        if not path.exists():
            sys.exit(f"plot_modes: {path} is missing; run the bench first")
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        if data.shape[1] != 3 or len(data) < 10:
            sys.exit(f"plot_modes: {path} holds no record")
        tables[name] = data
    try:
        figures = runlog.figures((run / "command.log").read_text(), run / "command.log")
    except (OSError, runlog.RunLogError) as error:
        sys.exit(f"plot_modes: {error}")
    for name in ("settle_ms", "tone_ms", "step_mv"):
        if name not in figures:
            sys.exit(f"plot_modes: {run / 'command.log'} holds no figure {name}")
    return tables["waveform.csv"], tables["settling.csv"], figures


def main(change_run, wakeup_run, png):
    fig, axes = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True)
    for axis, (bench, run) in zip(axes, (("change", change_run), ("wakeup", wakeup_run))):
        waveform, settling, figures = load(run)
        time_ms = waveform[:, 0]
        shown = time_ms <= SHOWN_MS
        axis.axvspan(-1e3 * HOLD_S, 0, color="0.9", label="RST held")
        axis.plot(time_ms[shown], waveform[shown, 2], linewidth=0.6, label="OUT (buffers BPO)")
        cycles = settling[:, 0] <= SHOWN_MS
        axis.plot(settling[cycles, 0] + 0.5, settling[cycles, 1], "k.-", markersize=3,
                  linewidth=0.8, label="BPO, one-cycle average")
        axis.set_ylabel("mV")
        axis.set_title(f"{TITLES[bench]}\nstep {figures['step_mv']:.1f} mV; after RST falls, BPO within "
                       f"20 mV of rest at {figures['settle_ms']:g} ms, tone within 1% at "
                       f"{figures['tone_ms']:g} ms", fontsize=7)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, loc="lower right", ncol=3)
    axes[-1].set_xlabel("time after RST falls (ms)")
    fig.suptitle("signoff sim signoff/chott.toml change / wakeup --corner tt, 0.5 K tone on the "
                 "selected sensor\n(sensor, mirror, array extracted; band-pass, buffer, mux "
                 "schematic; drivers on extracted kit cells)", fontsize=7)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=100)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_modes.py CHANGE_RUN WAKEUP_RUN PNG")
    main(*sys.argv[1:])
