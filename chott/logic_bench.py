"""Logic bench: Icarus runs of benches/chott_ctrl_tb.sv on the switch drivers.

Two runs in $SIGNOFF_DIR: the RTL (rtl/chott_ctrl.sv), and the flow's gate netlist
(rtl/chott_ctrl.gates.v) on the kit's functional Verilog models. Prints
failures = N, the failed checks of both runs, where a run that does not compile,
crashes, or ends without its full count of checks counts as one failure more.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "chott_ctrl_tb.sv"
CHECKS = 410350      # 25 outputs x (1 power-up + 16384 vectors + 28 pin cases + 1 recovery)
TIMEOUT_S = 120


class LogicError(Exception):
    pass


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set: the kit's Verilog models are needed")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def summary(log, checks=CHECKS):
    """Failed checks from one run's log; a missing or short summary is an error."""
    totals = re.findall(r"^logic checks (\d+) failed (\d+)$", log, re.M)
    if len(totals) != 1:
        raise LogicError("the bench printed no summary (it stopped early or crashed)")
    done, failed = map(int, totals[0])
    listed = len(re.findall(r"^check .* FAILED$", log, re.M))
    if listed != failed:
        raise LogicError(f"the bench counts {failed} failed checks but lists {listed}")
    if done != checks:
        raise LogicError(f"the bench ran {done} checks, not {checks}")
    return failed


def run(label, sources, defines, work):
    """Compile and run one netlist under the bench; returns its failed checks."""
    binary = work / f"{label}.vvp"
    log = work / f"{label}.log"
    compile_cmd = ["iverilog", "-g2012", *[f"-D{d}" for d in defines], "-o", str(binary),
                   *map(str, sources), str(BENCH)]
    try:
        built = subprocess.run(compile_cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
        if built.returncode != 0:
            raise LogicError("iverilog failed:\n" + built.stdout + built.stderr)
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                             timeout=TIMEOUT_S, cwd=work)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(str(error)) from None
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp exited {ran.returncode}; see {log}")
    for line in re.findall(r"^check .* FAILED$", ran.stdout, re.M)[:10]:
        print(f"{label}: {line}")
    return summary(ran.stdout)


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("logic bench: SIGNOFF_DIR is not set", file=sys.stderr)
        print("failures = 1")
        return 1
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    failures = 0
    broken = False
    runs = [("rtl", lambda: [ROOT / "rtl" / "chott_ctrl.sv"], []),
            ("gates", lambda: [*kit_models(), ROOT / "rtl" / "chott_ctrl.gates.v"],
             ["FUNCTIONAL", "UNIT_DELAY=#0"])]
    for label, sources, defines in runs:
        try:
            failed = run(label, sources(), defines, work)
            print(f"{label}: {failed} failed checks of {CHECKS}")
        except LogicError as error:
            print(f"{label}: the run failed: {error}")
            failed = 1
            broken = True
        failures += failed
    print(f"failures = {failures}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
