import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.plot_modes import load  # noqa: E402

LOG = ("change_settle_ms = 0\nchange_tone_ms = 1\nchange_release_ms = 0\n"
       "change_phase_ms = 5.1\n")


def write_run(folder, log=LOG):
    folder.mkdir()
    rows = "".join(f"{0.02 * i:.3f},{490 + i % 7:.3f},{490 - i % 5:.3f}\n" for i in range(40))
    (folder / "change_waveform.csv").write_text("time_after_start_ms,bpo_mv,out_mv\n" + rows)
    (folder / "change_settling.csv").write_text("cycle_start_ms,bpo_average_mv,out_amplitude_mv\n"
                                                + rows)
    (folder / "command.log").write_text(log)
    return folder


def test_known_run(tmp_path):
    waveform, settling, figures = load(write_run(tmp_path / "run"), "change")
    assert waveform.shape == (40, 3) and settling.shape == (40, 3)
    assert figures["change_phase_ms"] == 5.1 and figures["change_tone_ms"] == 1


def test_missing_record_fails(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "change_waveform.csv").unlink()
    with pytest.raises(SystemExit, match="change_waveform.csv is missing"):
        load(run, "change")


def test_other_event_missing_fails(tmp_path):
    with pytest.raises(SystemExit, match="wakeup_waveform.csv is missing"):
        load(write_run(tmp_path / "run"), "wakeup")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SystemExit, match="no figure change_phase_ms"):
        load(write_run(tmp_path / "run", log=LOG.replace("change_phase_ms = 5.1\n", "")), "change")


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(SystemExit, match="unreadable figure line"):
        load(write_run(tmp_path / "run", log=LOG.replace("5.1", "5x1")), "change")
