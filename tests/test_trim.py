import math
import re
import tomllib
from pathlib import Path

import pytest

import chott.trim
from chott.trim import (
    T1_C,
    T2_C,
    TARGET_MV_PER_K,
    Reading,
    TrimError,
    band_codes,
    chord_slope,
    load_table,
    local_slope,
    pick_code,
    sense_reading,
    trim,
    trim_range,
    trim_sensors,
)

CASES = Path(__file__).parent / "cases"
LINEAR_TABLE = CASES / "gain_table_linear.csv"


def readings(name):
    return tomllib.loads((CASES / name).read_text())


@pytest.fixture(scope="module")
def table():
    return load_table(LINEAR_TABLE)


def linear_gain(code):
    return 40.0 * (1.0 + code / 63.0)


# linear table: gain 40 * (1 + code/63), so for |ST| in mV/K the ideal code is
# c* = 63 * (80 / |ST| / 40 - 1) and the nearest integer wins


def test_constants():
    assert (TARGET_MV_PER_K, T1_C, T2_C) == (80.0, 0.0, 70.0)


def test_load_table_reads_linear_table(table):
    assert sorted(table) == list(range(64))
    for code, gain in table.items():
        assert gain == pytest.approx(linear_gain(code), abs=1e-9)


def test_trim_range_of_linear_table(table):
    # lower: 80 / (80 * sqrt(80 / 79.365)) = sqrt(0.99206) = 0.99602 mV/K
    # upper: 80 / (40 / sqrt(40.635 / 40)) = 2 * sqrt(1.015873) = 2.01581 mV/K
    st_min_mv, st_max_mv = trim_range(table)
    assert st_min_mv == pytest.approx(0.996024, abs=1e-6)
    assert st_max_mv == pytest.approx(2.015811, abs=1e-6)


def test_trim_known_code(table):
    # ST = (0.429 - 0.520) / 70 = -1.300 mV/K; c* = 63 * (61.538 / 40 - 1) = 33.92
    # code 34: 40 * 97/63 = 61.587 -> 80.063 mV/K (off 0.063)
    # code 33: 60.952 -> 79.238 mV/K (off 0.762)
    r = readings("readings_linear.toml")
    result = trim(r["t1_c"], r["v1"], r["t2_c"], r["v2"], 35.0, 0.0, table)
    assert result.code == 34
    assert result.chord_v_per_k == pytest.approx(-1.30e-3, rel=1e-9)
    assert result.local_v_per_k == pytest.approx(-1.30e-3, rel=1e-9)
    assert result.predicted_mv_per_k == pytest.approx(61.587302 * 1.30, rel=1e-6)
    assert result.t_op == 35.0


def test_slope_off_by_two_changes_code(table):
    # -1.30 mV/K gives code 34; twice that, -2.60 mV/K, needs gain 30.8 < 40
    assert pick_code(-1.30e-3, table) == 34
    with pytest.raises(TrimError, match="outside the trim range"):
        pick_code(-2.60e-3, table)
    # -1.00 mV/K needs gain 80 (code 63); -2.00 mV/K needs gain 40 (code 0)
    assert pick_code(-1.00e-3, table) == 63
    assert pick_code(-2.00e-3, table) == 0


def test_tie_goes_to_lower_code():
    # gain = 32 + code: code 32 is 64, code 33 is 65; at 1.25 mV/K they give
    # 80.0 and 81.25 mV/K, both 0.625 from a target of 80.625
    table = {code: 32.0 + code for code in range(64)}
    assert pick_code(-1.25e-3, table, target_mv_per_k=80.625) == 32


def test_swapped_temperatures():
    with pytest.raises(TrimError, match="tester temperatures look swapped"):
        chord_slope(70.0, 0.429, 0.0, 0.520)


def test_positive_slope():
    # readings swapped: (0.520 - 0.429) / 70 = +1.300 mV/K
    with pytest.raises(TrimError, match=r"ST is \+1\.300 mV/K: .* look swapped"):
        chord_slope(0.0, 0.429, 70.0, 0.520)


