import cmath
import math

import numpy as np
import pytest

from chott import model_params as mp
from chott.model_params import ModelParamError

# Known answers typed in from the equations each fit inverts; the figures are of the
# size the tt block runs give (ST -1.346 mV/K, G 40..80, r_sense 1.9 MOhm).


def test_quadratic_known_answer():
    t = np.arange(0.0, 71.0, 7.0)
    v = 0.339 - 1.346e-3 * (t - 35.0) + 2.5e-8 * (t - 35.0) ** 2
    v0, st, k, residual = mp.quadratic(t, v, 35.0)
    assert v0 == pytest.approx(0.339, abs=1e-12)
    assert st == pytest.approx(-1.346e-3, rel=1e-9)
    assert k == pytest.approx(2.5e-8, rel=1e-6)
    assert residual < 1e-12


def test_quadratic_any_order():
    t = np.array([70.0, 0.0, 35.0, 14.0, 56.0])
    v = 0.339 - 1.346e-3 * (t - 35.0) + 2.5e-8 * (t - 35.0) ** 2
    assert mp.quadratic(t, v, 35.0)[1] == pytest.approx(-1.346e-3, rel=1e-9)
    assert mp.quadratic(t[::-1], v[::-1], 35.0)[2] == pytest.approx(2.5e-8, rel=1e-6)


def test_quadratic_about_another_centre():
    # the slope at T0 = 0 of the same curve: ST - 2 k 35
    t = np.arange(0.0, 71.0, 7.0)
    v = 0.339 - 1.346e-3 * (t - 35.0) + 2.5e-8 * (t - 35.0) ** 2
    assert mp.quadratic(t, v, 0.0)[1] == pytest.approx(-1.346e-3 - 2 * 2.5e-8 * 35.0, rel=1e-9)


@pytest.mark.parametrize("t, v", [
    ([0, 35, 70], [0.38, 0.34, 0.29]),                      # too few points
    ([0, 0, 70, 70], [0.38, 0.38, 0.29, 0.29]),             # two temperatures
    ([0, 20, 40, 70], [0.38, math.nan, 0.31, 0.29]),        # a failed point
    ([0, 20, 40, 70], [0.38, 0.35, 0.31]),                  # a missing point
    ([0, 20, 40, 70], [0.34, 0.34, 0.34, 0.34]),            # no temperature response
    ([0, 20, 40, 70], [0.29, 0.31, 0.35, 0.38]),            # readings reversed: ST > 0
    ([0, 20, 40, 70], ["0.38", "x", "0.31", "0.29"]),       # garbled
])
def test_quadratic_rejects(t, v):
    with pytest.raises(ModelParamError):
        mp.quadratic(t, v, 35.0)


def test_line_known_answer_and_rejects():
    x = [0.29, 0.34, 0.39]
    offset, gain = mp.line(x, [2e-4 + 0.9997 * value for value in x])
    assert gain == pytest.approx(0.9997, rel=1e-9)
    assert offset == pytest.approx(2e-4, abs=1e-12)
    assert mp.line(x[::-1], [2e-4 + 0.9997 * value for value in x[::-1]])[1] == pytest.approx(0.9997)
    with pytest.raises(ModelParamError):
        mp.line([0.3, 0.3], [0.3, 0.31])
    with pytest.raises(ModelParamError):
        mp.line([0.3, 0.4], [0.3])


WEIGHTS = [0.635, 1.270, 2.540, 5.080, 10.16, 20.32]


def gain(code, base=39.9):
    return base + sum(w for bit, w in enumerate(WEIGHTS) if (code >> bit) & 1)


def test_bit_weights_all_codes():
    base, weights, residual = mp.bit_weights({code: gain(code) for code in range(64)})
    assert base == pytest.approx(39.9, rel=1e-9)
    assert weights == pytest.approx(WEIGHTS, rel=1e-9)
    assert residual < 1e-12


def test_bit_weights_tells_bits_apart():
    # the msb at half weight must come out in bit 5, not spread over the others
    half = {code: gain(code) - 10.16 * ((code >> 5) & 1) for code in range(64)}
    base, weights, _ = mp.bit_weights(half)
    assert weights[5] == pytest.approx(10.16, rel=1e-9)
    assert weights[4] == pytest.approx(10.16, rel=1e-9)
    assert weights[0] == pytest.approx(0.635, rel=1e-9)


def test_bit_weights_residual_reads_a_bent_code():
    values = {code: gain(code) for code in (0, 1, 2, 4, 8, 16, 32, 31, 47, 55, 59, 61, 62, 63)}
    values[31] *= 1.01
    assert mp.bit_weights(values)[2] > 0.003


@pytest.mark.parametrize("values", [
    {},                                                          # nothing measured
    {code: gain(code) for code in (0, 1, 2, 4, 8, 16)},          # bit 5 never set
    {code: gain(code) for code in (0, 3, 12, 48, 63, 15, 60)},   # bits only in pairs
    {**{code: gain(code) for code in range(63)}, 63: math.inf},  # a failed code
    {**{code: gain(code) for code in range(63)}, 64: 80.0},      # no such code
    {**{code: gain(code) for code in range(63)}, 63: "80.1x"},   # garbled
])
def test_bit_weights_rejects(values):
    with pytest.raises(ModelParamError):
        mp.bit_weights(values)


