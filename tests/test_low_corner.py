import pytest

from chott import low_corner
from chott.low_corner import Corner, LowCornerError, f_low_rise_pct, release1_f_low

# Known answers typed in: release 1's gain bench read fL 6.49, 3.56 and 13.84 Hz at tt,
# ss_cold and ff_hot.
TT = Corner("tt", 1.8, 27, "typ", "typ")
SS_COLD = Corner("ss", 1.62, 0, "high", "high")
FF_HOT = Corner("ff", 1.98, 70, "low", "low")


def test_locked_corners_known_rise():
    assert f_low_rise_pct(6.49 * 1.1, TT) == pytest.approx(10.0, abs=1e-9)
    assert f_low_rise_pct(3.56 * 0.9, SS_COLD) == pytest.approx(-10.0, abs=1e-9)
    assert f_low_rise_pct(13.71, FF_HOT) == pytest.approx(100 * (13.71 / 13.84 - 1), abs=1e-9)


def test_corners_not_swapped():
    # ss_cold's figure at ff_hot would read a rise of 289%
    assert f_low_rise_pct(13.84, FF_HOT) == pytest.approx(0.0, abs=1e-9)
    assert f_low_rise_pct(3.56, SS_COLD) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("corner", [
    Corner("ff", 1.62, 70, "low", "low"),     # ff_hot_lv_rc_low: supply differs
    Corner("ff", 1.98, 70, "high", "high"),   # ff_hot_rc_high: res and cap differ
    Corner("ss", 1.62, 0, "low", "low"),      # ss_cold_rc_low
    Corner("fs", 1.62, 0, "typ", "typ"),      # fs_cold_lv: another process at ss_cold's supply
    Corner("sf", 1.8, 27, "typ", "typ"),      # tt's supply and temperature
    Corner("tt", 1.8, 27, "low", "typ"),
])
def test_other_corners_have_none(corner):
    assert release1_f_low(corner) is None
    assert f_low_rise_pct(10.0, corner) is None


def test_supply_within_rounding_matches():
    assert release1_f_low(Corner("ff", 1.9800000001, 70.0, "low", "low")) == 13.84


@pytest.mark.parametrize("f_low", [0.0, -6.5, float("nan"), float("inf"), None, "6.5"])
def test_bad_f_low_fails(f_low):
    with pytest.raises(LowCornerError):
        f_low_rise_pct(f_low, TT)


def environment(monkeypatch, folder, process="tt", vdd="1.8", temp="27", res="typ", cap="typ"):
    for name, value in (("PROCESS", process), ("VDD", vdd), ("TEMP", temp), ("RES", res),
                        ("CAP", cap), ("DIR", str(folder))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_main_prints_rise(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.log").write_text("f_low0_hz = 6.47\nf_low_hz = 6.48329\n")
    environment(monkeypatch, tmp_path)
    low_corner.main()
    assert capsys.readouterr().out == "f_low_rise_pct = -0.10339\n"


def test_main_says_no_release1_figure(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.log").write_text("f_low_hz = 14.2\n")
    environment(monkeypatch, tmp_path, process="ff", vdd="1.62", temp="70", res="low", cap="low")
    low_corner.main()
    out = capsys.readouterr().out
    assert out.startswith("release 1 has no fL at ff, 1.62 V, 70 C, res low, cap low")
    assert "f_low_rise_pct" not in out


def test_main_missing_figure_fails(monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text("f_low0_hz = 6.47\n")
    environment(monkeypatch, tmp_path)
    with pytest.raises(LowCornerError, match="no line 'f_low_hz = number'"):
        low_corner.main()


def test_main_missing_log_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path)
    with pytest.raises(LowCornerError, match="missing"):
        low_corner.main()


def test_main_missing_corner_fails(monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text("f_low_hz = 6.48\n")
    environment(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_PROCESS")
    with pytest.raises(LowCornerError, match="SIGNOFF_PROCESS is not set"):
        low_corner.main()


def test_main_garbled_supply_fails(monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text("f_low_hz = 6.48\n")
    environment(monkeypatch, tmp_path, vdd="1.8V")
    with pytest.raises(LowCornerError, match="not a number"):
        low_corner.main()
