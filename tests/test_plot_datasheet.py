import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.plot_datasheet import (  # noqa: E402
    PlotError, columns, figure, figures, main, mc_draws, mc_summary, per_code, plot_mc,
)

CASES = Path(__file__).parent / "cases"


def test_figures_of_a_run_log():
    found = figures(CASES / "plot_run.log")
    assert found["noise0_code0_mk"] == 12.1764
    assert found["noise0_code63_mk"] == 8.5998
    assert found["st_sensor0_mv_per_k"] == 1.3469
    # "TEMP = 27.000000 and TNOM = ..." is no figure line
    assert "temp" not in found and "doing" not in found


def test_missing_figure_and_missing_code_fail():
    found = figures(CASES / "plot_run.log")
    with pytest.raises(PlotError, match="noise_mk"):
        figure(found, "noise_mk", "run.log")
    with pytest.raises(PlotError, match="bpf_gain_code2"):
        per_code(found, "bpf_gain_code", "run.log")


def test_garbled_and_missing_run_log_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("st_mv_per_k = 1.34x\n")
    with pytest.raises(PlotError, match="unreadable"):
        figures(log)
    with pytest.raises(PlotError, match="missing"):
        figures(tmp_path / "none.log")
    log.write_text("st_mv_per_k = nan\n")
    with pytest.raises(PlotError, match="not a finite"):
        figure(figures(log), "st_mv_per_k", log)


def test_wrdata_table_columns():
    data = columns(CASES / "plot_table.txt", ["bpf_mag", "out_mag"])
    assert data.shape == (4, 3)
    assert list(data[:, 0]) == [10.0, 100.0, 1000.0, 10000.0]
    # the columns keep their order: V(BPO)/V(SENSE) second, V(OUT)/V(tone) third
    assert data[3, 1] == 30.0 and data[3, 2] == 25.0


def test_wrdata_table_faults(tmp_path):
    with pytest.raises(PlotError, match="header"):
        columns(CASES / "plot_table.txt", ["out_mag", "bpf_mag"])
    with pytest.raises(PlotError, match="at least 5"):
        columns(CASES / "plot_table.txt", ["bpf_mag", "out_mag"], min_rows=5)
    with pytest.raises(PlotError, match="missing"):
        columns(tmp_path / "none.txt", ["bpf_mag", "out_mag"])
    table = tmp_path / "table.txt"
    text = (CASES / "plot_table.txt").read_text()
    table.write_text(text.replace("3.9800000000e+01", "nan"))
    with pytest.raises(PlotError, match="not finite"):
        columns(table, ["bpf_mag", "out_mag"])
    table.write_text(text.replace("3.9800000000e+01", "3.98e+01x"))
    with pytest.raises(PlotError, match="not numbers"):
        columns(table, ["bpf_mag", "out_mag"])
    table.write_text(text.replace(" 3.9800000000e+01", ""))
    with pytest.raises(PlotError, match="line 4: 2 columns"):
        columns(table, ["bpf_mag", "out_mag"])
    table.write_text("")
    with pytest.raises(PlotError, match="header"):
        columns(table, ["bpf_mag", "out_mag"])


def test_mc_draws_known_file():
    sens, failed = mc_draws(CASES / "model_mc_small.csv")
    assert list(sens) == [79.5, 80.5, 80.0, 81.5]
    assert failed == [("2", "trim range exceeded")]


def test_mc_summary_known_answer():
    # mean 80.375; squared deviations 0.765625 + 0.015625 + 0.140625 + 1.265625 = 2.1875,
    # over 3: sigma 0.853913; worst 81.5, +1.875%
    mean, sigma, worst = mc_summary(np.array([79.5, 80.5, 80.0, 81.5]))
    assert mean == pytest.approx(80.375, rel=1e-12)
    assert sigma == pytest.approx(0.853913, rel=1e-6)
    assert worst == pytest.approx(1.875, rel=1e-9)


@pytest.mark.parametrize("values, expected", [
    ([78.0, 80.5], -2.5), ([80.5, 78.0], -2.5),
    ([78.9, 81.2], 1.5), ([81.2, 78.9], 1.5),
])
def test_mc_worst_in_both_orders(values, expected):
    assert mc_summary(np.array(values))[2] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("sample,sens,code,status\n0,80.0,31,ok\n", "header"),
    ("sample,sens_mv_per_k,code,status\n0,80.0,31\n", "expected 4 fields"),
    ("sample,sens_mv_per_k,code,status\n0,80.0,31,ok\n0,80.1,31,ok\n", "listed twice"),
    ("sample,sens_mv_per_k,code,status\n0,eighty,31,ok\n", "not a number"),
    ("sample,sens_mv_per_k,code,status\n0,-80.0,31,ok\n", "finite positive"),
    ("sample,sens_mv_per_k,code,status\n0,80.0,31,\n", "status is empty"),
    ("sample,sens_mv_per_k,code,status\n0,,,no operating point\n", "no draw has status ok"),
    ("", "header"),
])
def test_mc_garbled_files_fail(tmp_path, text, message):
    csv = tmp_path / "model_mc.csv"
    csv.write_text(text)
    with pytest.raises(PlotError, match=message):
        mc_draws(csv)


def test_mc_plot_drawn(tmp_path):
    png = tmp_path / "mc.png"
    plot_mc(CASES / "model_mc_small.csv", png)
    assert png.stat().st_size > 5000


def test_missing_mc_file_draws_nothing_and_exits(tmp_path, capsys):
    png = tmp_path / "mc.png"
    with pytest.raises(SystemExit) as stop:
        main(["mc", str(tmp_path / "model_mc.csv"), str(png)])
    assert "make model-mc" in str(stop.value.code)
    assert not png.exists()


def test_unknown_plot_exits():
    with pytest.raises(SystemExit) as stop:
        main(["histogram", "a", "b"])
    assert stop.value.code != 0


def tone_run(folder, log):
    # 5 ms of a 40 mV tone at 1 kHz on 0.9 V, 5 us steps as the trim bench writes it
    folder.mkdir()
    t = np.arange(1001) * 5e-6
    v = 0.9 + 0.04 * np.sin(2 * np.pi * 1e3 * t)
    lines = ["time_s,out_v"] + [f"{a:.9e},{b:.9e}" for a, b in zip(t, v)]
    (folder / "tone.csv").write_text("\n".join(lines) + "\n")
    (folder / "command.log").write_text(log)
    return folder


def test_tone_plot_drawn_and_figures_required(tmp_path):
    from tools import plot_tone
    run = tone_run(tmp_path / "run", "code0 = 31\nsens0_mv_per_k = 80\n")
    plot_tone.main(run, tmp_path / "tone.png")
    assert (tmp_path / "tone.png").stat().st_size > 5000
    # the worst sensor's figure does not stand in for sensor 0's
    run = tone_run(tmp_path / "bare", "code0 = 31\nsens_mv_per_k = 80\n")
    with pytest.raises(SystemExit) as stop:
        plot_tone.main(run, tmp_path / "bare.png")
    assert "sens0_mv_per_k" in str(stop.value.code)
    assert not (tmp_path / "bare.png").exists()
