"""Parameters of the Verilog-A model from the block runs: fits and corner readings."""
import math

import numpy as np

BITS = 6
CODE_COUNT = 1 << BITS


class ModelParamError(ValueError):
    pass


def _vectors(name, *columns, least=2):
    try:
        arrays = [np.asarray(column, dtype=float) for column in columns]
    except (TypeError, ValueError):
        raise ModelParamError(f"{name}: the readings are not numbers") from None
    lengths = {array.shape for array in arrays}
    if len(lengths) != 1 or arrays[0].ndim != 1:
        raise ModelParamError(
            f"{name}: the readings must be 1-D columns of equal length, got "
            f"{[array.shape for array in arrays]}"
        )
    if arrays[0].size < least:
        raise ModelParamError(f"{name}: {arrays[0].size} readings, at least {least} needed")
    for array in arrays:
        if not np.isfinite(array).all():
            bad = int(np.flatnonzero(~np.isfinite(array))[0])
            raise ModelParamError(f"{name}: reading {bad} is not a finite number")
    return arrays


def quadratic(t, v, t0):
    """V = v0 + st (t - t0) + k (t - t0)^2 by least squares: (v0, st, k, largest residual)."""
    t, v = _vectors("sensor sweep", t, v, least=4)
    if np.unique(t).size < 3:
        raise ModelParamError("sensor sweep: a quadratic needs three different temperatures")
    if not math.isfinite(t0):
        raise ModelParamError(f"sensor sweep: T0 = {t0} is not a finite temperature")
    d = t - t0
    basis = np.column_stack([np.ones_like(d), d, d * d])
    (v0, st, k), *_ = np.linalg.lstsq(basis, v, rcond=None)
    residual = float(np.max(np.abs(v - basis @ np.array([v0, st, k]))))
    if abs(st) * np.ptp(t) < 1e-6:
        raise ModelParamError("sensor sweep: the sense voltage moves under 1 uV over the "
                              "sweep: the sensor does not respond to temperature")
    if st > 0.0:
        raise ModelParamError(f"sensor sweep: ST is {st * 1e3:+.3f} mV/K at {t0:g} C; the "
                              "sensor's ST is negative, so the sweep looks reversed")
    return float(v0), float(st), float(k), residual


def line(x, y):
    """y = offset + gain x by least squares: (offset, gain)."""
    x, y = _vectors("buffer sweep", x, y, least=2)
    if np.ptp(x) == 0.0:
        raise ModelParamError("buffer sweep: the input does not move, so no gain can be read")
    gain, offset = np.polyfit(x, y, 1)
    return float(offset), float(gain)


def bit_weights(values):
    """value(code) = base + sum of bit weights, by least squares over the codes given.

    values maps code -> value. Returns (base, [w0 .. w5], largest residual as a share
    of the value). Every bit must be set in some code and clear in another, with the
    codes independent enough to tell the seven unknowns apart.
    """
    if not isinstance(values, dict) or not values:
        raise ModelParamError("bit weights: no codes were measured")
    codes = sorted(values)
    for code in codes:
        if not (isinstance(code, int) and 0 <= code < CODE_COUNT):
            raise ModelParamError(f"bit weights: code {code!r} is outside 0 to {CODE_COUNT - 1}")
    y = _vectors("bit weights", [values[code] for code in codes], least=BITS + 1)[0]
    basis = np.array([[1.0] + [float((code >> bit) & 1) for bit in range(BITS)] for code in codes])
    if np.linalg.matrix_rank(basis) < BITS + 1:
        raise ModelParamError(
            f"bit weights: codes {codes} do not set and clear every bit independently"
        )
    solution, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = float(np.max(np.abs(basis @ solution - y) / np.abs(y)))
    return float(solution[0]), [float(w) for w in solution[1:]], residual


def sense_caps(f, h, r_sense):
    """Capacitances of the sense node from its response h = V(SENSE)/V(source) over f.

    h = (1 + s r Cf) / (1 + s r (Cf + Cin)): r is the sensor's output resistance, Cin
    loads SENSE, Cf couples SENSE to the source side (the sensor's own capacitance and
    the band-pass loop's finite gain). Linear least squares on
    s r ((h - 1) Cf + h Cin) = 1 - h. Returns (Cf, Cin, largest residual of that equation).
    """
    f, = _vectors("sense sweep", f, least=2)
    try:
        h = np.asarray(h, dtype=complex)
    except (TypeError, ValueError):
        raise ModelParamError("sense sweep: the response is not complex numbers") from None
    if h.shape != f.shape:
        raise ModelParamError(f"sense sweep: {f.size} frequencies but {h.size} responses")
    if not np.isfinite(h).all() or (f <= 0).any() or np.unique(f).size < 2:
        raise ModelParamError("sense sweep: the response must be finite at two or more "
                              "distinct positive frequencies")
    if not (math.isfinite(r_sense) and r_sense > 0.0):
        raise ModelParamError(f"sense sweep: r_sense = {r_sense} Ohm is not a positive resistance")
    s = 2j * math.pi * f * r_sense
    basis = np.column_stack([s * (h - 1), s * h])
    rhs = 1 - h
    matrix = np.vstack([basis.real, basis.imag])
    vector = np.concatenate([rhs.real, rhs.imag])
    (c_f, c_in), *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    residual = float(np.max(np.abs(matrix @ np.array([c_f, c_in]) - vector)))
    if not (c_in > 0.0 and c_f >= 0.0):
        raise ModelParamError(
            f"sense sweep: the fit gives Cf = {c_f:.3g} F and Cin = {c_in:.3g} F; SENSE "
            "does not lag as an RC node"
        )
    return float(c_f), float(c_in), residual