def test_zero_slope():
    with pytest.raises(TrimError, match="does not respond to temperature"):
        chord_slope(0.0, 0.5, 70.0, 0.5)


def test_equal_temperatures():
    with pytest.raises(TrimError, match="two different tester temperatures"):
        chord_slope(25.0, 0.520, 25.0, 0.429)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_readings(bad, table):
    with pytest.raises(TrimError, match="must be finite numbers"):
        chord_slope(0.0, bad, 70.0, 0.429)
    with pytest.raises(TrimError, match="must be finite numbers"):
        trim(0.0, 0.520, bad, 0.429, 35.0, 0.0, table)
    with pytest.raises(TrimError, match="finite numbers"):
        sense_reading(bad, 0.0)


def test_st_outside_trim_range(table):
    # (0.520 - 0.5) / 70 -> -0.286 mV/K, below 0.996 mV/K
    with pytest.raises(
        TrimError,
        match=r"ST is -0\.286 mV/K, outside the trim range 0\.996 to 2\.016 mV/K",
    ):
        trim(0.0, 0.520, 70.0, 0.500, 35.0, 0.0, table)


@pytest.mark.parametrize(
    "name, t_op, code, slope",
    [
        # chord -1.300 mV/K is the slope at 35 C: code 34 (see above)
        ("readings_curved_up.toml", 35.0, 34, -1.300e-3),
        # 0 C: -1.335 mV/K, c* = 63 * (59.925 / 40 - 1) = 31.38 -> 31
        ("readings_curved_up.toml", 0.0, 31, -1.335e-3),
        # 70 C: -1.265 mV/K, c* = 63 * (63.241 / 40 - 1) = 36.61 -> 37
        ("readings_curved_up.toml", 70.0, 37, -1.265e-3),
        # curvature mirrored: 0 C is -1.265 mV/K, 70 C is -1.335 mV/K
        ("readings_curved_down.toml", 0.0, 37, -1.265e-3),
        ("readings_curved_down.toml", 70.0, 31, -1.335e-3),
    ],
)
def test_local_slope_code(table, name, t_op, code, slope):
    r = readings(name)
    k = r["k_v_per_k2"]
    # exact derivative of V = a + b T + k T^2 with b the slope at 0 C
    b = (r["v2"] - r["v1"]) / 70.0 - k * 70.0
    exact = b + 2.0 * k * t_op
    assert exact == pytest.approx(slope, rel=1e-9)
    result = trim(r["t1_c"], r["v1"], r["t2_c"], r["v2"], t_op, k, table)
    assert result.local_v_per_k == pytest.approx(exact, rel=1e-9)
    assert result.code == code == pick_code(exact, table)


def test_curvature_moves_code_off_chord(table):
    r = readings("readings_curved_up.toml")
    args = (r["t1_c"], r["v1"], r["t2_c"], r["v2"])
    chord_code = pick_code(chord_slope(*args), table)
    assert chord_code == 34
    assert trim(*args, 0.0, r["k_v_per_k2"], table).code != chord_code
    assert trim(*args, 70.0, r["k_v_per_k2"], table).code != chord_code


def test_local_slope_formula():
    # chord -1.3 mV/K at 35 C, k = 0.5 uV/K^2: -1.3 + 2 * 0.5e-3 * (10 - 35) mV/K
    assert local_slope(-1.3e-3, 10.0, 5e-7) == pytest.approx(-1.325e-3, rel=1e-12)
    assert local_slope(-1.3e-3, 35.0, 5e-7) == pytest.approx(-1.3e-3, rel=1e-12)


def test_tester_error_on_t2():
    # die at 70.1 C, tester assumes 70 C: 70.1 / 70 - 1 = 0.1 / 70 = 0.143 %
    assert chott.trim.tester_error(0.0, 0.1) == pytest.approx(0.1 / 70.0, rel=1e-9)
    assert chott.trim.tester_error(0.0, 0.1) == pytest.approx(0.00142857, rel=1e-5)
    # same shift at both ends leaves the chord alone
    assert chott.trim.tester_error(0.3, 0.3) == pytest.approx(0.0, abs=1e-12)


