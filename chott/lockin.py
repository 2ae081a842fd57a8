import math
from dataclasses import dataclass

import numpy as np

MIN_SAMPLES = 10
MIN_CYCLES = 2
# 3rd harmonic well under Nyquist
MIN_SAMPLES_PER_CYCLE = 8
# the drift term leaks these into the tone
HARMONICS = (2, 3)
GAP_RATIO = 1.5


class LockinError(ValueError):
    pass


@dataclass(frozen=True)
class Lockin:
    amplitude: float
    phase_rad: float
    cycles: int
    dc: float


def demodulate(t, v, f_hz):
    given = f_hz
    try:
        f_hz = float(f_hz)
    except (TypeError, ValueError):
        f_hz = math.nan
    if not (math.isfinite(f_hz) and f_hz > 0.0):
        raise LockinError(
            f"Tone frequency {given!r} Hz must be a finite positive number"
        )
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise LockinError(
            f"Time and voltage must be 1-D records of equal length, got "
            f"{t.shape} and {v.shape} samples"
        )
    if t.size < MIN_SAMPLES:
        raise LockinError(
            f"Only {t.size} samples: the lock-in needs at least {MIN_SAMPLES}"
        )
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        bad = int(np.flatnonzero(~(np.isfinite(t) & np.isfinite(v)))[0])
        raise LockinError(
            f"Sample {bad} is not a finite number (t = {t[bad]} s, "
            f"v = {v[bad]} V): the simulation or the read-out failed there"
        )
    steps = np.diff(t)
    if not (steps > 0).all():
        bad = int(np.flatnonzero(steps <= 0)[0])
        raise LockinError(
            f"Time does not increase from sample {bad} to {bad + 1} "
            f"({t[bad]} s to {t[bad + 1]} s): the record is out of order"
        )
    step = float(np.median(steps))
    if steps.max() > GAP_RATIO * step:
        bad = int(np.argmax(steps))
        raise LockinError(
            f"Samples are missing between {t[bad]} s and {t[bad + 1]} s "
            f"(a step of {steps[bad]:.3g} s against {step:.3g} s typical): "
            "resample the record uniformly first"
        )
    if 1.0 / (f_hz * step) < MIN_SAMPLES_PER_CYCLE:
        raise LockinError(
            f"A step of {step:.3g} s gives under {MIN_SAMPLES_PER_CYCLE} "
            f"samples per cycle of {f_hz} Hz: sample faster"
        )
    # tolerance for a record of exactly whole cycles
    cycles = math.floor((t[-1] - t[0]) * f_hz * (1.0 + 1e-9))
    if cycles < MIN_CYCLES:
        raise LockinError(
            f"The record spans {(t[-1] - t[0]) * f_hz:.2f} cycles of {f_hz} Hz: "
            f"the lock-in needs at least {MIN_CYCLES} whole cycles"
        )
    # last whole cycles; half a step drops the duplicate phase at the start
    keep = t > t[-1] - cycles / f_hz + 0.5 * step
    tw, vw = t[keep], v[keep]
    middle = 0.5 * (tw[0] + tw[-1])
    omega = 2.0 * math.pi * f_hz
    columns = [np.ones_like(tw), (tw - middle) / (tw[-1] - tw[0])]
    for harmonic in (1, *HARMONICS):
        columns += [np.sin(harmonic * omega * tw), np.cos(harmonic * omega * tw)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), vw, rcond=None)
    dc, _drift, in_phase, quadrature = fit[:4]
    # phase of A sin(2 pi f t + phase), as an ngspice SIN source
    return Lockin(
        amplitude=float(math.hypot(in_phase, quadrature)),
        phase_rad=float(math.atan2(quadrature, in_phase)),
        cycles=cycles,
        dc=float(dc),
    )
