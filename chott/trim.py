import math
import numbers
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

TARGET_MV_PER_K = 80.0
T1_C = 0.0
T2_C = 70.0
CODE_COUNT = 64
SENSOR_COUNT = 4
# V(OUT) - V(REFO): 0.27 to 0.45 V working at 0 and 70 C over the corners;
# an open SENSE sits at the mirror's compliance, a shorted one near 0 V
READING_MIN_V = 0.15
READING_MAX_V = 0.65
# V(REFO): tens of mV working; the bus pull-up takes an open line near VDD
REFO_MAX_V = 0.1
# |chord|: 1.2 to 1.4 mV/K by design, so twice or half of it falls outside
ST_MIN_MV_PER_K = 1.0
ST_MAX_MV_PER_K = 2.0


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    chord_v_per_k: float
    local_v_per_k: float
    predicted_mv_per_k: float
    t_op: float


@dataclass(frozen=True)
class Reading:
    v_out: float
    v_refo: float


def _finite(*values):
    return all(math.isfinite(value) for value in values)


def _number(value):
    return (
        isinstance(value, numbers.Real)
        and not isinstance(value, bool)
        and math.isfinite(value)
    )


def sense_reading(v_out, v_sens_ref):
    if not _finite(v_out, v_sens_ref):
        raise TrimError(
            f"V(OUT) = {v_out} V and V(SENS_REF) = {v_sens_ref} V must both be "
            "finite numbers: check the meter read-out"
        )
    # tile ground offset cancels here
    return v_out - v_sens_ref


def _check_temperatures(t1, t2):
    if t1 == t2:
        raise TrimError(
            f"T1 and T2 are both {t1} C: the slope needs two different "
            "tester temperatures"
        )
    if t2 < t1:
        raise TrimError(
            f"T2 = {t2} C is below T1 = {t1} C: the tester temperatures look "
            "swapped"
        )


def chord_slope(t1, v1, t2, v2):
    if not _finite(t1, v1, t2, v2):
        raise TrimError(
            f"Readings must be finite numbers: got V1 = {v1} V at T1 = {t1} C "
            f"and V2 = {v2} V at T2 = {t2} C"
        )
    _check_temperatures(t1, t2)
    chord = (v2 - v1) / (t2 - t1)
    if chord == 0.0:
        raise TrimError(
            f"ST is 0 mV/K: V1 and V2 are both {v1} V, so the sensor does not "
            "respond to temperature"
        )
    if chord > 0.0:
        raise TrimError(
            f"ST is {chord * 1e3:+.3f} mV/K: the sensor's ST is negative, so "
            "the readings or the tester temperatures look swapped"
        )
    return chord


def local_slope(chord, t_op, k, t1=T1_C, t2=T2_C):
    if not _finite(chord, t_op, k, t1, t2):
        raise TrimError(
            f"Chord {chord} V/K, T = {t_op} C and curvature k = {k} V/K^2 "
            "must be finite numbers"
        )
    # chord is the slope at the midpoint
    return chord + 2.0 * k * (t_op - 0.5 * (t1 + t2))


def load_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TrimError(f"Gain table {path} does not exist") from None
    table = {}
    line_of = {}
    header_seen = False
    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if not header_seen:
            if fields != ["code", "gain"]:
                raise TrimError(
                    f"Gain table {path} line {number} should be the header "
                    f"'code,gain' but reads {raw!r}"
                )
            header_seen = True
            continue
        try:
            code_text, gain_text = fields
            code, gain = int(code_text), float(gain_text)
        except ValueError:
            raise TrimError(
                f"Gain table {path} line {number} is not a 'code,gain' pair: "
                f"{raw!r}"
            ) from None
        if not 0 <= code < CODE_COUNT:
            raise TrimError(
                f"Gain table {path} line {number}: code {code} is outside "
                f"0 to {CODE_COUNT - 1}"
            )
        if not math.isfinite(gain) or gain <= 0.0:
            raise TrimError(
                f"Gain table {path} line {number}: gain {gain} for code {code} "
                "is not a finite positive number"
            )
        if code in table:
            raise TrimError(
                f"Gain table {path} lists code {code} twice, on lines "
                f"{line_of[code]} and {number}"
            )
        table[code] = gain
        line_of[code] = number
    if not header_seen:
        raise TrimError(f"Gain table {path} has no 'code,gain' header line")
    missing = [code for code in range(CODE_COUNT) if code not in table]
    if missing:
        listed = ", ".join(str(code) for code in missing)
        raise TrimError(f"Gain table {path} lacks code(s) {listed}")
    _gains(table, f"Gain table {path}")
    return table


