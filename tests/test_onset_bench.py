import math

import numpy as np
import pytest

from chott import modes, onset_bench

STEP = 5e-6
ST = -1.35e-3
REST = -12.7e-3
TONE = 40e-3


def grid(stop_s):
    return np.arange(round(stop_s / STEP) + 1) * STEP


def tone(t, amplitude=TONE):
    return amplitude * np.sin(2 * math.pi * 1000 * t)


# HEATING

def test_heating_known_points():
    points = dict(onset_bench.heating(ST, 0.1))
    assert points[0.0] == 0.0
    # 1 K at once, then 1 K x (1 - 1/e) at one time constant, 1 K x (1 - e^-5) at five
    assert points[onset_bench.HEAT_EDGE_S] == pytest.approx(ST * 1.00025, rel=1e-5)
    by_ms = {round(t * 1e3, 6): v for t, v in points.items()}
    assert by_ms[20.0] == pytest.approx(ST * (2 - math.exp(-1)), rel=1e-9)
    assert by_ms[100.0] == pytest.approx(ST * (2 - math.exp(-5)), rel=1e-9)
    assert max(by_ms) == 100.0


def test_heating_falls_as_the_tile_heats():
    values = [v for _, v in onset_bench.heating(ST, 0.05)]
    assert all(b < a for a, b in zip(values, values[1:]))
    assert values[-1] == pytest.approx(ST * (2 - math.exp(-2.5)))


def test_heating_points_within_a_third_of_a_millikelvin():
    points = onset_bench.heating(ST, 0.2)
    t = np.linspace(onset_bench.HEAT_EDGE_S, 0.2, 20001)
    pwl = np.interp(t, [p[0] for p in points], [p[1] for p in points])
    exact = ST * (2 - np.exp(-t / onset_bench.RISE_TAU_S))
    assert np.abs(pwl - exact).max() / abs(ST) < 0.35e-3


@pytest.mark.parametrize("st", [1.35e-3, 0.0, math.nan])
def test_heating_refuses_a_rising_sense(st):
    with pytest.raises(onset_bench.OnsetError, match="fall"):
        onset_bench.heating(st, 0.1)


def test_heating_refuses_a_record_under_one_point():
    with pytest.raises(onset_bench.OnsetError, match="shorter"):
        onset_bench.heating(ST, 0.5e-3)


# STEADY STATE

def test_steady_state_known_rest_and_tone():
    t = grid(0.03)
    bpo = 0.5 + REST + tone(t) + 1e-3 * np.cos(2 * math.pi * 3000 * t)
    out = 0.9 + tone(t)
    rest, settled, bpo_cycles, out_cycles = onset_bench.steady_state(t, bpo, out)
    assert rest == pytest.approx(0.5 + REST, abs=1e-6)
    assert settled == pytest.approx(TONE, rel=1e-4)
    assert len(bpo_cycles) == len(out_cycles) == 30


def test_steady_state_refuses_a_drifting_end():
    t = grid(0.03)
    bpo = 0.5 + 0.5 * t + tone(t)     # 0.5 mV a ms: 4.5 mV over the last ten cycles
    with pytest.raises(modes.ModeError, match="lengthen"):
        onset_bench.steady_state(t, bpo, 0.9 + tone(t))


def test_steady_state_refuses_a_short_tone_record():
    t = grid(0.015)
    with pytest.raises(modes.ModeError, match="under the 20"):
        onset_bench.steady_state(t, 0.5 + tone(t), 0.9 + tone(t))


def test_steady_state_refuses_a_broken_sample():
    t = grid(0.03)
    bpo = 0.5 + tone(t)
    bpo[3000] = math.nan
    with pytest.raises(modes.ModeError, match="not a finite"):
        onset_bench.steady_state(t, bpo, 0.9 + tone(t))


# ONSET

def record(settle_s, offset, tone_s, error, stop_s=0.04):
    """BPO offset from rest until settle_s, the tone's amplitude error until tone_s."""
    t = grid(stop_s)
    bpo = REST + np.where(t < settle_s, offset, 0.0) + tone(t)
    out = 0.9 + tone(t, np.where(t < tone_s, TONE * (1 + error), TONE))
    return t, bpo, out


def test_onset_known_times():
    t, bpo, out = record(0.012, 50e-3, 0.007, 0.05)
    figures, bpo_cycles, _ = onset_bench.onset(t, bpo, out, 0.0, REST, TONE)
    assert figures["onset_settle_ms"] == pytest.approx(12.0)
    assert figures["onset_tone_ms"] == pytest.approx(7.0)
    assert figures["onset_wait_ms"] == pytest.approx(12.0)
    assert figures["onset_step_mv"] == pytest.approx(50.0, abs=1e-3)
    assert len(bpo_cycles) == 40


def test_onset_wait_is_the_tone_when_it_is_longer():
    t, bpo, out = record(0.005, -50e-3, 0.009, -0.05)
    figures, _, _ = onset_bench.onset(t, bpo, out, 0.0, REST, TONE)
    assert figures["onset_settle_ms"] == pytest.approx(5.0)
    assert figures["onset_tone_ms"] == pytest.approx(9.0)
    assert figures["onset_wait_ms"] == pytest.approx(9.0)
    assert figures["onset_step_mv"] == pytest.approx(-50.0, abs=1e-3)


def test_onset_counts_from_t0():
    t, bpo, out = record(0.012, 50e-3, 0.007, 0.05)
    figures, _, _ = onset_bench.onset(t, bpo, out, 0.002, REST, TONE)
    assert figures["onset_settle_ms"] == pytest.approx(10.0)
    assert figures["onset_tone_ms"] == pytest.approx(5.0)


def test_onset_peak_keeps_its_sign():
    t = grid(0.03)
    bpo = REST + np.where(t < 0.002, 10e-3, np.where(t < 0.005, -30e-3, 0.0)) + tone(t)
    figures, _, _ = onset_bench.onset(t, bpo, 0.9 + tone(t), 0.0, REST, TONE)
    assert figures["onset_peak_mv"] == pytest.approx(-30.0, abs=1e-3)
    assert figures["onset_settle_ms"] == pytest.approx(5.0)


def test_onset_refuses_a_record_that_ends_outside_the_band():
    t, bpo, out = record(0.05, 50e-3, 0.007, 0.05)
    with pytest.raises(modes.ModeError, match="ends before"):
        onset_bench.onset(t, bpo, out, 0.0, REST, TONE)


def test_onset_refuses_a_missing_tone():
    t, bpo, out = record(0.012, 50e-3, 0.007, 0.05)
    with pytest.raises(modes.ModeError, match="no tone"):
        onset_bench.onset(t, bpo, out, 0.0, REST, 0.0)


def test_end_value_is_the_mean_of_the_last_cycles():
    t = grid(0.03)
    rec = {"time": t, "v": np.where(t >= 0.02, 2.0, 1.0) + tone(t)}
    assert onset_bench.end_value(rec, "v") == pytest.approx(2.0, abs=1e-4)