def test_tester_error_moves_trimmed_sensitivity(table):
    # exact readings: chord -1.300 mV/K, code 34, predicted 61.587 * 1.300
    # hot T2: chord -0.09113 / 70 = -1.30186 mV/K, still code 34, so the
    # predicted sensitivity reads 70.1 / 70 high against the true 61.587 * 1.300
    exact = readings("readings_linear.toml")
    hot = readings("readings_t2_hot.toml")
    good = trim(exact["t1_c"], exact["v1"], exact["t2_c"], exact["v2"], 35.0, 0.0, table)
    off = trim(hot["t1_c"], hot["v1"], hot["t2_c"], hot["v2"], 35.0, 0.0, table)
    assert off.code == good.code == 34
    expected = chott.trim.tester_error(0.0, hot["t2_true_c"] - hot["t2_c"])
    assert off.chord_v_per_k / good.chord_v_per_k - 1.0 == pytest.approx(expected, rel=1e-6)
    true_mv_per_k = table[off.code] * 1.30
    assert off.predicted_mv_per_k / true_mv_per_k - 1.0 == pytest.approx(expected, rel=1e-6)


def test_sense_reading_cancels_ground_offset(table):
    # true sensor: (0.429 - 0.520) / 70 = -1.300 mV/K, code 34
    # raw V(OUT): (0.435 - 0.525) / 70 = -1.2857 mV/K, 1 mV / 70 = 14.3 uV/K off;
    # c* = 63 * (62.222 / 40 - 1) = 35.0 -> code 35
    r = readings("readings_ground_offset.toml")
    v1 = sense_reading(r["v_out1"], r["v_sens_ref1"])
    v2 = sense_reading(r["v_out2"], r["v_sens_ref2"])
    assert (v1, v2) == pytest.approx((0.520, 0.429), abs=1e-12)
    chord = chord_slope(r["t1_c"], v1, r["t2_c"], v2)
    raw = chord_slope(r["t1_c"], r["v_out1"], r["t2_c"], r["v_out2"])
    assert chord == pytest.approx(-1.300e-3, rel=1e-9)
    assert raw - chord == pytest.approx(1e-3 / 70.0, rel=1e-6)
    assert pick_code(chord, table) == 34
    assert pick_code(raw, table) == 35


def test_one_band_balances_edges(table):
    # 0 to 70 C spans -1.335 to -1.265 mV/K; code 34 (61.587):
    # 0 C: 61.587 * 1.335 / 80 - 1 = +2.774 %, 70 C: 61.587 * 1.265 / 80 - 1 = -2.615 %
    # code 33 is off -3.619 % at 70 C, code 35 +3.833 % at 0 C
    r = readings("readings_curved_up.toml")
    [(band, code, worst)] = band_codes(
        r["t1_c"], r["v1"], r["t2_c"], r["v2"], r["k_v_per_k2"], table
    )
    assert band == (0.0, 70.0)
    assert code == 34
    assert worst == pytest.approx(0.027738, abs=1e-6)
    error_0 = table[code] * 1.335 / 80.0 - 1.0
    error_70 = table[code] * 1.265 / 80.0 - 1.0
    assert error_0 > 0.0 > error_70


def test_two_bands_get_own_codes(table):
    # 0 to 10 C: -1.335 to -1.325 mV/K; code 32 (60.317) is +0.655 % / -0.099 %,
    # code 31 is -1.151 % at 10 C, code 33 +1.714 % at 0 C
    # 60 to 70 C: -1.275 to -1.265 mV/K; code 36 (62.857) is +0.179 % / -0.607 %,
    # code 35 is -1.611 % at 70 C, code 37 +1.190 % at 60 C
    r = readings("readings_curved_up.toml")
    picks = band_codes(
        r["t1_c"], r["v1"], r["t2_c"], r["v2"], r["k_v_per_k2"], table,
        bands=((0.0, 10.0), (60.0, 70.0)),
    )
    assert [(band, code) for band, code, _ in picks] == [((0.0, 10.0), 32), ((60.0, 70.0), 36)]
    assert picks[0][2] == pytest.approx(0.006548, abs=1e-6)
    assert picks[1][2] == pytest.approx(0.006071, abs=1e-6)


