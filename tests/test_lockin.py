import math

import numpy as np
import pytest

import chott.lockin
from chott.lockin import LockinError, demodulate

F_HZ = 1e3
STEP_S = 5e-6


def tone(amplitude, phase_rad=0.3, span_s=20.25e-3, noise_v=0.5e-3):
    # 200 samples a cycle; 20.25 ms leaves 20 whole cycles at the end
    t = np.arange(round(span_s / STEP_S) + 1) * STEP_S
    omega = 2.0 * math.pi * F_HZ
    v = (
        0.5                                          # DC
        + 0.25 * t                                   # 5 mV drift over 20 ms
        + amplitude * np.sin(omega * t + phase_rad)
        + 0.05 * amplitude * np.sin(2.0 * omega * t + 1.1)  # 5 % second harmonic
        + np.random.default_rng(1).normal(0.0, noise_v, t.size)
    )
    return t, v


def test_known_amplitude():
    # 0.5 mV rms noise over 4000 samples: amplitude spread 0.5 * sqrt(2 / 4000)
    # = 11 uV, 0.03 % of 40 mV
    t, v = tone(40e-3)
    result = demodulate(t, v, F_HZ)
    assert result.amplitude == pytest.approx(40e-3, rel=1e-3)
    assert result.cycles == 20
    # window 0.25 ms to 20.25 ms, middle 10.25 ms: 0.5 + 0.25 * 10.25e-3 V
    assert result.dc == pytest.approx(0.5025625, abs=1e-4)


def test_amplitude_and_half_told_apart():
    full = demodulate(*tone(40e-3), F_HZ).amplitude
    half = demodulate(*tone(20e-3), F_HZ).amplitude
    assert half == pytest.approx(20e-3, rel=1e-3)
    assert full / half == pytest.approx(2.0, rel=2e-3)
    assert half != pytest.approx(full, rel=0.1)


@pytest.mark.parametrize("phase_rad", [0.0, 0.7, math.pi / 2, -2.5])
def test_phase_of_known_sine(phase_rad):
    # phase of A sin(2 pi f t + phase), the ngspice SIN convention
    t, v = tone(40e-3, phase_rad=phase_rad, noise_v=0.0)
    assert demodulate(t, v, F_HZ).phase_rad == pytest.approx(phase_rad, abs=1e-3)


def test_cosine_is_quarter_cycle_ahead():
    t = np.arange(4001) * STEP_S
    v = 0.04 * np.cos(2.0 * math.pi * F_HZ * t)
    result = demodulate(t, v, F_HZ)
    assert result.phase_rad == pytest.approx(math.pi / 2, abs=1e-9)
    assert result.amplitude == pytest.approx(0.04, rel=1e-9)


def test_record_of_exact_whole_cycles():
    # 0 to 20 ms inclusive is 20 cycles, not 19
    t = np.arange(4001) * STEP_S
    v = 0.04 * np.sin(2.0 * math.pi * F_HZ * t)
    assert demodulate(t, v, F_HZ).cycles == 20


def test_fails_on_nan():
    t, v = tone(40e-3)
    v[100] = math.nan
    with pytest.raises(LockinError, match="Sample 100 is not a finite number"):
        demodulate(t, v, F_HZ)
    t, v = tone(40e-3)
    t[7] = math.inf
    with pytest.raises(LockinError, match="not a finite number"):
        demodulate(t, v, F_HZ)


def test_fails_on_non_monotonic_time():
    t, v = tone(40e-3)
    t[50], t[51] = t[51], t[50]
    with pytest.raises(LockinError, match="Time does not increase from sample 50 to 51"):
        demodulate(t, v, F_HZ)
    t, v = tone(40e-3)
    t[200] = t[199]
    with pytest.raises(LockinError, match="Time does not increase"):
        demodulate(t, v, F_HZ)


def test_fails_on_missing_samples():
    # 100 samples (0.5 ms) cut out of the middle
    t, v = tone(40e-3)
    t, v = np.delete(t, range(2000, 2100)), np.delete(v, range(2000, 2100))
    with pytest.raises(LockinError, match="Samples are missing .* resample"):
        demodulate(t, v, F_HZ)


