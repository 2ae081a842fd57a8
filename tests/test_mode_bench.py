import math

import pytest

from chott import mode_bench, modes


class FakeSession:
    """Writes what ngspice would print for an operating point to a log, as Session does."""

    def __init__(self, path, text):
        self.log = open(path, "w")
        self.text = text

    def command(self, command):
        self.log.write(f"> {command}\n{self.text}\n")


def test_operating_point_accepted(tmp_path):
    session = FakeSession(tmp_path / "ngspice.log", "Note: Starting dynamic gmin stepping\n"
                          "Note: Dynamic gmin stepping completed")
    mode_bench.operating_point(session)


@pytest.mark.parametrize("text", [
    "Warning: source stepping failed\nNote: Transient op started\n"
    "Note: Transient op finished successfully",
    "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed",
])
def test_transient_fallback_refused(tmp_path, text):
    # a failed op silently becomes a transient one: the starting state is then not settled
    session = FakeSession(tmp_path / "ngspice.log", text)
    session.log.write("an earlier op\nNote: Transient op started\n")
    with pytest.raises(mode_bench.ModeBenchError, match="fell back"):
        mode_bench.operating_point(session)


def test_earlier_fallback_not_blamed_on_a_later_op(tmp_path):
    session = FakeSession(tmp_path / "ngspice.log", "Note: Dynamic gmin stepping completed")
    session.log.write("Note: Transient op started\n")
    mode_bench.operating_point(session)


# WORST RELEASE
# SENSE carries A sin(2 pi f t), A = 0.5 K x ST with ST negative; RST must fall where the
# stored tone has the offset's sign

@pytest.mark.parametrize("offset, amplitude, expected_ms", [
    (+2e-3, -0.67e-3, 3.75),   # SENSE at +|A| needs sin = -1
    (-2e-3, -0.67e-3, 3.25),   # SENSE at -|A| needs sin = +1
    (+2e-3, +0.67e-3, 3.25),
    (-2e-3, +0.67e-3, 3.75),
])
def test_worst_release_sign(offset, amplitude, expected_ms):
    t = mode_bench.worst_release(offset, amplitude, 3e-3)
    assert t == pytest.approx(expected_ms * 1e-3, abs=1e-12)
    tone = amplitude * math.sin(2 * math.pi * 1000.0 * t)
    assert tone == pytest.approx(math.copysign(abs(amplitude), offset), rel=1e-9)


def test_worst_release_not_before_the_earliest_time():
    assert mode_bench.worst_release(1e-3, -1e-3, 3.75e-3) == pytest.approx(3.75e-3, abs=1e-12)
    assert mode_bench.worst_release(1e-3, -1e-3, 3.76e-3) == pytest.approx(4.75e-3, abs=1e-12)


def test_worst_release_period_follows_frequency():
    # at 500 Hz the quarter periods are 0.5 ms long: a factor of 2 in the period shows
    assert mode_bench.worst_release(-1e-3, -1e-3, 3e-3, f_hz=500.0) == pytest.approx(4.5e-3)


@pytest.mark.parametrize("offset, amplitude", [(math.nan, -1e-3), (1e-3, 0.0), (1e-3, math.inf)])
def test_worst_release_garbled_input_fails(offset, amplitude):
    with pytest.raises(mode_bench.ModeBenchError):
        mode_bench.worst_release(offset, amplitude, 3e-3)


# REST FROM THE SETTLE PHASE

def cycles(averages_mv, start=0.0):
    return [modes.Cycle(start=start + 1e-3 * k, average=1e-3 * a, amplitude=0.04)
            for k, a in enumerate(averages_mv)]


def test_phase_rest_known_answer():
    # the phase ends at 5 ms: cycles 0..4 are its own; cycle 5 comes after it
    record = cycles([-50, -10, -2, -1.0, -1.2, +9.0])
    assert mode_bench.phase_rest(record, 0.0, 5e-3) == pytest.approx(-1.1e-3)


def test_phase_rest_still_moving_fails():
    with pytest.raises(mode_bench.ModeBenchError, match="steady state"):
        mode_bench.phase_rest(cycles([-50, -10, -6, -3.6, -1.5]), 0.0, 5e-3)


def test_phase_rest_short_phase_fails():
    with pytest.raises(mode_bench.ModeBenchError, match="too short"):
        mode_bench.phase_rest(cycles([-5, -1, -1, -1, -1]), 0.0, 2.5e-3)
