import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.plot_modes import load  # noqa: E402


def write_run(folder, log="settle_ms = 0\ntone_ms = 1\nstep_mv = 14.2\n"):
    folder.mkdir()
    rows = "".join(f"{0.02 * i:.3f},{490 + i % 7:.3f},{490 - i % 5:.3f}\n" for i in range(40))
    (folder / "waveform.csv").write_text("time_after_release_ms,bpo_mv,out_mv\n" + rows)
    (folder / "settling.csv").write_text("cycle_start_ms,bpo_average_mv,out_amplitude_mv\n" + rows)
    (folder / "command.log").write_text(log)
    return folder


def test_known_run(tmp_path):
    waveform, settling, figures = load(write_run(tmp_path / "run"))
    assert waveform.shape == (40, 3) and settling.shape == (40, 3)
    assert figures["step_mv"] == 14.2 and figures["tone_ms"] == 1


def test_missing_record_fails(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "waveform.csv").unlink()
    with pytest.raises(SystemExit, match="waveform.csv is missing"):
        load(run)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SystemExit, match="no figure step_mv"):
        load(write_run(tmp_path / "run", log="settle_ms = 0\ntone_ms = 1\n"))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(SystemExit, match="unreadable figure line"):
        load(write_run(tmp_path / "run", log="settle_ms = 0\ntone_ms = 1\nstep_mv = 1x4\n"))