def corners(f, h, f_mid=1000.0):
    """Lower and upper -3 dB frequencies of a band-pass magnitude about its value at f_mid.

    Interpolated in log frequency and dB between the sweep's points; a sweep that
    does not reach below either edge fails.
    """
    f, h = _vectors("band sweep", f, h, least=3)
    order = np.argsort(f)
    f, h = f[order], np.abs(h[order])
    if (np.diff(f) <= 0).any() or (f <= 0).any() or (h <= 0).any():
        raise ModelParamError("band sweep: frequencies must be positive and distinct, "
                              "magnitudes positive")
    if not f[0] < f_mid < f[-1]:
        raise ModelParamError(f"band sweep: {f_mid:g} Hz is outside the sweep")
    db = 20.0 * np.log10(h)
    mid = float(np.interp(math.log10(f_mid), np.log10(f), db))
    edge = mid - 20.0 * math.log10(math.sqrt(2.0))
    centre = int(np.searchsorted(f, f_mid))
    low = high = None
    for i in range(centre - 1, 0, -1):
        if db[i - 1] < edge <= db[i]:
            low = _cross(f[i - 1], db[i - 1], f[i], db[i], edge)
            break
    for i in range(centre, f.size - 1):
        if db[i] >= edge > db[i + 1]:
            high = _cross(f[i], db[i], f[i + 1], db[i + 1], edge)
            break
    if low is None or high is None:
        raise ModelParamError("band sweep: the magnitude does not fall 3 dB on both sides "
                              f"of {f_mid:g} Hz within the sweep")
    return low, high


def low_pass_corner(f, h):
    """-3 dB frequency of a low-pass magnitude about its value at the lowest frequency."""
    f, h = _vectors("low-pass sweep", f, h, least=3)
    order = np.argsort(f)
    f, h = f[order], np.abs(h[order])
    if (np.diff(f) <= 0).any() or (f <= 0).any() or (h <= 0).any():
        raise ModelParamError("low-pass sweep: frequencies must be positive and distinct, "
                              "magnitudes positive")
    db = 20.0 * np.log10(h)
    edge = db[0] - 20.0 * math.log10(math.sqrt(2.0))
    for i in range(f.size - 1):
        if db[i] >= edge > db[i + 1]:
            return _cross(f[i], db[i], f[i + 1], db[i + 1], edge)
    raise ModelParamError("low-pass sweep: the magnitude does not fall 3 dB within the sweep")


def _cross(f1, d1, f2, d2, level):
    x1, x2 = math.log10(f1), math.log10(f2)
    return float(10.0 ** (x1 + (level - d1) * (x2 - x1) / (d2 - d1)))


def band_shape(f, f_low, f_high):
    """|s wL / (s + wL)| x |1 / (1 + s/wH)| at f: the band-pass less its mid-band gain."""
    for value in (f, f_low, f_high):
        if not (math.isfinite(value) and value > 0.0):
            raise ModelParamError(f"band shape: {value} Hz is not a finite positive frequency")
    if not f_low < f_high:
        raise ModelParamError(f"band shape: fL = {f_low:g} Hz is not below fH = {f_high:g} Hz")
    return (f / math.hypot(f, f_low)) / math.hypot(1.0, f / f_high)


def noise_fit(f, density):
    """density^2 = white + flicker / f by least squares on relative error.

    Returns (white, flicker) in V^2/Hz and V^2; density in V/sqrt(Hz).
    """
    f, density = _vectors("noise spectrum", f, density, least=3)
    if (f <= 0).any() or (density <= 0).any():
        raise ModelParamError("noise spectrum: frequencies and densities must be positive")
    if np.unique(f).size < 2:
        raise ModelParamError("noise spectrum: a white and a 1/f part need two frequencies")
    power = density ** 2
    basis = np.column_stack([np.ones_like(f), 1.0 / f]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white < 0.0 or flicker < 0.0:
        raise ModelParamError(
            f"noise spectrum: the fit gives a negative part (white {white:.3g} V^2/Hz, "
            f"1/f {flicker:.3g} V^2): the spectrum is not white plus 1/f"
        )
    return float(white), float(flicker)


def noise_rms(f, density, f1, f2):
    """rms of a density (V/sqrt(Hz)) from f1 to f2: trapezoids in power, ends log-interpolated."""
    f, density = _vectors("noise spectrum", f, density, least=2)
    order = np.argsort(f)
    f, power = f[order], density[order] ** 2
    if (np.diff(f) <= 0).any() or (f <= 0).any():
        raise ModelParamError("noise spectrum: frequencies must be positive and distinct")
    if not (f[0] <= f1 < f2 <= f[-1]):
        raise ModelParamError(f"noise spectrum: {f1:g} to {f2:g} Hz is outside the points")
    ends = np.exp(np.interp(np.log([f1, f2]), np.log(f), np.log(power)))
    inside = (f > f1) & (f < f2)
    grid = np.concatenate([[f1], f[inside], [f2]])
    values = np.concatenate([[ends[0]], power[inside], [ends[1]]])
    return float(math.sqrt(np.trapezoid(values, grid)))
