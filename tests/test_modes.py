import math

import numpy as np
import pytest

from chott.modes import (Cycle, ModeError, cycles, falling_edge, rest, settle_time, step,
                         tone_time)

F_HZ = 1e3
STEP_S = 5e-6
OMEGA = 2 * math.pi * F_HZ


def record(span_s=60e-3, offset_v=0.05, tau_s=5e-3, tone_v=0.04, tone_error=0.0,
           tone_tau_s=2e-3):
    # BPO after a release at t = 0: rest 0.5 V, a decaying offset, a tone whose amplitude
    # settles from (1 - tone_error) of its final value, a 3rd harmonic as the aggressor's
    t = np.arange(round(span_s / STEP_S) + 1) * STEP_S
    amplitude = tone_v * (1 - tone_error * np.exp(-t / tone_tau_s))
    v = (0.5 + offset_v * np.exp(-t / tau_s) + amplitude * np.sin(OMEGA * t)
         + 0.002 * np.sin(3 * OMEGA * t + 0.4))
    return t, v


def test_average_and_amplitude_of_a_steady_tone():
    t, v = record(offset_v=0.0)
    result = cycles(t, v, 0.0, F_HZ)
    assert len(result) == 60
    assert all(c.average == pytest.approx(0.5, abs=1e-9) for c in result)
    assert all(c.amplitude == pytest.approx(0.04, rel=1e-6) for c in result)


def test_settle_time_of_known_decay():
    # average of cycle k: 0.5 + 50 mV exp(-(k + 0.5) ms / tau) x sinh(0.5 ms / tau) /
    # (0.5 ms / tau); at tau = 5 ms cycle 4 (20.4 mV) is the last beyond 20 mV, so BPO stays
    # in from 5 ms on; a decay twice as slow (10 ms) keeps it out until 9 ms (cycle 8,
    # 21.4 mV)
    t, v = record()
    assert settle_time(cycles(t, v, 0.0, F_HZ), 0.5, 0.02) == pytest.approx(5e-3, abs=1e-9)
    t, v = record(tau_s=10e-3)
    assert settle_time(cycles(t, v, 0.0, F_HZ), 0.5, 0.02) == pytest.approx(9e-3, abs=1e-9)


def test_drift_does_not_read_as_tone():
    # a 50 mV offset decaying over 5 ms moves the average 9 mV in the first cycle; without
    # the drift column that ramp would read about 7% into the sine
    t, v = record()
    first = cycles(t, v, 0.0, F_HZ)[0]
    assert first.amplitude == pytest.approx(0.04, rel=1e-3)


def test_step_is_first_cycle_against_rest():
    # 50 mV x exp(-0.5 ms / 5 ms) x sinh(0.1)/0.1 = 45.3 mV; the mean of the samples reads
    # half a 5 us step early, 0.05% high
    t, v = record()
    assert step(cycles(t, v, 0.0, F_HZ), 0.5) == pytest.approx(
        0.05 * math.exp(-0.1) * math.sinh(0.1) / 0.1, rel=1e-3)


def test_tone_time_of_known_rise():
    # amplitude 5% low, recovering over 2 ms: cycle k reads about 5% x exp(-(k + 0.5) / 2)
    # low, so cycle 2 (1.45%) is the last outside 1% and the tone holds from 3 ms; recovering
    # over 4 ms, cycle 5 (1.05%) is the last and it holds from 6 ms
    t, v = record(offset_v=0.0, tone_error=0.05)
    result = cycles(t, v, 0.0, F_HZ)
    assert tone_time(result, 0.04, 0.01) == pytest.approx(3e-3, abs=1e-9)
    t, v = record(offset_v=0.0, tone_error=0.05, tone_tau_s=4e-3)
    assert tone_time(cycles(t, v, 0.0, F_HZ), 0.04, 0.01) == pytest.approx(6e-3, abs=1e-9)


def test_cycles_start_where_told():
    t, v = record(offset_v=0.0)
    result = cycles(t, v, 10.25e-3, F_HZ)
    assert result[0].start == pytest.approx(10.25e-3)
    assert len(result) == 49


def test_rest_from_last_cycles():
    t, v = record()
    assert rest(cycles(t, v, 0.0, F_HZ), 5, 1e-3) == pytest.approx(0.5, abs=1e-6)


def test_rest_refuses_a_record_still_moving():
    t, v = record(span_s=12e-3)
    with pytest.raises(ModeError, match="still moves"):
        rest(cycles(t, v, 0.0, F_HZ), 5, 1e-3)


def test_a_record_ending_outside_the_band_fails():
    t, v = record(span_s=4e-3)
    with pytest.raises(ModeError, match="still outside"):
        settle_time(cycles(t, v, 0.0, F_HZ), 0.5, 0.02)


def test_falling_edge_not_rising():
    # RST: low, rises at 1 ms, falls at 2 ms with 20 ns edges, 1.8 V
    t = np.array([0.0, 1e-3, 1e-3 + 20e-9, 2e-3, 2e-3 + 20e-9, 3e-3])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert falling_edge(t, v, 0.9) == pytest.approx(2e-3 + 10e-9, abs=1e-12)
    with pytest.raises(ModeError, match="never falls"):
        falling_edge(t[:3], v[:3], 0.9)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards", "mismatch", "sparse", "gap"])
def test_garbled_records_fail(bad):
    t, v = record(span_s=5e-3)
    if bad == "nan":
        v[100] = math.nan
    elif bad == "short":
        t, v = t[:1], v[:1]
    elif bad == "backwards":
        t[50], t[51] = t[51], t[50]
    elif bad == "mismatch":
        v = v[:-1]
    elif bad == "sparse":
        t, v = t[::20], v[::20]
    elif bad == "gap":
        t, v = np.delete(t, range(100, 110)), np.delete(v, range(100, 110))
    with pytest.raises(ModeError):
        cycles(t, v, 0.0, F_HZ)


def test_missing_inputs_fail():
    with pytest.raises(ModeError):
        settle_time([], 0.5, 0.02)
    with pytest.raises(ModeError):
        tone_time([Cycle(0.0, 0.5, 0.0), Cycle(1e-3, 0.5, 0.0)], 0.0, 0.01)
    with pytest.raises(ModeError):
        settle_time([Cycle(0.0, 0.5, 0.04), Cycle(1e-3, 0.5, 0.04)], math.nan, 0.02)
    t, v = record(span_s=5e-3)
    with pytest.raises(ModeError, match="outside the record"):
        cycles(t, v, 6e-3, F_HZ)