@pytest.mark.parametrize(
    "name, worse_edge_mv, better_edge_mv",
    [
        # curving up: 0 C edge (-1.335 mV/K) is worse, +2.774 % against -2.615 %
        ("readings_curved_up.toml", 1.335, 1.265),
        # curving down: 70 C edge (-1.335 mV/K) is worse, same numbers
        ("readings_curved_down.toml", 1.335, 1.265),
    ],
)
def test_band_takes_worse_edge(table, name, worse_edge_mv, better_edge_mv):
    # the 0 C edge alone would pick 31 (or 37), the 70 C edge alone 37 (or 31),
    # the larger signed error would pick code 0; only the worse |error| picks 34
    r = readings(name)
    [(_, code, worst)] = band_codes(
        r["t1_c"], r["v1"], r["t2_c"], r["v2"], r["k_v_per_k2"], table
    )
    assert code == 34
    worse = abs(table[code] * worse_edge_mv / 80.0 - 1.0)
    better = abs(table[code] * better_edge_mv / 80.0 - 1.0)
    assert worse > better
    assert worst == pytest.approx(worse, rel=1e-6)
    edge_slope = local_slope(chord_slope(0.0, r["v1"], 70.0, r["v2"]),
                             0.0 if r["k_v_per_k2"] > 0 else 70.0, r["k_v_per_k2"])
    assert edge_slope == pytest.approx(-worse_edge_mv * 1e-3, rel=1e-9)


@pytest.mark.parametrize(
    "band, message",
    [
        ((10.0, 10.0), "is empty"),
        ((70.0, 0.0), "is inverted"),
        ((-10.0, 70.0), "outside the operating range"),
        ((0.0, 85.0), "outside the operating range"),
    ],
)
def test_bad_band(table, band, message):
    with pytest.raises(TrimError, match=message):
        band_codes(0.0, 0.520, 70.0, 0.429, 0.0, table, bands=(band,))


def test_band_edge_outside_trim_range(table):
    # k = 20 uV/K^2: 0 C slope -1.3 - 2 * 0.02 * 35 = -2.70 mV/K, beyond 2.016
    with pytest.raises(TrimError, match=r"ST at 0\.0 C is -2\.700 mV/K, outside the trim range"):
        band_codes(0.0, 0.520, 70.0, 0.429, 2e-5, table)


def write_table(tmp_path, edit):
    # a copy of the linear table with one edit; code c sits on line c + 4
    lines = LINEAR_TABLE.read_text().splitlines()
    path = tmp_path / "gain_table.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def row(lines, code):
    return lines.index(f"{code},{linear_gain(code):.9f}")


def test_load_table_missing_file(tmp_path):
    with pytest.raises(TrimError, match="does not exist"):
        load_table(tmp_path / "nowhere.csv")


def test_load_table_duplicate_code(tmp_path):
    def duplicate(lines):
        lines.insert(row(lines, 21), f"20,{linear_gain(20):.9f}")
        return lines
    with pytest.raises(TrimError, match="lists code 20 twice"):
        load_table(write_table(tmp_path, duplicate))


def test_load_table_missing_code(tmp_path):
    def drop(lines):
        del lines[row(lines, 40)]
        return lines
    with pytest.raises(TrimError, match=r"lacks code\(s\) 40$"):
        load_table(write_table(tmp_path, drop))


def test_load_table_non_increasing_gain(tmp_path):
    def flatten(lines):
        lines[row(lines, 20)] = f"20,{linear_gain(19):.9f}"
        return lines
    with pytest.raises(TrimError, match="does not rise from code 19 .* to code 20"):
        load_table(write_table(tmp_path, flatten))


