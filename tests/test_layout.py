import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
pytest.importorskip("gdstk", reason="gdstk comes with make venv")
from layout.chott_layout import ARRAY_H, ARRAY_W, array_placement  # noqa: E402
from tools.gen_array import capacitors  # noqa: E402


def sides(caps):
    return ({name: units for name, top, _, units in caps if top == "VN"},
            {name: units for name, top, _, units in caps if top == "VP"})


@pytest.mark.parametrize("caps", [capacitors(), capacitors(11, 440, 7, 3)[:2] + capacitors(11, 440, 7, 0)[2:]])
def test_every_unit_placed_once_with_centroid_at_centre(caps):
    for units in sides(caps):
        tiles, rows = array_placement(units, ("C2",) if "C2" in units else ())
        for name, count in units.items():
            placed = [tile for tile, owner in tiles.items() if owner == name]
            assert len(placed) == count
            x = sum(tile[0] for tile in placed) / count
            y = sum(tile[1] for tile in placed) / count
            assert (x, y) == pytest.approx(((ARRAY_W - 1) / 2, (ARRAY_H - 1) / 2), abs=1e-9)


def test_placement_is_point_symmetric():
    for units in sides(capacitors()):
        tiles, _ = array_placement(units)
        for (x, y), name in tiles.items():
            if (x, y) != (ARRAY_W // 2, ARRAY_H // 2):
                mirrored = tiles.get((ARRAY_W - 1 - x, ARRAY_H - 1 - y))
                assert mirrored == name or units[name] % 2 or units[mirrored] % 2


def test_too_many_units_fail():
    with pytest.raises(SystemExit):
        array_placement({"CB": ARRAY_W * ARRAY_H + 2})
