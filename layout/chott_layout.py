#!/usr/bin/env python3
"""Draws the CHOTT core cells with gdstk: python3 layout/chott_layout.py [CELL ...] writes build/gds/CELL.gds."""
import importlib
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CELLS = ("chott_sense", "chott_mirror", "chott_array")

# SKY130 LAYERS (GDS layer, datatype)
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvtp": (78, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def pin(cell, layer, name, x0, y0, x1, y1):
    """A port: pin shape and text label on the metal that carries it."""
    rect(cell, layer, x0, y0, x1, y1)
    number, datatype = PIN[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))
    number, texttype = LABEL[layer]
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=texttype))


def draw(name):
    module = importlib.import_module(f"layout.draft_{name}")
    library = gdstk.Library(name=name, unit=1e-6, precision=1e-9)
    cell = module.draw(library)
    if cell.name != name:
        raise SystemExit(f"chott_layout: {name} drew a cell named {cell.name}")
    library.add(*([cell] + cell.dependencies(True)))
    out = ROOT / "build" / "gds" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    return out


def main(names):
    for name in names or CELLS:
        if name not in CELLS:
            raise SystemExit(f"chott_layout: unknown cell {name}; cells are {', '.join(CELLS)}")
        print(f"wrote {draw(name).relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