def test_load_table_non_finite_gain(tmp_path):
    def spoil(lines):
        lines[row(lines, 5)] = "5,nan"
        return lines
    with pytest.raises(TrimError, match="line 9: gain nan for code 5"):
        load_table(write_table(tmp_path, spoil))


@pytest.mark.parametrize("garbled", ["12;47.6", "12", "twelve,47.6", "12,47.6,1"])
def test_load_table_garbled_line(tmp_path, garbled):
    def garble(lines):
        lines[row(lines, 12)] = garbled
        return lines
    with pytest.raises(TrimError, match="line 16 is not a 'code,gain' pair"):
        load_table(write_table(tmp_path, garble))


def test_load_table_missing_header(tmp_path):
    def behead(lines):
        lines.remove("code,gain")
        return lines
    with pytest.raises(TrimError, match="should be the header 'code,gain'"):
        load_table(write_table(tmp_path, behead))


# the committed trim data, as the trim bench reads it
def test_committed_table_and_curvature():
    root = Path(__file__).parent.parent
    committed = load_table(root / "chott" / "gain_table.csv")
    st_min_mv, st_max_mv = trim_range(committed)
    # the sensor's 1.35 mV/K must sit well inside the table's range
    assert st_min_mv < 1.2 and st_max_mv > 1.5
    k = tomllib.loads((root / "chott" / "curvature.toml").read_text())["k_v_per_k2"]
    # design curvature: under 1% of ST over 70 K, so |2 k 35 K| < 0.01 x 1.35 mV/K
    assert math.isfinite(k) and abs(2 * k * 35) < 0.01 * 1.35e-3


# four sensors on the committed gain table

COMMITTED_TABLE = Path(__file__).parent.parent / "chott" / "gain_table.csv"
FOUR = readings("readings_four_sensors.toml")
BROKEN = readings("readings_broken_lines.toml")


@pytest.fixture(scope="module")
def committed():
    return load_table(COMMITTED_TABLE)


def four_sensors():
    return {
        sensor: tuple(Reading(v_out, v_refo) for v_out, v_refo in zip(s["v_out"], s["v_refo"]))
        for sensor, s in enumerate(FOUR["sensor"])
    }


def with_difference(pair, d1, d2):
    # same REFO, V(OUT) - V(REFO) set to d1 and d2
    return tuple(Reading(refo + d, refo) for refo, d in zip((r.v_refo for r in pair), (d1, d2)))


def scaled(pair, factor):
    # V(OUT) - V(REFO) swing scaled about its 0 C value
    d1, d2 = (r.v_out - r.v_refo for r in pair)
    return with_difference(pair, d1, d1 + factor * (d2 - d1))


def nearest_code(st_mv, table):
    # the two codes whose gains bracket 80 / ST; the nearer product wins
    upper = next(code for code in range(64) if table[code] >= TARGET_MV_PER_K / st_mv)
    assert 0 < upper
    return min((upper - 1, upper), key=lambda code: abs(table[code] * st_mv - TARGET_MV_PER_K))


def test_four_sensor_readings_are_as_typed():
    # differences fall 70 K x ST from 0 to 70 C, inside the working window
    for s in FOUR["sensor"]:
        d1, d2 = (out - refo for out, refo in zip(s["v_out"], s["v_refo"]))
        assert (d1 - d2) / 70.0 == pytest.approx(s["st_mv_per_k"] * 1e-3, rel=1e-9)
        assert 0.27 <= d2 < d1 <= 0.45


