#!/usr/bin/env python3
"""Plots the sensor and code change, the wake-up and the power-up of one modes run for the datasheet: each event's waveform and settling CSV to one PNG."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from chott import runlog  # noqa: E402

EVENTS = {
    # title, x label, start of the reset on that axis (ms)
    "change": ("sensor 0, code 0, SEL 0 to sensor 3 at its code, SEL 1; RST 1 ms",
               "time after RST falls (ms)", -1.0),
    "wakeup": ("wake-up from power-down; RST 1 ms, then the power-on hold",
               "time after RST falls (ms)", -1.0),
    "powerup": ("power-up, supply 0 to VDD in 10 us, RST and PD low",
                "time after the supply ramp (ms)", 0.0),
}
SHOWN_MS = 14.0


def load(run, event):
    run = Path(run)
    tables = {}
    for kind in ("waveform", "settling"):
        path = run / f"{event}_{kind}.csv"
        if not path.exists():
            sys.exit(f"plot_modes: {path} is missing; run the modes bench first")
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        if data.shape[1] != 3 or len(data) < 10:
            sys.exit(f"plot_modes: {path} holds no record")
        tables[kind] = data
    try:
        figures = runlog.figures((run / "command.log").read_text(), run / "command.log")
    except (OSError, runlog.RunLogError) as error:
        sys.exit(f"plot_modes: {error}")
    for name in ("settle_ms", "tone_ms", "release_ms", "phase_ms"):
        if f"{event}_{name}" not in figures:
            sys.exit(f"plot_modes: {run / 'command.log'} holds no figure {event}_{name}")
    return tables["waveform"], tables["settling"], figures


def main(run, png):
    fig, axes = plt.subplots(len(EVENTS), 1, figsize=(6, 7.2))
    for axis, (event, (title, xlabel, reset_start)) in zip(axes, EVENTS.items()):
        waveform, settling, figures = load(run, event)
        time_ms = waveform[:, 0]
        shown = time_ms <= SHOWN_MS
        release = figures[f"{event}_release_ms"]
        phase_end = release + figures[f"{event}_phase_ms"]
        axis.axvspan(reset_start, release, color="0.88", label="reset")
        axis.axvspan(release, phase_end, color="0.95", label="settle phase")
        axis.plot(time_ms[shown], waveform[shown, 2], linewidth=0.6, label="OUT (buffers BPO)")
        cycles = settling[:, 0] <= SHOWN_MS
        axis.plot(settling[cycles, 0] + 0.5, settling[cycles, 1], "k.-", markersize=3,
                  linewidth=0.8, label="BPO, one-cycle average")
        axis.set_ylabel("mV")
        axis.set_xlabel(xlabel, fontsize=7)
        axis.set_title(f"{title}\nBPO within 20 mV of rest at {figures[f'{event}_settle_ms']:g} ms, "
                       f"tone within 1% at {figures[f'{event}_tone_ms']:g} ms", fontsize=7)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, loc="lower right", ncol=4)
    fig.suptitle("signoff sim signoff/chott.toml modes --corner tt, 0.5 K tone on sensor 3, "
                 "reset ending on its worst peak\n(sensor, mirror, array extracted; band-pass, "
                 "buffer, mux, hold schematic; drivers on extracted kit cells)", fontsize=7)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=100)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_modes.py MODES_RUN PNG")
    main(*sys.argv[1:])
