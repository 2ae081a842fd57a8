from pathlib import Path

import pytest

from chott.logic_bench import CHECKS, LogicError, summary

CASES = Path(__file__).parent / "cases"


def test_checks_count():
    # 25 outputs x (power-up + 16384 vectors + 14 pins floating and unknown + recovery)
    assert CHECKS == 25 * (1 + 16384 + 14 * 2 + 1)


def test_summary_known():
    assert summary((CASES / "logic_pass.log").read_text()) == 0
    assert summary((CASES / "logic_fail.log").read_text()) == 3


def test_summary_missing_fails():
    log = (CASES / "logic_fail.log").read_text()
    with pytest.raises(LogicError, match="no summary"):
        summary(log.replace("logic checks 410350 failed 3\n", ""))


def test_summary_short_run_fails():
    with pytest.raises(LogicError, match="not 410350"):
        summary("logic checks 205175 failed 0\n")


def test_summary_count_disagrees_fails():
    log = (CASES / "logic_fail.log").read_text()
    with pytest.raises(LogicError, match="lists 3"):
        summary(log.replace("failed 3", "failed 1"))