@pytest.mark.parametrize("t_op, k", [(35.0, 0.0), (0.0, 5e-7), (70.0, 5e-7)])
def test_four_known_slopes_give_known_codes(committed, t_op, k):
    # |ST| at T_op is the chord's |ST| less 2 k (T_op - 35 C)
    codes, refused = trim_sensors(four_sensors(), t_op, k, committed)
    assert refused == {}
    assert sorted(codes) == [0, 1, 2, 3]
    for sensor, s in enumerate(FOUR["sensor"]):
        result = codes[sensor]
        st_mv = s["st_mv_per_k"] - 2.0 * k * 1e3 * (t_op - 35.0)
        assert result.chord_v_per_k == pytest.approx(-s["st_mv_per_k"] * 1e-3, rel=1e-9)
        assert result.local_v_per_k == pytest.approx(-st_mv * 1e-3, rel=1e-9)
        assert result.code == nearest_code(st_mv, committed)
        # within half a step of 80 mV/K
        step = committed[result.code + 1] / committed[result.code] - 1.0
        assert abs(result.predicted_mv_per_k / TARGET_MV_PER_K - 1.0) <= 0.5 * step
    assert len({result.code for result in codes.values()}) == 4


def test_reading_on_out_alone_is_off_by_the_tile_ground(committed):
    # tile ground 1 mV (2 mV on sensor 3) higher when hot: V(OUT)'s chord is
    # 14.3 uV/K (28.6 uV/K) flatter than the Kelvin reading's
    codes, _ = trim_sensors(four_sensors(), 35.0, 0.0, committed)
    for sensor, s in enumerate(FOUR["sensor"]):
        raw = chord_slope(0.0, s["v_out"][0], 70.0, s["v_out"][1])
        ground_step = s["v_refo"][1] - s["v_refo"][0]
        assert raw - codes[sensor].chord_v_per_k == pytest.approx(ground_step / 70.0, rel=1e-6)
    # sensor 3: 28.6 / 1600 = 1.8 %, over a whole code step (at most 1.6 %)
    raw = chord_slope(0.0, FOUR["sensor"][3]["v_out"][0], 70.0, FOUR["sensor"][3]["v_out"][1])
    assert pick_code(raw, committed) != codes[3].code


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("sensor", [0, 1, 2, 3])
def test_slope_off_by_two_refused(committed, sensor, factor):
    good, _ = trim_sensors(four_sensors(), 35.0, 0.0, committed)
    readings = four_sensors()
    readings[sensor] = scaled(readings[sensor], factor)
    codes, refused = trim_sensors(readings, 35.0, 0.0, committed)
    st = FOUR["sensor"][sensor]["st_mv_per_k"] * factor
    assert list(refused) == [sensor]
    assert refused[sensor] == (
        f"Sensor {sensor}: ST is {-st:+.3f} mV/K, outside the 1.0 to 2.0 mV/K "
        "of a working sensor (magnitude)"
    )
    assert codes == {other: good[other] for other in range(4) if other != sensor}


def test_hot_insertion_logged_at_half_the_span(committed):
    # 70 C readings filed as 35 C: every chord doubles, 2.1 to 3.2 mV/K
    codes, refused = trim_sensors(four_sensors(), 35.0, 0.0, committed, t2=35.0)
    assert codes == {}
    assert all("outside the 1.0 to 2.0 mV/K" in refused[sensor] for sensor in range(4))


@pytest.mark.parametrize("st_mv", [0.9, 2.1])
def test_st_outside_working_range_refused(committed, st_mv):
    readings = four_sensors()
    readings[1] = with_difference(readings[1], 0.40, 0.40 - st_mv * 70e-3)
    codes, refused = trim_sensors(readings, 35.0, 0.0, committed)
    assert refused == {1: f"Sensor 1: ST is {-st_mv:+.3f} mV/K, outside the 1.0 to 2.0 "
                          "mV/K of a working sensor (magnitude)"}
    assert sorted(codes) == [0, 2, 3]


def test_swapped_tester_temperatures_raise(committed):
    with pytest.raises(TrimError, match="T2 = 0.0 C is below T1 = 70.0 C: .* look swapped"):
        trim_sensors(four_sensors(), 35.0, 0.0, committed, t1=70.0, t2=0.0)
    with pytest.raises(TrimError, match="two different tester temperatures"):
        trim_sensors(four_sensors(), 35.0, 0.0, committed, t1=70.0, t2=70.0)


