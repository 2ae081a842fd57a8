import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from chott.lockin import LockinError
from chott.trim import Reading, TrimError, load_table
from chott.trim_bench import STEP_S, TrimBenchError, trim_all, window_lockin, worst_sensor

CASES = Path(__file__).parent / "cases"

# Known answers typed in: a 40 mV tone at 1 kHz, 5 us steps as the bench records it,
# the window from 1 ms to 5 ms (4 cycles).
F_HZ = 1000.0


def record(stop_s=5e-3):
    t = np.arange(round(stop_s / STEP_S) + 1) * STEP_S
    return t, 0.9 + 0.04 * np.sin(2 * math.pi * F_HZ * t + 0.4)


def test_window_known_tone_and_settling_ignored():
    t, v = record()
    # the first millisecond is settling: a 0.2 V step there must not be read
    v = np.where(t < 1e-3, v + 0.2, v)
    tone = window_lockin(t, v, 1e-3)
    assert tone.amplitude == pytest.approx(0.04, rel=1e-6)
    assert tone.cycles == 4
    assert abs(tone.window_error) < 1e-6


def test_window_half_tone_told_apart():
    t, v = record()
    tone = window_lockin(t, 0.9 + (v - 0.9) / 2, 1e-3)
    assert tone.amplitude == pytest.approx(0.02, rel=1e-6)


@pytest.mark.parametrize("first, last, error", [
    # 40 mV for the window's first 2 cycles, 40.4 mV for its last 2: the whole window
    # reads the mean, 40.2 mV, against 40.4 mV for its last half: -0.495%
    (0.040, 0.0404, 0.0402 / 0.0404 - 1),
    # the same, the other way round: +0.502%
    (0.0404, 0.040, 0.0402 / 0.040 - 1),
])
def test_window_error_of_a_tone_still_moving(first, last, error):
    # the step sits at 3 ms, where the sine crosses zero, so that the whole window's
    # fundamental is exactly the mean of the two amplitudes
    t = np.arange(round(5e-3 / STEP_S) + 1) * STEP_S
    amplitude = np.where(t < 3e-3, first, last)
    v = 0.9 + amplitude * np.sin(2 * math.pi * F_HZ * t)
    tone = window_lockin(t, v, 1e-3)
    assert tone.amplitude == pytest.approx(0.0402, rel=1e-6)
    assert tone.window_error == pytest.approx(error, abs=1e-6)


def test_window_error_sign_follows_the_settling():
    # a tone growing towards its final amplitude reads low over the whole window
    t = np.arange(round(5e-3 / STEP_S) + 1) * STEP_S
    amplitude = 0.04 * (1 - 0.01 * np.exp(-t / 1e-3))
    v = 0.9 + amplitude * np.sin(2 * math.pi * F_HZ * t)
    assert window_lockin(t, v, 1e-3).window_error < 0
    v = 0.9 + 0.04 * (1 + 0.01 * np.exp(-t / 1e-3)) * np.sin(2 * math.pi * F_HZ * t)
    assert window_lockin(t, v, 1e-3).window_error > 0


def test_window_missing_samples_fail():
    t, v = record()
    keep = (t < 2e-3) | (t > 2.2e-3)
    with pytest.raises(LockinError, match="missing"):
        window_lockin(t[keep], v[keep], 1e-3)


def test_window_garbled_sample_fails():
    t, v = record()
    v[500] = math.nan
    with pytest.raises(LockinError, match="not a finite number"):
        window_lockin(t, v, 1e-3)


def test_window_lengths_must_match():
    t, v = record()
    with pytest.raises(LockinError):
        window_lockin(t, v[:-1], 1e-3)


def test_window_too_short_for_its_half_fails():
    # 3 cycles after the settling time: no 2-cycle half to hold it against
    t, v = record(4e-3)
    with pytest.raises(LockinError, match="at least 4"):
        window_lockin(t, v, 1e-3)


def test_window_record_ending_in_the_settling_time_fails():
    t, v = record(0.9e-3)
    with pytest.raises(LockinError, match="settling"):
        window_lockin(t, v, 1e-3)


@pytest.mark.parametrize("errors, sensor", [
    ({0: 0.002, 1: -0.009, 2: 0.004, 3: 0.0}, 1),
    ({0: 0.0, 1: 0.004, 2: -0.009, 3: 0.002}, 2),
    # a positive error larger than a negative one, in both orders
    ({0: -0.005, 1: 0.001, 2: 0.006, 3: -0.002}, 2),
    ({0: -0.002, 1: 0.006, 2: 0.001, 3: -0.005}, 1),
    ({0: 0.0125, 1: 0.001, 2: 0.0, 3: -0.0124}, 0),
    ({0: -0.0124, 1: 0.0, 2: 0.001, 3: 0.0125}, 3),
])
def test_worst_sensor_either_side_either_order(errors, sensor):
    assert worst_sensor(errors) == (sensor, errors[sensor])


def test_worst_sensor_tie_goes_low():
    assert worst_sensor({0: 0.001, 1: -0.003, 2: 0.003, 3: 0.0}) == (1, -0.003)


@pytest.mark.parametrize("errors", [
    {0: 0.001, 1: 0.002, 2: 0.003},                      # a sensor missing
    {0: 0.001, 1: 0.002, 2: 0.003, 3: 0.0, 4: 0.01},      # a fifth sensor
    {0: 0.001, 1: math.nan, 2: 0.003, 3: 0.0},            # a failed figure
    {0: 0.001, 1: 0.002, 2: "0.003", 3: 0.0},             # garbled
    {0: 0.001, 1: True, 2: 0.003, 3: 0.0},
    [0.001, 0.002, 0.003, 0.0],                           # not keyed by sensor
])
def test_worst_sensor_rejects(errors):
    with pytest.raises(TrimBenchError):
        worst_sensor(errors)


def four_sensors():
    cases = tomllib.loads((CASES / "readings_four_sensors.toml").read_text())["sensor"]
    return {index: tuple(Reading(v_out=out, v_refo=refo)
                         for out, refo in zip(case["v_out"], case["v_refo"]))
            for index, case in enumerate(cases)}


def test_trim_all_gives_four_codes():
    # linear table 40 (1 + code / 63): |ST| 1.05, 1.20, 1.40 and 1.60 mV/K want
    # 63 (2 / |ST| - 1) = 57.0, 42.0, 27.0 and 15.75 at k = 0
    codes = trim_all(four_sensors(), 35.0, 0.0, load_table(CASES / "gain_table_linear.csv"))
    assert [codes[sensor].code for sensor in range(4)] == [57, 42, 27, 16]


def test_trim_all_refused_sensor_fails_the_bench(capsys):
    readings = four_sensors()
    # open SENS_REF on sensor 2 at 70 C: the bus pull-up takes REFO near VDD
    readings[2] = (readings[2][0], Reading(v_out=readings[2][1].v_out, v_refo=1.74))
    with pytest.raises(TrimBenchError, match="Sensor 2: .*SENS_REF.*all four sensors"):
        trim_all(readings, 35.0, 0.0, load_table(CASES / "gain_table_linear.csv"))
    printed = capsys.readouterr().out
    assert "refused: Sensor 2" in printed and "Sensor 0" not in printed


def test_trim_all_missing_sensor_raises():
    readings = four_sensors()
    del readings[3]
    with pytest.raises(TrimError, match="sensor"):
        trim_all(readings, 35.0, 0.0, load_table(CASES / "gain_table_linear.csv"))