def _gains(table, name="Gain table"):
    if sorted(table) != list(range(CODE_COUNT)):
        raise TrimError(
            f"{name} must hold codes 0 to {CODE_COUNT - 1} exactly once"
        )
    gains = [table[code] for code in range(CODE_COUNT)]
    for code in range(1, CODE_COUNT):
        if not gains[code] > gains[code - 1]:
            raise TrimError(
                f"{name}: gain does not rise from code {code - 1} "
                f"({gains[code - 1]:.4f}) to code {code} ({gains[code]:.4f}); "
                "it must increase with code"
            )
    return gains


def trim_range(table, target_mv_per_k=TARGET_MV_PER_K):
    gains = _gains(table)
    # half an end step beyond each end code
    st_min_mv = target_mv_per_k / (gains[-1] * math.sqrt(gains[-1] / gains[-2]))
    st_max_mv = target_mv_per_k / (gains[0] / math.sqrt(gains[1] / gains[0]))
    return st_min_mv, st_max_mv


def pick_code(st_v_per_k, table, target_mv_per_k=TARGET_MV_PER_K):
    if not math.isfinite(st_v_per_k):
        raise TrimError(f"ST is {st_v_per_k} V/K, not a finite number")
    gains = _gains(table)
    st_mv = abs(st_v_per_k) * 1e3
    st_min_mv, st_max_mv = trim_range(table, target_mv_per_k)
    if not st_min_mv <= st_mv <= st_max_mv:
        raise TrimError(
            f"ST is {st_v_per_k * 1e3:+.3f} mV/K, outside the trim range "
            f"{st_min_mv:.3f} to {st_max_mv:.3f} mV/K (magnitude)"
        )
    errors = [abs(gain * st_mv - target_mv_per_k) for gain in gains]
    # min() keeps the first, so ties go low
    return min(range(CODE_COUNT), key=errors.__getitem__)


def trim(t1, v1, t2, v2, t_op, k, table):
    chord = chord_slope(t1, v1, t2, v2)
    local = local_slope(chord, t_op, k, t1, t2)
    if local >= 0.0:
        raise TrimError(
            f"ST at {t_op} C comes out {local * 1e3:+.3f} mV/K: the curvature "
            f"k = {k} V/K^2 is too large for this sensor"
        )
    code = pick_code(local, table)
    return TrimResult(
        code=code,
        chord_v_per_k=chord,
        local_v_per_k=local,
        predicted_mv_per_k=table[code] * abs(local) * 1e3,
        t_op=t_op,
    )


def band_codes(t1, v1, t2, v2, k, table, bands=((T1_C, T2_C),)):
    chord = chord_slope(t1, v1, t2, v2)
    gains = _gains(table)
    st_min_mv, st_max_mv = trim_range(table)
    if not bands:
        raise TrimError("No temperature bands given: name at least one (lo, hi)")
    picks = []
    for band in bands:
        lo, hi = band
        if not _finite(lo, hi):
            raise TrimError(f"Band {lo} to {hi} C must have finite edges")
        if lo == hi:
            raise TrimError(f"Band {lo} to {hi} C is empty")
        if lo > hi:
            raise TrimError(
                f"Band {lo} to {hi} C is inverted: give the lower temperature "
                "first"
            )
        # tester points span the operating range
        if lo < T1_C or hi > T2_C:
            raise TrimError(
                f"Band {lo} to {hi} C reaches outside the operating range "
                f"{T1_C} to {T2_C} C"
            )
        edges_mv = []
        for t_edge in (lo, hi):
            local_mv = local_slope(chord, t_edge, k, t1, t2) * 1e3
            if not -st_max_mv <= local_mv <= -st_min_mv:
                raise TrimError(
                    f"ST at {t_edge} C is {local_mv:+.3f} mV/K, outside the "
                    f"trim range {st_min_mv:.3f} to {st_max_mv:.3f} mV/K "
                    "(magnitude)"
                )
            edges_mv.append(-local_mv)
        worst = [
            max(abs(gain * st_mv / TARGET_MV_PER_K - 1.0) for st_mv in edges_mv)
            for gain in gains
        ]
        code = min(range(CODE_COUNT), key=worst.__getitem__)
        picks.append(((lo, hi), code, worst[code]))
    return picks


def tester_error(dt1, dt2, t1=T1_C, t2=T2_C):
    if not _finite(dt1, dt2, t1, t2):
        raise TrimError(
            f"Tester errors dT1 = {dt1} K, dT2 = {dt2} K and temperatures "
            f"{t1} C, {t2} C must be finite numbers"
        )
    if t1 == t2:
        raise TrimError(
            f"T1 and T2 are both {t1} C: the slope needs two different "
            "tester temperatures"
        )
    # chord assumed over chord true
    return (t2 + dt2 - t1 - dt1) / (t2 - t1) - 1.0


