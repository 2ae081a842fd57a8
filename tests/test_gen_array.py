import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.gen_array import capacitors, gains, margins, read_couplings  # noqa: E402

CASES = Path(__file__).parent / "cases"
NONE = {"BPO": 0.0, "SENSE": 0.0, "bit": 0.0}


def test_chosen_counts():
    units = {name: count for name, _, _, count in capacitors()}
    assert units == {"C2": 11, "CB": 440, "CK5": 227, "CK4": 112, "CK3": 56, "CK2": 28,
                     "CK1": 14, "CK0": 7, "C1P": 884, "C2P": 11}


def test_ideal_gains():
    # 440/11 = 40, (440 + 7 x 63 + 3)/11 = 884/11 = 80.3636; step at code 0 is 7/440
    gain = gains(11, 440, 7, 3, NONE, 0.0)
    assert gain[0] == pytest.approx(40.0, rel=1e-12)
    assert gain[63] == pytest.approx(884 / 11, rel=1e-12)
    low, high, step = margins(gain)
    assert low == pytest.approx(0.0, abs=1e-12)
    assert high == pytest.approx(884 / 880 - 1, rel=1e-9)
    assert step == pytest.approx(1 - (7 / 440) / 0.016, rel=1e-9)


def test_coupling_beside_c2_lowers_every_gain():
    # 0.217 fF beside C2 is 0.1 unit at 2.17 fF: gain x 11/11.1
    gain = gains(11, 440, 7, 3, {"BPO": 0.217, "SENSE": 0.0, "bit": 0.0}, 0.0)
    assert gain[0] == pytest.approx(440 / 11.1, rel=1e-9)


def test_read_couplings_known_answer():
    coupling = read_couplings(CASES / "array_couplings.spice")
    assert coupling["BPO"] == pytest.approx(0.1, abs=1e-9)
    assert coupling["SENSE"] == pytest.approx(0.0, abs=1e-9)
    assert coupling["bit"] == pytest.approx(0.3, abs=1e-9)


def test_read_couplings_worst_bit_in_either_order(tmp_path):
    text = (CASES / "array_couplings.spice").read_text()
    swapped = text.replace("Cw2 VN bottom0 3e-16", "Cw2 VN bottom0 5e-16").replace("Cw3 bottom1 VN 5e-16", "Cw3 bottom1 VN 3e-16")
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    assert read_couplings(path)["bit"] == pytest.approx(0.3, abs=1e-9)


def test_read_couplings_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_couplings(tmp_path / "absent.spice")


def test_read_couplings_garbled_value(tmp_path):
    path = tmp_path / "garbled.spice"
    shutil.copy(CASES / "array_couplings.spice", path)
    path.write_text(path.read_text().replace("Cw0 BPO VN 5e-16", "Cw0 BPO VN five"))
    with pytest.raises(SystemExit):
        read_couplings(path)
