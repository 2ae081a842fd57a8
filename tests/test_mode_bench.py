import pytest

from chott import mode_bench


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