def sense_response(f, r=1.9e6, c_f=1.46e-12, c_in=4.43e-12):
    s = 2j * math.pi * np.asarray(f, dtype=float) * r
    return (1 + s * c_f) / (1 + s * (c_f + c_in))


def test_sense_caps_known_answer():
    f = np.logspace(2, 4, 11)
    c_f, c_in, residual = mp.sense_caps(f, sense_response(f), 1.9e6)
    assert c_f == pytest.approx(1.46e-12, rel=1e-6)
    assert c_in == pytest.approx(4.43e-12, rel=1e-6)
    assert residual < 1e-12
    # reversed sweep, same answer; a one-pole node gives Cf = 0
    assert mp.sense_caps(f[::-1], sense_response(f)[::-1], 1.9e6)[1] == pytest.approx(4.43e-12)
    assert mp.sense_caps(f, sense_response(f, c_f=0.0), 1.9e6)[0] == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("f, h, r", [
    ([1e3], [0.99 - 0.05j], 1.9e6),                               # one point
    ([1e3, 1e4], [0.99 - 0.05j], 1.9e6),                          # a missing point
    ([1e3, 1e4], [0.99 - 0.05j, complex(math.nan, 0)], 1.9e6),    # a failed point
    ([1e3, 1e4], [0.99 + 0.05j, 0.9 + 0.3j], 1.9e6),              # leads: not an RC node
    ([1e3, 1e4], [0.99 - 0.05j, 0.8 - 0.4j], 0.0),                # no resistance
])
def test_sense_caps_rejects(f, h, r):
    with pytest.raises(ModelParamError):
        mp.sense_caps(f, h, r)


def band(f, g=80.0, f_low=6.5, f_high=51e3):
    s = 1j * np.asarray(f, dtype=float)
    return np.abs(g * s * f_low / ((s + f_low) * (1 + s / f_high)) / f_low)


def test_corners_known_answer():
    f = np.logspace(-1.3, 7, 416)
    f_low, f_high = mp.corners(f, band(f))
    # the corners of the product shift a little from the single-pole values
    assert f_low == pytest.approx(6.5, rel=2e-3)
    assert f_high == pytest.approx(51e3, rel=2e-3)
    assert mp.corners(f[::-1], band(f)[::-1]) == pytest.approx((f_low, f_high))


def test_corners_rejects_short_sweep():
    f = np.logspace(1.5, 7, 300)   # from 32 Hz: never 3 dB down on the low side
    with pytest.raises(ModelParamError):
        mp.corners(f, band(f))
    with pytest.raises(ModelParamError):
        mp.corners([1e2, 1e3, 1e4], [1.0, math.nan, 1.0])


def test_low_pass_corner_known_answer_and_rejects():
    f = np.logspace(0, 7, 351)
    h = np.abs(1 / (1 + 1j * f / 237e3))
    assert mp.low_pass_corner(f, h) == pytest.approx(237e3, rel=1e-3)
    assert mp.low_pass_corner(f[::-1], h[::-1]) == pytest.approx(237e3, rel=1e-3)
    with pytest.raises(ModelParamError):
        mp.low_pass_corner(f[:100], h[:100])       # stops at 1 kHz, before the pole


def test_band_shape_known_answer_and_rejects():
    assert mp.band_shape(1000.0, 1000.0, 1e9) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert mp.band_shape(1000.0, 1e-9, 1000.0) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    with pytest.raises(ModelParamError):
        mp.band_shape(1000.0, 51e3, 6.5)           # corners swapped
    with pytest.raises(ModelParamError):
        mp.band_shape(1000.0, math.nan, 51e3)


def test_noise_fit_known_answer_and_rejects():
    f = np.logspace(2, 3.7, 35)
    white, flicker = 9e-14, 4e-11               # (0.3 uV/rtHz)^2, 1/f corner 444 Hz
    density = np.sqrt(white + flicker / f)
    assert mp.noise_fit(f, density) == pytest.approx((white, flicker), rel=1e-9)
    assert mp.noise_fit(f[::-1], density[::-1]) == pytest.approx((white, flicker), rel=1e-9)
    with pytest.raises(ModelParamError):
        mp.noise_fit(f, -density)
    with pytest.raises(ModelParamError):
        mp.noise_fit(f[:2], density[:2])
    with pytest.raises(ModelParamError):
        mp.noise_fit(f, np.sqrt(white + flicker * f))   # rises with f: not white plus 1/f


def test_noise_rms_known_answer_and_rejects():
    f = np.logspace(2, 3.7, 35)
    density = np.full_like(f, 3e-7)
    assert mp.noise_rms(f, density, 500.0, 2000.0) == pytest.approx(3e-7 * math.sqrt(1500.0), rel=1e-9)
    assert mp.noise_rms(f[::-1], density[::-1], 500.0, 2000.0) == pytest.approx(3e-7 * math.sqrt(1500.0))
    with pytest.raises(ModelParamError):
        mp.noise_rms(f, density, 50.0, 2000.0)     # outside the points
    with pytest.raises(ModelParamError):
        mp.noise_rms(f, density[:-1], 500.0, 2000.0)