def test_swapped_insertions_refused(committed):
    # every pair filed hot first: each ST comes out positive
    readings = {sensor: pair[::-1] for sensor, pair in four_sensors().items()}
    codes, refused = trim_sensors(readings, 35.0, 0.0, committed)
    assert codes == {}
    for sensor, s in enumerate(FOUR["sensor"]):
        assert refused[sensor] == (
            f"Sensor {sensor}: ST is {s['st_mv_per_k']:+.3f} mV/K: the sensor's ST "
            "is negative, so the readings or the tester temperatures look swapped"
        )


@pytest.mark.parametrize("sensor", [0, 3])
def test_one_swapped_pair_refused_alone(committed, sensor):
    good, _ = trim_sensors(four_sensors(), 35.0, 0.0, committed)
    readings = four_sensors()
    readings[sensor] = readings[sensor][::-1]
    codes, refused = trim_sensors(readings, 35.0, 0.0, committed)
    assert list(refused) == [sensor]
    assert refused[sensor].startswith(f"Sensor {sensor}: ST is +")
    assert codes == {other: good[other] for other in range(4) if other != sensor}


def broken(pair, fault, insertion):
    case = BROKEN[fault]
    readings = list(pair)
    values = {"v_out": readings[insertion].v_out, "v_refo": readings[insertion].v_refo}
    values[case["field"]] = case["value"]
    readings[insertion] = Reading(**values)
    return tuple(readings)


LINE_FAULTS = {
    "open_sense": r"V\(OUT\) - V\(REFO\) is 1\.[56]\d\d V, above the 0\.15 to 0\.65 V "
                  r"of a working sensor: its SENSE line looks open \(the mirror at its "
                  r"compliance\)",
    "shorted_sense": r"V\(OUT\) - V\(REFO\) is -?0\.0[01]\d V, below the 0\.15 to 0\.65 V "
                     r"of a working sensor: its SENSE line looks shorted to ground",
    "open_sens_ref": r"V\(REFO\) reads 1\.740 V, more than 0\.1 V from the tile ground: "
                     r"its SENS_REF line looks open",
}


@pytest.mark.parametrize("insertion, t_c", [(0, "0.0"), (1, "70.0")])
@pytest.mark.parametrize("sensor", [0, 3])
@pytest.mark.parametrize("fault", sorted(LINE_FAULTS))
def test_broken_line_refused_others_trimmed(committed, fault, sensor, insertion, t_c):
    good, _ = trim_sensors(four_sensors(), 35.0, 0.0, committed)
    readings = four_sensors()
    readings[sensor] = broken(readings[sensor], fault, insertion)
    codes, refused = trim_sensors(readings, 35.0, 0.0, committed)
    assert list(refused) == [sensor]
    assert re.fullmatch(f"Sensor {sensor}: at {t_c} C {LINE_FAULTS[fault]}", refused[sensor])
    assert codes == {other: good[other] for other in range(4) if other != sensor}


def test_broken_line_at_both_insertions_named_twice(committed):
    readings = four_sensors()
    readings[2] = broken(broken(readings[2], "open_sense", 0), "open_sense", 1)
    _, refused = trim_sensors(readings, 35.0, 0.0, committed)
    assert refused[2].startswith("Sensor 2: at 0.0 C V(OUT) - V(REFO) is 1.608 V")
    assert "; at 70.0 C V(OUT) - V(REFO) is 1.607 V" in refused[2]


@pytest.mark.parametrize(
    "first, second", [("open_sens_ref", "shorted_sense"), ("shorted_sense", "open_sens_ref")]
)
def test_two_faults_on_one_sensor_both_named(committed, first, second):
    # one at each insertion, in both orders
    readings = four_sensors()
    readings[1] = broken(broken(readings[1], first, 0), second, 1)
    codes, refused = trim_sensors(readings, 35.0, 0.0, committed)
    assert sorted(codes) == [0, 2, 3]
    assert re.fullmatch(
        f"Sensor 1: at 0.0 C {LINE_FAULTS[first]}; at 70.0 C {LINE_FAULTS[second]}",
        refused[1],
    )


