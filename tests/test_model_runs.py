import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import lockin_long, model_mc  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model_mc"


def test_model_mc_records_every_draw(tmp_path):
    # sample 3 failed, sample 5 never ran; the worst draw is 80.7 (+0.875%), not 79.5 (-0.625%)
    status = model_mc.main(CASES, 5, tmp_path / "mc.csv", tmp_path / "mc.txt", 12)
    assert status == 1
    rows = (tmp_path / "mc.csv").read_text().splitlines()
    assert rows[0] == "sample,sens_mv_per_k,code,status"
    assert rows[1] == "1,80.10000,31,ok"
    assert rows[2] == "2,79.50000,30,ok"
    assert rows[3].startswith("3,,,model bench failed: one-pole fit")
    assert ";" in rows[3] and rows[3].count(",") == 3
    assert rows[5].startswith("5,,,no command.log")
    text = (tmp_path / "mc.txt").read_text()
    assert "failures: 2" in text
    assert "mean: 80.1000 mV/K" in text
    assert "sigma: 0.6000 mV/K" in text
    assert "min: 79.5000 mV/K" in text and "max: 80.7000 mV/K" in text
    assert "worst draw: sample 4, 80.7000 mV/K (+0.875% from 80 mV/K)" in text


def test_model_mc_worst_either_side(tmp_path):
    for sample, sens in ((1, 80.2), (2, 79.1)):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        (folder / "command.log").write_text(
            f"model_worst_sensor = 1\ncode_model1 = 31\nsens_model_mv_per_k = {sens}\n")
    assert model_mc.main(tmp_path, 2, tmp_path / "a.csv", tmp_path / "a.txt") == 0
    assert "worst draw: sample 2, 79.1000" in (tmp_path / "a.txt").read_text()


def test_model_mc_takes_the_worst_sensors_code(tmp_path):
    # sensor 3 is the worst of the draw: its code 27, not sensor 0's 31
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "command.log").write_text(
        "code_model0 = 31\ncode_model3 = 27\nmodel_worst_sensor = 3\nsens_model_mv_per_k = 80.6\n")
    assert model_mc.main(tmp_path, 1, tmp_path / "a.csv", tmp_path / "a.txt") == 0
    assert (tmp_path / "a.csv").read_text().splitlines()[1] == "1,80.60000,27,ok"


@pytest.mark.parametrize("log", [
    "code_model0 = 31\nsens_model_mv_per_k = 80.6\n",                            # no worst sensor
    "model_worst_sensor = 2\ncode_model0 = 31\nsens_model_mv_per_k = 80.6\n",   # its code missing
])
def test_model_mc_draw_without_the_worst_sensors_code_fails(tmp_path, log):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "command.log").write_text(log)
    assert model_mc.main(tmp_path, 1, tmp_path / "a.csv", tmp_path / "a.txt") == 1
    assert "model_worst_sensor or its code_model" in (tmp_path / "a.csv").read_text()


def test_model_mc_garbled_figure_fails(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "command.log").write_text(
        "sens_model_mv_per_k = 80.1x\nmodel_worst_sensor = 0\ncode_model0 = 31\n")
    assert model_mc.main(tmp_path, 1, tmp_path / "a.csv", tmp_path / "a.txt") == 1
    assert "unreadable figure line" in (tmp_path / "a.csv").read_text()


def test_lockin_windows_known_amplitude():
    # 40 mV at 1 kHz on a 0.3 V rest, 0.304 s at the tone's step: three 0.1 s windows
    t = np.arange(0, 0.304 + 1e-9, lockin_long.STEP_S)
    v = 0.3 + 0.04 * np.sin(2 * math.pi * 1000 * t + 0.3)
    amplitudes = lockin_long.windows(list(t), list(v), 0.1)
    assert len(amplitudes) == 3
    assert amplitudes == pytest.approx([0.04] * 3, rel=1e-6)
    assert len(lockin_long.windows(list(t), list(v), 0.3)) == 1
    with pytest.raises(lockin_long.lockin.LockinError):
        lockin_long.windows(list(t), list(v[:-1]) + [math.nan], 0.1)