def _check_readings(readings, t1, t2):
    if not isinstance(readings, Mapping):
        raise TrimError(
            f"Readings must map each sensor 0 to {SENSOR_COUNT - 1} to its two "
            f"insertions, not a {type(readings).__name__}"
        )
    for sensor in readings:
        if not (
            isinstance(sensor, numbers.Integral)
            and not isinstance(sensor, bool)
            and 0 <= sensor < SENSOR_COUNT
        ):
            raise TrimError(
                f"Sensor {sensor!r} is not one of 0 to {SENSOR_COUNT - 1}: "
                "check the SS setting of that reading"
            )
    missing = [sensor for sensor in range(SENSOR_COUNT) if sensor not in readings]
    if missing:
        listed = ", ".join(str(sensor) for sensor in missing)
        raise TrimError(
            f"No readings for sensor(s) {listed}: the tester must read all "
            f"{SENSOR_COUNT} sensors at both temperatures"
        )
    for sensor in range(SENSOR_COUNT):
        pair = readings[sensor]
        if (
            not isinstance(pair, Sequence)
            or isinstance(pair, str)
            or len(pair) != 2
        ):
            raise TrimError(
                f"Sensor {sensor} needs two readings, one at T1 = {t1} C and "
                f"one at T2 = {t2} C, but got {pair!r}"
            )
        for reading, t in zip(pair, (t1, t2)):
            if not isinstance(reading, Reading):
                raise TrimError(
                    f"Sensor {sensor} at {t} C: {reading!r} is not a "
                    "Reading(v_out, v_refo)"
                )
            for name, value in (("V(OUT)", reading.v_out), ("V(REFO)", reading.v_refo)):
                if not _number(value):
                    raise TrimError(
                        f"Sensor {sensor} at {t} C: {name} = {value!r} V is not "
                        "a finite number: check the meter read-out"
                    )


def _line_faults(pair, t1, t2):
    faults = []
    for reading, t in zip(pair, (t1, t2)):
        # open Kelvin line first: it spoils the difference
        if abs(reading.v_refo) > REFO_MAX_V:
            faults.append(
                f"at {t} C V(REFO) reads {reading.v_refo:.3f} V, more than "
                f"{REFO_MAX_V} V from the tile ground: its SENS_REF line looks open"
            )
            continue
        value = sense_reading(reading.v_out, reading.v_refo)
        window = f"the {READING_MIN_V} to {READING_MAX_V} V of a working sensor"
        if value > READING_MAX_V:
            faults.append(
                f"at {t} C V(OUT) - V(REFO) is {value:.3f} V, above {window}: "
                "its SENSE line looks open (the mirror at its compliance)"
            )
        elif value < READING_MIN_V:
            faults.append(
                f"at {t} C V(OUT) - V(REFO) is {value:.3f} V, below {window}: "
                "its SENSE line looks shorted to ground"
            )
    return faults


def _trim_sensor(pair, t_op, k, table, t1, t2):
    faults = _line_faults(pair, t1, t2)
    if faults:
        raise TrimError("; ".join(faults))
    v1, v2 = (sense_reading(reading.v_out, reading.v_refo) for reading in pair)
    chord = chord_slope(t1, v1, t2, v2)
    if not ST_MIN_MV_PER_K <= abs(chord) * 1e3 <= ST_MAX_MV_PER_K:
        raise TrimError(
            f"ST is {chord * 1e3:+.3f} mV/K, outside the {ST_MIN_MV_PER_K} to "
            f"{ST_MAX_MV_PER_K} mV/K of a working sensor (magnitude)"
        )
    return trim(t1, v1, t2, v2, t_op, k, table)


def trim_sensors(readings, t_op, k, table, t1=T1_C, t2=T2_C):
    """One code per sensor from {sensor: (Reading at t1, Reading at t2)}.

    Returns (codes, refused): {sensor: TrimResult} for the good sensors and
    {sensor: message} for those refused. Garbled input raises TrimError.
    """
    for name, value in (("T1", t1), ("T2", t2), ("T_op", t_op), ("k", k)):
        if not _number(value):
            raise TrimError(f"{name} = {value!r} must be a finite number")
    _check_temperatures(t1, t2)
    _gains(table)
    _check_readings(readings, t1, t2)
    codes, refused = {}, {}
    for sensor in range(SENSOR_COUNT):
        try:
            codes[sensor] = _trim_sensor(readings[sensor], t_op, k, table, t1, t2)
        except TrimError as error:
            refused[sensor] = f"Sensor {sensor}: {error}"
    return codes, refused
