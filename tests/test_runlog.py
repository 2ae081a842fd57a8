import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from chott import runlog  # noqa: E402


def test_figures_known_lines_only():
    text = "tone at 27 C\nsens_mv_per_k = 80.1532\ncode = 31\nnote: x = y z\n  st_mv_per_k = 1.3462  \n"
    assert runlog.figures(text) == {"sens_mv_per_k": 80.1532, "code": 31.0, "st_mv_per_k": 1.3462}


def test_later_line_of_one_name_wins():
    assert runlog.figures("g = 1\ng = 2\n") == {"g": 2.0}


def test_garbled_number_fails():
    with pytest.raises(runlog.RunLogError, match="unreadable figure line 'g = 8o.1'"):
        runlog.figures("g = 8o.1\n", "run.log")


def test_empty_log_has_no_figures():
    assert runlog.figures("") == {}
