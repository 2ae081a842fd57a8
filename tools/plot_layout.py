#!/usr/bin/env python3
"""Renders build/gds/CELL.gds to doc/plots/layout_CELL.png with the kit's layer colours (make plots-layout)."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH_PX = 800


def render(name):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.exists():
        sys.exit(f"plot_layout: {gds.relative_to(ROOT)} is missing; run make layout")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH_PX * box.height() / max(box.width(), 1e-3)))
    png = ROOT / "doc" / "plots" / f"layout_{name}.png"
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH_PX, min(height, 1200))
    print(f"wrote {png.relative_to(ROOT)} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    for cell in sys.argv[1:] or ["chott_sense", "chott_mirror", "chott_array"]:
        render(cell)
