"""Settling after a mode change: RST's release, BPO's one-cycle average and the tone's
one-cycle amplitude, the times after which each stays in its band, and the step."""
import math
from dataclasses import dataclass

import numpy as np

# 20 samples a cycle keep the 3rd harmonic well under Nyquist
MIN_SAMPLES_PER_CYCLE = 20
GAP_RATIO = 1.5
# the square-wave aggressor's and the pseudo-resistors' harmonics, fitted beside the
# tone so that they do not read as tone
HARMONICS = (2, 3)


class ModeError(ValueError):
    pass


@dataclass(frozen=True)
class Cycle:
    start: float       # s
    average: float     # V, mean over the whole cycle
    amplitude: float   # V, the tone's fundamental in that cycle


def _record(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ModeError(f"Time and {name} must be 1-D records of equal length, got "
                        f"{t.shape} and {v.shape} samples")
    if t.size < 2:
        raise ModeError(f"The {name} record holds {t.size} samples: nothing to measure")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        bad = int(np.flatnonzero(~(np.isfinite(t) & np.isfinite(v)))[0])
        raise ModeError(f"{name} sample {bad} is not a finite number (t = {t[bad]} s, "
                        f"v = {v[bad]} V): the simulation failed there")
    steps = np.diff(t)
    if not (steps > 0).all():
        bad = int(np.flatnonzero(steps <= 0)[0])
        raise ModeError(f"Time does not increase from sample {bad} to {bad + 1} of the "
                        f"{name} record: it is out of order")
    return t, v


def falling_edge(t, v, level):
    """Time of the last fall of v through level, linearly interpolated.

    RST's release is the fall of the pin: a rise is never returned, and a record with
    no fall raises.
    """
    t, v = _record(t, v, "RST")
    if not math.isfinite(level):
        raise ModeError(f"The threshold {level!r} V is not a finite number")
    above = v > level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise ModeError(f"RST never falls through {level:.3g} V in the record: it was not "
                        "released")
    i = int(falls[-1])
    return float(t[i] + (v[i] - level) / (v[i] - v[i + 1]) * (t[i + 1] - t[i]))


def cycles(t, v, start, f_hz):
    """Whole cycles of f_hz from start to the record's end: Cycle for each.

    The record must be uniform (resample it first). In each cycle a least-squares fit of
    a constant, a linear drift, the fundamental and its 2nd and 3rd harmonics gives the
    tone's amplitude; the drift column keeps a settling average out of the tone.
    """
    t, v = _record(t, v, "signal")
    if not (math.isfinite(f_hz) and f_hz > 0):
        raise ModeError(f"Tone frequency {f_hz!r} Hz must be a finite positive number")
    step = float(np.median(np.diff(t)))
    if np.diff(t).max() > GAP_RATIO * step:
        raise ModeError(f"The record is not uniform (steps up to {np.diff(t).max():.3g} s "
                        f"against {step:.3g} s): resample it first")
    period = 1.0 / f_hz
    if period / step < MIN_SAMPLES_PER_CYCLE:
        raise ModeError(f"A step of {step:.3g} s gives under {MIN_SAMPLES_PER_CYCLE} samples "
                        f"a cycle of {f_hz:g} Hz")
    if not t[0] - 0.5 * step <= start <= t[-1]:
        raise ModeError(f"The start {start:.6g} s lies outside the record "
                        f"({t[0]:.6g} to {t[-1]:.6g} s)")
    count = math.floor((t[-1] - start) / period * (1 + 1e-9))
    if count < 1:
        raise ModeError(f"The record holds no whole cycle after {start:.6g} s")
    omega = 2 * math.pi * f_hz
    result = []
    per = round(period / step)
    for k in range(count):
        a = start + k * period
        # the samples of one whole period, each once: their plain mean is the average
        index = np.searchsorted(t, a - 0.5 * step) + np.arange(per)
        index = index[index < t.size]
        if index.size != per:
            raise ModeError(f"Cycle {k} from {a:.6g} s holds {index.size} samples, not {per}")
        grid, w = t[index], v[index]
        x = (grid - a) / period - 0.5
        columns = [np.ones_like(grid), x]
        for harmonic in (1, *HARMONICS):
            columns += [np.sin(harmonic * omega * grid), np.cos(harmonic * omega * grid)]
        fit, *_ = np.linalg.lstsq(np.column_stack(columns), w, rcond=None)
        result.append(Cycle(start=a, average=float(w.mean()),
                            amplitude=float(math.hypot(fit[2], fit[3]))))
    return result


def _last_outside(flags, period):
    """Time from the first cycle's start to the end of the last flagged cycle."""
    if not flags:
        raise ModeError("No cycles to judge")
    if flags[-1]:
        raise ModeError("The last cycle of the record is still outside its band: the record "
                        "ends before the signal settles")
    outside = [k for k, flag in enumerate(flags) if flag]
    return 0.0 if not outside else (outside[-1] + 1) * period


def settle_time(record, rest, band):
    """Time after the first cycle's start from which every one-cycle average stays
    within band of rest."""
    _check_cycles(record)
    if not (math.isfinite(rest) and math.isfinite(band) and band > 0):
        raise ModeError(f"Rest {rest!r} V and band {band!r} V must be finite, the band positive")
    period = _period(record)
    return _last_outside([abs(c.average - rest) > band for c in record], period)


def tone_time(record, settled, tolerance):
    """Time after the first cycle's start from which every one-cycle amplitude stays
    within tolerance (a share) of the settled amplitude."""
    _check_cycles(record)
    if not (math.isfinite(settled) and settled > 0):
        raise ModeError(f"The settled amplitude {settled!r} V must be a positive number: "
                        "no tone was found")
    if not (math.isfinite(tolerance) and 0 < tolerance < 1):
        raise ModeError(f"Tolerance {tolerance!r} must be a share between 0 and 1")
    period = _period(record)
    return _last_outside([abs(c.amplitude / settled - 1) > tolerance for c in record], period)


def step(record, rest):
    """The first whole cycle's average against rest, in V."""
    _check_cycles(record)
    return record[0].average - rest


def rest(record, count, spread):
    """BPO's rest: the mean of the last count one-cycle averages, which must all lie
    within spread of it, else the record ends before BPO has come to rest."""
    _check_cycles(record)
    if len(record) < count:
        raise ModeError(f"The record holds {len(record)} cycles, under the {count} that "
                        "its rest is taken from")
    last = [c.average for c in record[-count:]]
    value = float(np.mean(last))
    worst = max(abs(a - value) for a in last)
    if worst > spread:
        raise ModeError(f"BPO still moves {1e3 * worst:.3g} mV over the last {count} cycles "
                        f"(allowed {1e3 * spread:.3g} mV): lengthen the record")
    return value


def _check_cycles(record):
    if not record or not all(isinstance(c, Cycle) for c in record):
        raise ModeError("Expected a non-empty list of Cycle from cycles()")


def _period(record):
    if len(record) < 2:
        raise ModeError("One cycle is too short a record to judge a settling time")
    return record[1].start - record[0].start
