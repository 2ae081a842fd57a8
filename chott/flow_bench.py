"""Flow bench: the kit's stock OpenROAD flow (ORFS) on rtl/chott_ctrl.sv, then its figures.

Runs in $SIGNOFF_DIR (the design's run-time copies go to ctrl/, ORFS writes logs/,
objects/, reports/ and results/ there) and prints the worst setup and hold slack over
the slow and fast corners, from rtl/corner_slack.tcl's report on the routed, extracted
design, and the violations left after detailed routing, from the router's log.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
DESIGN_FILES = ("chott_ctrl.sv", "chott_ctrl.sdc", "config.mk", "corner_slack.tcl")
CORNERS = ("slow", "fast")
NUM_CORES = 2
WHERE = "sky130hd/chott_ctrl/base"


class FlowError(Exception):
    pass


def corner_slacks(text):
    """{corner: (setup_ns, hold_ns)} from the report of rtl/corner_slack.tcl: under each
    "corner NAME setup|hold" line, OpenSTA's slack_only table of the group vclk."""
    slacks = {}
    key = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        m = re.fullmatch(r"corner (\S+) (setup|hold)", line)
        if m:
            key = m.groups()
            if key in slacks:
                raise FlowError(f"corner slack report: {key[1]} at {key[0]} twice")
            slacks[key] = None
            continue
        m = re.fullmatch(r"vclk\s+(\S+)", line)
        if not m or key is None or slacks[key] is not None:
            raise FlowError(f"corner slack report: unread line {line!r}")
        try:
            slacks[key] = float(m.group(1))
        except ValueError:
            raise FlowError(f"corner slack report: {m.group(1)!r} is no slack") from None
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if slacks.get((corner, check)) is None]
    if missing:
        raise FlowError("corner slack report: no slack for " + ", ".join(missing))
    return {c: (slacks[(c, "setup")], slacks[(c, "hold")]) for c in CORNERS}


def route_violations(log):
    """Violations after detailed routing: the router's last count in its log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("detailed route log: no violation count (did the router finish?)")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("detailed route log: the router did not complete")
    return int(counts[-1])


def figures(work):
    """The bench's three figures from an ORFS work folder."""
    reports = work / "reports" / WHERE
    logs = work / "logs" / WHERE
    slack_report = reports / "6_corner_slack.rpt"
    route_log = logs / "5_2_route.log"
    for path in (slack_report, route_log):
        if not path.is_file():
            raise FlowError(f"missing flow report {path}")
    slacks = corner_slacks(slack_report.read_text())
    return {
        "setup_slack_ns": min(setup for setup, _ in slacks.values()),
        "hold_slack_ns": min(hold for _, hold in slacks.values()),
        "route_violations": route_violations(route_log.read_text()),
    }, slacks


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow (ORFS)")
    ctrl = work / "ctrl"
    ctrl.mkdir(parents=True, exist_ok=True)
    for name in DESIGN_FILES:
        shutil.copy(RTL / name, ctrl / name)
    command = [
        "make", "-f", str(Path(flow_home, "Makefile")),
        f"FLOW_HOME={flow_home}", f"WORK_HOME={work}",
        f"DESIGN_CONFIG={ctrl / 'config.mk'}", f"CTRL_DIR={ctrl}",
        f"NUM_CORES={NUM_CORES}",
    ]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-20:]
        raise FlowError("the flow stopped (exit %d), flow.log ends:\n%s"
                        % (done.returncode, "\n".join(tail)))
    return seconds


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise SystemExit("flow bench: SIGNOFF_DIR is not set")
    work = Path(work).resolve()
    try:
        seconds = run_flow(work)
        values, slacks = figures(work)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in slacks.items():
        print(f"corner {corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    print(f"flow time: {seconds:.0f} s")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