@pytest.mark.parametrize(
    "faults", [("open_sense", "open_sens_ref"), ("open_sens_ref", "open_sense")]
)
def test_two_broken_sensors_each_named(committed, faults):
    # first and last sensor broken, in both orders; the middle two still trim
    good, _ = trim_sensors(four_sensors(), 35.0, 0.0, committed)
    readings = four_sensors()
    for sensor, fault in zip((0, 3), faults):
        readings[sensor] = broken(readings[sensor], fault, 1)
    codes, refused = trim_sensors(readings, 35.0, 0.0, committed)
    assert codes == {1: good[1], 2: good[2]}
    for sensor, fault in zip((0, 3), faults):
        assert re.fullmatch(f"Sensor {sensor}: at 70.0 C {LINE_FAULTS[fault]}", refused[sensor])


def test_open_sens_ref_not_taken_for_a_short(committed):
    # V(OUT) - V(REFO) is about -1.3 V there, below the window
    readings = four_sensors()
    readings[2] = broken(readings[2], "open_sens_ref", 0)
    _, refused = trim_sensors(readings, 35.0, 0.0, committed)
    assert "SENS_REF line looks open" in refused[2]
    assert "shorted" not in refused[2]


def garble(edit):
    readings = four_sensors()
    edit(readings)
    return readings


@pytest.mark.parametrize(
    "readings, message",
    [
        (garble(lambda r: r.pop(2)), r"No readings for sensor\(s\) 2: the tester must read all 4"),
        (garble(lambda r: r.update({4: r[3]})), "Sensor 4 is not one of 0 to 3"),
        (garble(lambda r: r.update({-1: r[3]})), "Sensor -1 is not one of 0 to 3"),
        (garble(lambda r: r.update({"1": r.pop(1)})), "Sensor '1' is not one of 0 to 3"),
        (garble(lambda r: r.update({1: r[1][:1]})), "Sensor 1 needs two readings"),
        (garble(lambda r: r.update({1: r[1] + r[1][:1]})), "Sensor 1 needs two readings"),
        (garble(lambda r: r.update({1: r[1][0]})), "Sensor 1 needs two readings"),
        (garble(lambda r: r.update({1: (r[1][0], (0.309, -0.002))})),
         r"Sensor 1 at 70.0 C: \(0.309, -0.002\) is not a Reading"),
        (garble(lambda r: r.update({3: (Reading(math.nan, 0.02), r[3][1])})),
         r"Sensor 3 at 0.0 C: V\(OUT\) = nan V is not a finite number"),
        (garble(lambda r: r.update({0: (r[0][0], Reading(0.3115, math.inf))})),
         r"Sensor 0 at 70.0 C: V\(REFO\) = inf V is not a finite number"),
        (garble(lambda r: r.update({2: (Reading("0.422", 0.012), r[2][1])})),
         r"Sensor 2 at 0.0 C: V\(OUT\) = '0.422' V is not a finite number"),
        (garble(lambda r: r.update({2: (Reading(None, 0.012), r[2][1])})),
         r"V\(OUT\) = None V is not a finite number"),
        ([(Reading(0.384, 0.004), Reading(0.3115, 0.005))] * 4,
         "Readings must map each sensor 0 to 3 to its two insertions, not a list"),
    ],
)
def test_garbled_readings_raise(committed, readings, message):
    with pytest.raises(TrimError, match=message):
        trim_sensors(readings, 35.0, 0.0, committed)


@pytest.mark.parametrize(
    "t_op, k, message",
    [(math.nan, 0.0, "T_op = nan must be a finite number"),
     (35.0, "2.6e-8", "k = '2.6e-8' must be a finite number")],
)
def test_garbled_operating_point_raises(committed, t_op, k, message):
    with pytest.raises(TrimError, match=message):
        trim_sensors(four_sensors(), t_op, k, committed)
