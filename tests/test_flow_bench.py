import shutil
from pathlib import Path

import pytest

from chott.flow_bench import WHERE, FlowError, corner_slacks, figures, route_violations

CASES = Path(__file__).parent / "cases"
REPORT = (CASES / "flow_corner_slack.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def test_corner_slacks_known():
    # the flow bench's run of rtl/chott_ctrl.sv, reports/.../6_corner_slack.rpt
    assert corner_slacks(REPORT) == {"slow": (5.427, 4.423), "fast": (5.793, 4.156)}


def swap_corners(text):
    return text.replace("corner slow", "corner TMP").replace("corner fast", "corner slow") \
               .replace("corner TMP", "corner fast")


def make_work(tmp_path, report, route):
    reports = tmp_path / "reports" / WHERE
    logs = tmp_path / "logs" / WHERE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(report)
    (logs / "5_2_route.log").write_text(route)
    return tmp_path


@pytest.mark.parametrize("report", [REPORT, swap_corners(REPORT)])
def test_worst_over_both_corners_in_either_order(tmp_path, report):
    values, _ = figures(make_work(tmp_path, report, ROUTE))
    assert values == {"setup_slack_ns": 5.427, "hold_slack_ns": 4.156, "route_violations": 0}


def test_setup_and_hold_not_swapped():
    slacks = corner_slacks(REPORT.replace("5.793", "-0.250"))
    assert slacks["fast"] == (-0.25, 4.156)


def test_missing_corner_fails():
    fast_cut = REPORT[:REPORT.index("corner fast setup")]
    with pytest.raises(FlowError, match="fast"):
        corner_slacks(fast_cut)


def test_unread_line_fails():
    with pytest.raises(FlowError, match="unread"):
        corner_slacks(REPORT.replace("vclk                                    4.156",
                                     "No paths found."))


def test_no_number_fails():
    with pytest.raises(FlowError, match="no slack"):
        corner_slacks(REPORT.replace("4.156", "INF?"))


def test_route_violations_last_count():
    assert route_violations(ROUTE) == 0
    assert route_violations(ROUTE.replace("Number of violations = 0.",
                                          "Number of violations = 2.")) == 2


def test_route_log_without_count_or_end_fails():
    with pytest.raises(FlowError, match="no violation count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="did not complete"):
        route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""))


def test_missing_report_fails(tmp_path):
    work = make_work(tmp_path, REPORT, ROUTE)
    (work / "reports" / WHERE / "6_corner_slack.rpt").unlink()
    with pytest.raises(FlowError, match="missing flow report"):
        figures(work)