def test_fails_on_one_missing_sample():
    # a single dropped sample doubles one step, beyond 1.5 times the median
    t, v = tone(40e-3)
    with pytest.raises(LockinError, match="Samples are missing"):
        demodulate(np.delete(t, 3000), np.delete(v, 3000), F_HZ)


def test_fails_on_fewer_than_two_cycles():
    t, v = tone(40e-3, span_s=1.5e-3)
    with pytest.raises(LockinError, match="spans 1.50 cycles .* at least 2 whole cycles"):
        demodulate(t, v, F_HZ)


@pytest.mark.parametrize("f_hz", [0.0, -1e3, math.nan, math.inf, None, "1k"])
def test_fails_on_bad_frequency(f_hz):
    t, v = tone(40e-3)
    with pytest.raises(LockinError, match="must be a finite positive number"):
        demodulate(t, v, f_hz)


def test_fails_on_too_coarse_sampling():
    # 5 us step at 60 kHz is 3.3 samples a cycle
    t, v = tone(40e-3)
    with pytest.raises(LockinError, match="sample faster"):
        demodulate(t, v, 60e3)


def test_fails_on_unequal_lengths():
    t, v = tone(40e-3)
    with pytest.raises(LockinError, match="equal length"):
        demodulate(t, v[:-1], F_HZ)


def test_fails_on_too_few_samples():
    t = np.arange(9) * STEP_S
    with pytest.raises(LockinError, match="Only 9 samples"):
        demodulate(t, np.zeros(9), F_HZ)


def harmonic_tone(harmonic, ratio, cycles=9):
    # 40 mV at 1 kHz on 0.5 V with a 5 mV drift, plus one harmonic at ratio x 40 mV
    t = np.arange(200 * cycles + 1) * STEP_S
    omega = 2.0 * math.pi * F_HZ
    v = (
        0.5
        + 5e-3 * t / t[-1]
        + 40e-3 * np.sin(omega * t + 0.3)
        + ratio * 40e-3 * np.sin(harmonic * omega * t + 0.2)
    )
    return t, v


# the record holds only fitted terms, so only rounding is left; 0.01 % sits
# eight times under the smaller failure without the harmonic terms (0.077 %)
@pytest.mark.parametrize(
    "harmonic, ratio, failure",
    [
        (2, 5.0, 0.01748),   # 1.75 % low without the harmonic terms
        (3, 1 / 3, 7.75e-4),  # square wave's 3rd: 0.077 % low without them
    ],
)
def test_harmonics_do_not_leak(monkeypatch, harmonic, ratio, failure):
    t, v = harmonic_tone(harmonic, ratio)
    result = demodulate(t, v, F_HZ)
    assert result.cycles == 9
    assert result.amplitude == pytest.approx(40e-3, rel=1e-4)
    assert result.phase_rad == pytest.approx(0.3, abs=1e-4)
    # drift term alone: the leak this fit removes
    monkeypatch.setattr(chott.lockin, "HARMONICS", ())
    alone = demodulate(t, v, F_HZ).amplitude
    assert 1.0 - alone / 40e-3 == pytest.approx(failure, rel=0.01)


def test_square_wave_within_tenth_percent():
    # odd harmonics 1/n to the 99th; from the 5th up they still leak through
    # the drift term: 0.086 % low over 9 cycles, 0.17 % without the harmonic terms
    t = np.arange(1801) * STEP_S
    omega = 2.0 * math.pi * F_HZ
    v = 0.5 + 5e-3 * t / t[-1] + sum(
        40e-3 / n * np.sin(n * omega * t) for n in range(1, 100, 2)
    )
    assert demodulate(t, v, F_HZ).amplitude == pytest.approx(40e-3, rel=1e-3)


def test_fails_where_third_harmonic_meets_nyquist():
    # 5 us step at 33.3 kHz is 6 samples a cycle: the 3rd harmonic aliases
    t, v = tone(40e-3)
    with pytest.raises(LockinError, match="under 8 samples per cycle"):
        demodulate(t, v, 1.0 / (6 * STEP_S))
