"""Rise of the gain bench's low corner over release 1's, read from the bench's log."""
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from chott import runlog


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.res}, cap {self.cap}"


# RELEASE 1's fL, gain bench at its three corners
RELEASE1_F_LOW_HZ = {
    Corner("tt", 1.8, 27, "typ", "typ"): 6.49,
    Corner("ss", 1.62, 0, "high", "high"): 3.56,
    Corner("ff", 1.98, 70, "low", "low"): 13.84,
}


class LowCornerError(RuntimeError):
    pass


def release1_f_low(corner):
    """Release 1's fL in Hz at this corner, or None where release 1 has none. Process,
    res and cap must match exactly, supply and temperature within rounding."""
    for known, f_low in RELEASE1_F_LOW_HZ.items():
        if ((known.process, known.res, known.cap) == (corner.process, corner.res, corner.cap)
                and math.isclose(known.vdd, corner.vdd, abs_tol=1e-6)
                and math.isclose(known.temp, corner.temp, abs_tol=1e-6)):
            return f_low
    return None


def f_low_rise_pct(f_low_hz, corner):
    """Rise of f_low_hz over release 1's fL at the corner in %, or None where release 1
    has no fL."""
    if not (isinstance(f_low_hz, float) and math.isfinite(f_low_hz) and f_low_hz > 0):
        raise LowCornerError(f"f_low_hz is {f_low_hz!r}, not a positive frequency")
    reference = release1_f_low(corner)
    if reference is None:
        return None
    return 100 * (f_low_hz / reference - 1)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise LowCornerError(f"{name} is not set; run the gain bench through signoff")
    return value


def corner_from_environment():
    try:
        return Corner(setting("SIGNOFF_PROCESS"), float(setting("SIGNOFF_VDD")),
                      float(setting("SIGNOFF_TEMP")), setting("SIGNOFF_RES"), setting("SIGNOFF_CAP"))
    except ValueError as error:
        raise LowCornerError(f"the corner's supply or temperature is not a number: {error}") from None


def main():
    corner = corner_from_environment()
    log = Path(setting("SIGNOFF_DIR")) / "run.log"
    if not log.is_file():
        raise LowCornerError(f"{log} is missing: the gain deck did not run")
    figures = runlog.figures(log.read_text(), str(log))
    if "f_low_hz" not in figures:
        raise LowCornerError(f"{log} has no line 'f_low_hz = number'")
    rise = f_low_rise_pct(figures["f_low_hz"], corner)
    if rise is None:
        print(f"release 1 has no fL at {corner}: it was read at tt, ss_cold and ff_hot only")
    else:
        print(f"f_low_rise_pct = {rise:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (LowCornerError, runlog.RunLogError) as error:
        print(f"low corner against release 1 failed: {error}", file=sys.stderr)
        sys.exit(1)
