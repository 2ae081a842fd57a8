#!/usr/bin/env python3
"""Draws the CHOTT core cells with gdstk: python3 layout/chott_layout.py [CELL ...] writes build/gds/CELL.gds."""
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.gen_array import capacitors  # noqa: E402  the one source of unit counts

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


# SENSOR
# SIZES (um)
SENSE_W, SENSE_L, SENSE_FINGERS = 5.0, 4.0, 4  # two rows of four fingers: nf = 8, W = 40
SENSE_SD = 0.29                                # contact strip: licon 0.17, 0.06 to each gate
SENSE_MID = 0.70                               # between rows: poly licon 0.19 from diff, npc 0.09 from gate
SENSE_GAP = 0.30                               # diff to tap 0.27; nsdm and psdm meet halfway
SENSE_RING = 0.29                              # p-tap ring
SENSE_IMP = 0.125                              # psdm past the tap
SENSE_CUT = 0.17                               # licon and mcon


def sense_cuts(cell, layer, x0, y0, x1, y1, pitch):
    """A centred row of cuts along the longer side of a box, 0.12 clear of its ends (licon.7, li.5)."""
    along_x = x1 - x0 > y1 - y0
    span = (x1 - x0) if along_x else (y1 - y0)
    n = int((span - 0.24 - SENSE_CUT) // pitch) + 1
    for i in range(n):
        a = (span - (n - 1) * pitch - SENSE_CUT) / 2 + i * pitch
        if along_x:
            yc = (y0 + y1 - SENSE_CUT) / 2
            rect(cell, layer, x0 + a, yc, x0 + a + SENSE_CUT, yc + SENSE_CUT)
        else:
            xc = (x0 + x1 - SENSE_CUT) / 2
            rect(cell, layer, xc, y0 + a, xc + SENSE_CUT, y0 + a + SENSE_CUT)


def draw_sense(library):
    cell = gdstk.Cell("chott_sense")
    d0 = SENSE_IMP + SENSE_RING + SENSE_GAP
    x1 = d0 + (SENSE_FINGERS + 1) * SENSE_SD + SENSE_FINGERS * SENSE_L
    rows = [(d0, d0 + SENSE_W), (d0 + SENSE_W + SENSE_MID, d0 + 2 * SENSE_W + SENSE_MID)]
    y1 = rows[1][1]
    width, height = x1 + SENSE_GAP + SENSE_RING + SENSE_IMP, y1 + SENSE_GAP + SENSE_RING + SENSE_IMP
    strips = [d0 + k * (SENSE_SD + SENSE_L) for k in range(SENSE_FINGERS + 1)]
    gates = [s + SENSE_SD for s in strips[:-1]]
    g0, g1 = gates[0], gates[-1] + SENSE_L
    ym = (rows[0][1] + rows[1][0]) / 2

    # DIFFUSION AND N IMPLANT
    for ya, yb in rows:
        rect(cell, "diff", d0, ya, x1, yb)
    rect(cell, "nsdm", d0 - SENSE_GAP / 2, d0 - SENSE_GAP / 2, x1 + SENSE_GAP / 2, y1 + SENSE_GAP / 2)

    # GATES AND SHARED GATE STRIP
    for g in gates:
        rect(cell, "poly", g, d0 - 0.13, g + SENSE_L, y1 + 0.13)
    rect(cell, "poly", g0, rows[0][1] + 0.10, g1, rows[1][0] - 0.10)
    rect(cell, "npc", g0, ym - SENSE_CUT / 2 - 0.10, g1, ym + SENSE_CUT / 2 + 0.10)
    sense_cuts(cell, "licon", g0, ym - SENSE_CUT / 2, g1, ym + SENSE_CUT / 2, 0.34)
    rect(cell, "li", g0, ym - SENSE_CUT / 2, g1, ym + SENSE_CUT / 2)

    # SOURCE AND DRAIN STRIPS
    for k, s in enumerate(strips):
        xa, xb = s + (SENSE_SD - SENSE_CUT) / 2, s + (SENSE_SD + SENSE_CUT) / 2
        for ya, yb in rows:
            sense_cuts(cell, "licon", xa, ya + 0.06, xb, yb - 0.06, 0.34)
        if k % 2:   # drain: both rows joined through the gate strip
            rect(cell, "li", xa, rows[0][0] + 0.06, xb, rows[1][1] - 0.06)
        else:       # source: out to the ring
            rect(cell, "li", xa, SENSE_IMP, xb, rows[0][1] - 0.06)
            rect(cell, "li", xa, rows[1][0] + 0.06, xb, height - SENSE_IMP)

    # P-TAP RING ON SENS_S
    o, w, h = SENSE_IMP, width - SENSE_IMP, height - SENSE_IMP
    for box in [(o, o, w, o + SENSE_RING), (o, h - SENSE_RING, w, h), (o, o, o + SENSE_RING, h), (w - SENSE_RING, o, w, h)]:
        rect(cell, "tap", *box)
        rect(cell, "li", *box)
    sense_cuts(cell, "licon", o, o, w, o + SENSE_RING, 0.34)
    sense_cuts(cell, "licon", o, h - SENSE_RING, w, h, 0.34)
    sense_cuts(cell, "licon", o, o + SENSE_RING + 0.11, o + SENSE_RING, h - SENSE_RING - 0.11, 0.34)
    sense_cuts(cell, "licon", w - SENSE_RING, o + SENSE_RING + 0.11, w, h - SENSE_RING - 0.11, 0.34)
    edge = o + SENSE_RING + SENSE_GAP / 2
    for box in [(0, 0, width, edge), (0, height - edge, width, height),
                (0, 0, edge, height), (width - edge, 0, width, height)]:
        rect(cell, "psdm", *box)

    # PORTS
    sense_cuts(cell, "mcon", o, o + 0.06, o + SENSE_RING, h - 0.06, 0.36)
    pin(cell, "met1", "SENS_S", 0, o, o + SENSE_RING, h)
    sense_cuts(cell, "mcon", g0 + 0.06, ym - SENSE_CUT / 2, g1 - 0.06, ym + SENSE_CUT / 2, 0.36)
    rect(cell, "met1", g0, ym - 0.145, width, ym + 0.145)
    pin(cell, "met1", "SENSE", width - 0.5, ym - 0.145, width, ym + 0.145)
    rect(cell, "boundary", 0, 0, width, height)
    return cell


# MIRROR
# PLACEMENT, one unit a column, left to right, between a dummy at each end: mirror-symmetric
# about the centre, 23 inputs each side, the outputs interleaved with inputs so that each
# has an input unit on both sides (xo0|xo3 at 3.5 pitch from the centre, xo1|xo2 at 1.5);
# a linear gradient leaves the inputs' centroid and the outputs' mean at the centre
MIRROR_ORDER = ["xi"] * 23 + ["xo0", "xi", "xo1", "xi", "xi", "xo2", "xi", "xo3"] + ["xi"] * 23
MIRROR_UNITS = len(MIRROR_ORDER)
MIRROR_W, MIRROR_L = 0.42, 20.0
MIRROR_LC = 0.17     # licon and mcon
MIRROR_PITCH = 0.69  # diff 0.42 + spacing 0.27
MIRROR_SD = 0.36     # source or drain: one licon row
MIRROR_GAP = 1.00    # dummy to first unit: VBP poly contact 0.235 clear of psdm (licon.9)
MIRROR_TAP = 0.41
MIRROR_CLEAR = 0.40  # diff to tap

# ROWS, BOTTOM UP
# One tap within 15 um of every source and drain (LU.3) needs a tap bar beside each
# row of them: the 20 um gates put the middle node 20 um from the top and bottom.
MIRROR_TAP_BOT = 0.0
MIRROR_CAS_D = MIRROR_TAP_BOT + MIRROR_TAP + MIRROR_CLEAR   # cascode drain: VBP, ISNS
MIRROR_CAS_G = MIRROR_CAS_D + MIRROR_SD
MIRROR_CAS_S = MIRROR_CAS_G + MIRROR_L
MIRROR_TAP_MID = MIRROR_CAS_S + MIRROR_SD + MIRROR_CLEAR
MIRROR_MAIN_D = MIRROR_TAP_MID + MIRROR_TAP + MIRROR_CLEAR  # main drain: xi, xo
MIRROR_MAIN_G = MIRROR_MAIN_D + MIRROR_SD
MIRROR_MAIN_S = MIRROR_MAIN_G + MIRROR_L
MIRROR_TAP_TOP = MIRROR_MAIN_S + MIRROR_SD + MIRROR_CLEAR
MIRROR_HEIGHT = MIRROR_TAP_TOP + MIRROR_TAP
MIRROR_LVTN_EDGE = MIRROR_CAS_S + MIRROR_SD + 0.20          # 0.56 past the cascode gates, 1.37 short of the main ones (lvtn.3a: 0.36)


def mirror_square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def mirror_contact(cell, x, y, metal=True):
    """Diffusion or poly contact: licon and li; mcon and a met1 pad on request."""
    mirror_square(cell, "licon", x, y, MIRROR_LC / 2)
    rect(cell, "li", x - MIRROR_LC / 2, y - MIRROR_LC / 2 - 0.08, x + MIRROR_LC / 2, y + MIRROR_LC / 2 + 0.08)
    if metal:
        mirror_square(cell, "mcon", x, y, MIRROR_LC / 2)
        mirror_square(cell, "met1", x, y, 0.16)


def mirror_poly_contact(cell, x, y, metal=True):
    mirror_contact(cell, x, y, metal)
    mirror_square(cell, "npc", x, y, MIRROR_LC / 2 + 0.1)


def draw_mirror(library):
    cell = gdstk.Cell("chott_mirror")
    x_first = MIRROR_W + MIRROR_GAP
    xs = [x_first + i * MIRROR_PITCH for i in range(MIRROR_UNITS)]
    x_last = xs[-1] + MIRROR_W
    x_end = x_last + MIRROR_GAP + MIRROR_W
    y_cd, y_cs = MIRROR_CAS_D + MIRROR_SD / 2, MIRROR_CAS_S + MIRROR_SD / 2
    y_md, y_ms = MIRROR_MAIN_D + MIRROR_SD / 2, MIRROR_MAIN_S + MIRROR_SD / 2
    y_xi = (y_cs + y_md) / 2

    # UNIT COLUMNS
    for x, node in zip(xs, MIRROR_ORDER):
        cx = x + MIRROR_W / 2
        rect(cell, "diff", x, MIRROR_CAS_D, x + MIRROR_W, MIRROR_CAS_S + MIRROR_SD)
        rect(cell, "diff", x, MIRROR_MAIN_D, x + MIRROR_W, MIRROR_MAIN_S + MIRROR_SD)
        for y in (y_cd, y_cs, y_md, y_ms):
            mirror_contact(cell, cx, y)
        rect(cell, "met1", cx - 0.16, y_cs - 0.16, cx + 0.16, y_md + 0.16)
        if node == "xi":
            mirror_square(cell, "via1", cx, y_xi, 0.075)
            mirror_square(cell, "via1", cx, y_cd, 0.075)
    for y0, y1 in ((MIRROR_CAS_D, MIRROR_CAS_S + MIRROR_SD), (MIRROR_MAIN_D, MIRROR_MAIN_S + MIRROR_SD)):
        rect(cell, "psdm", x_first - 0.125, y0 - 0.125, x_last + 0.125, y1 + 0.125)

    # GATE SHEETS ON VBP
    pcx = (x_first - 0.36 - MIRROR_LC / 2, x_last + 0.36 + MIRROR_LC / 2)
    for y0 in (MIRROR_CAS_G, MIRROR_MAIN_G):
        rect(cell, "poly", pcx[0] - MIRROR_LC / 2 - 0.08, y0, pcx[1] + MIRROR_LC / 2 + 0.08, y0 + MIRROR_L)
        for x in pcx:
            mirror_poly_contact(cell, x, y0 + MIRROR_L / 2)
    for x in pcx:
        rect(cell, "met1", x - 0.16, y_cd - 0.16, x + 0.16, MIRROR_MAIN_G + MIRROR_L / 2 + 0.16)
        mirror_square(cell, "via1", x, y_cd, 0.075)

    # DUMMIES, EVERY TERMINAL ON VDD
    for x, side in ((0.0, -1), (x_end - MIRROR_W, 1)):
        cx = x + MIRROR_W / 2
        px = cx + side * (MIRROR_W / 2 + 0.36 + MIRROR_LC / 2)
        for y0, y1 in ((MIRROR_CAS_D, MIRROR_CAS_S + MIRROR_SD), (MIRROR_MAIN_D, MIRROR_MAIN_S + MIRROR_SD)):
            rect(cell, "diff", x, y0, x + MIRROR_W, y1)
            rect(cell, "psdm", x - 0.125, y0 - 0.125, x + MIRROR_W + 0.125, y1 + 0.125)
        for y in (y_cd, y_cs, y_md, y_ms):
            mirror_contact(cell, cx, y, metal=False)
        for y0 in (MIRROR_CAS_G, MIRROR_MAIN_G):
            rect(cell, "poly", min(x - 0.13, px - 0.165), y0, max(x + MIRROR_W + 0.13, px + 0.165), y0 + MIRROR_L)
            mirror_poly_contact(cell, px, y0 + MIRROR_L / 2, metal=False)
        rect(cell, "li", min(cx, px) - MIRROR_LC / 2, y_cd, max(cx, px) + MIRROR_LC / 2, y_ms)

    # N-WELL TAP: ONE RING WITH A MIDDLE BAR
    t0, t1 = -0.61 - 0.30 - MIRROR_TAP, x_end + 0.61 + 0.30 + MIRROR_TAP
    bars = [(t0, y, t1, y + MIRROR_TAP) for y in (MIRROR_TAP_BOT, MIRROR_TAP_MID, MIRROR_TAP_TOP)]
    bars += [(t0, MIRROR_TAP_BOT, t0 + MIRROR_TAP, MIRROR_HEIGHT), (t1 - MIRROR_TAP, MIRROR_TAP_BOT, t1, MIRROR_HEIGHT)]
    for x0, y0, x1, y1 in bars:
        rect(cell, "tap", x0, y0, x1, y1)
        rect(cell, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        rect(cell, "li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    for y0 in (MIRROR_TAP_BOT, MIRROR_TAP_MID, MIRROR_TAP_TOP):
        x = t0 + 0.12
        while x + MIRROR_LC <= t1 - 0.12:
            rect(cell, "licon", x, y0 + 0.12, x + MIRROR_LC, y0 + 0.12 + MIRROR_LC)
            x += MIRROR_PITCH

    # IMPLANT AND WELL
    rect(cell, "lvtn", t0 - 0.4, MIRROR_TAP_BOT - 0.4, t1 + 0.4, MIRROR_LVTN_EDGE)
    rect(cell, "nwell", t0 - 0.4, MIRROR_TAP_BOT - 0.4, t1 + 0.4, MIRROR_HEIGHT + 0.4)

    # VDD: SOURCES, DUMMIES AND TAP
    rect(cell, "li", t0 + 0.04, y_ms - MIRROR_LC / 2 - 0.08, t1 - 0.04, MIRROR_HEIGHT - 0.04)
    for x in xs:
        rect(cell, "mcon", x + MIRROR_W / 2 - MIRROR_LC / 2, MIRROR_TAP_TOP - 0.1 - MIRROR_LC, x + MIRROR_W / 2 + MIRROR_LC / 2, MIRROR_TAP_TOP - 0.1)
    pin(cell, "met1", "VDD", t0, y_ms - 0.16, t1, MIRROR_HEIGHT)

    # XI AND VBP ON MET2; EACH XO AND ISNS IN ITS OWN COLUMN ON MET1
    rect(cell, "met2", xs[0], y_xi - 0.16, x_last, y_xi + 0.16)
    cell.add(gdstk.Label("xi", (xs[1] + MIRROR_W / 2, y_xi), layer=69, texttype=5))
    pin(cell, "met2", "VBP", pcx[0] - 0.16, y_cd - 0.16, pcx[1] + 0.16, y_cd + 0.16)
    for x, node in zip(xs, MIRROR_ORDER):
        if node != "xi":
            cx = x + MIRROR_W / 2
            cell.add(gdstk.Label(node, (cx, y_xi), layer=68, texttype=5))
            pin(cell, "met1", "ISNS" + node[2:], cx - 0.16, MIRROR_TAP_BOT - 0.4, cx + 0.16, y_cd)
    return cell


# ARRAY
# UNIT TILE, um from the lower-left corner of its top plate
ARRAY_CAP = 1.05                                        # cap_mim_m3_1 W = L of every unit
ARRAY_PX, ARRAY_PY = 2.53, 2.91                         # another net's plate 1.34 from a top plate (Magic capm.11)
ARRAY_PLATE = (-0.14, -0.52, 1.19, 1.25)                # met3 bottom plate: room for via2 below the top plate, trunks above
ARRAY_STRAP = (0.36, 0.69)                              # met4 over the via3 in the top plate's centre
ARRAY_SLOTS = (-0.22, 0.18, 0.58, 0.98)                 # met1 trunks under a row, one per net of that row
ARRAY_GAP = ARRAY_PY - ARRAY_PLATE[3] + ARRAY_PLATE[1]  # met3 gap between rows
ARRAY_W, ARRAY_H = 23, 39                               # tiles of each side, odd so that the centre is a tile
ARRAY_HALO = 8.2                                        # Magic couples nothing beyond 8 um: no wiring that near VN or VP

# CUTS: size, layer below and its half pad, layer above and its half pad
ARRAY_CUTS = {
    "licon": (0.17, None, (0, 0), "li", (0.085, 0.17)),
    "mcon": (0.17, "li", (0.085, 0.17), "met1", (0.165, 0.13)),
    "via1": (0.15, "met1", (0.165, 0.13), "met2", (0.16, 0.13)),
    "via2": (0.20, "met2", (0.185, 0.14), "met3", (0.165, 0.165)),
}


def array_stack(cell, x, y, cuts):
    for cut in cuts:
        size, below, pad_below, above, pad_above = ARRAY_CUTS[cut]
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for layer, (dx, dy) in ((below, pad_below), (above, pad_above)):
            if layer:
                rect(cell, layer, x - dx, y - dy, x + dx, y + dy)


def array_spread(n):
    """0..n-1 in a low-discrepancy order, so that a net poured in this order is spread out."""
    return sorted(range(n), key=lambda i: ((i + 0.5) * 0.6180339887) % 1)


def array_placement(units, alone=()):
    """Tile (column, row) of every unit, point-symmetric about the centre, and each row's trunk slots."""
    cx, cy = ARRAY_W // 2, ARRAY_H // 2
    tiles, left = {}, dict(units)
    odd = sorted((name for name in units if units[name] % 2), key=lambda name: (units[name] > 1, -units[name], name))
    if len(odd) > 3 or any(units[name] < 3 for name in odd[1:]):
        raise SystemExit("chott_layout: odd counts that the centre row cannot balance")
    # ODD UNITS: the centre tile, then two triples centred in the centre row
    for name, xs in zip(odd, ((0,), (-3, 1, 2), (3, -1, -2))):
        for dx in xs:
            tiles[cx + dx, cy] = name
        left[name] -= len(xs)
    # PAIRS: the centre row keeps to the odd nets; then smallest net first, rows interleaved
    centre = [(cx - d, cy) for d in range(1, cx) if (cx - d, cy) not in tiles and (cx + d, cy) not in tiles]
    pairs = {name: left[name] // 2 for name in units}
    pour = []
    for name in sorted(odd, key=lambda name: (units[name], name)):
        take = min(pairs[name], len(centre) - len(pour))
        pour, pairs[name] = pour + [name] * take, pairs[name] - take
    pour += [name for name in sorted(units, key=lambda name: (units[name], name)) for _ in range(pairs[name])]
    order = centre + [(x, y) for y in array_spread(cy) for x in array_spread(ARRAY_W)] + [(0, cy)]
    if len(pour) > len(order):
        raise SystemExit(f"chott_layout: {sum(units.values())} units do not fit {ARRAY_W} x {ARRAY_H} tiles")
    for (x, y), name in zip(order, pour):
        tiles[x, y] = tiles[ARRAY_W - 1 - x, ARRAY_H - 1 - y] = name
    for name, count in units.items():
        if sum(1 for owner in tiles.values() if owner == name) != count:
            raise SystemExit(f"chott_layout: {name} lost units in placement")
    # SLOTS: a net in alone (C2 on BPO) gets the lowest slot and a guard above it
    rows = []
    for row in range(ARRAY_H):
        names = sorted({name for (_, y), name in tiles.items() if y == row}, key=lambda name: (name not in alone, name))
        if names and names[0] in alone:
            names.insert(1, None)
        if len(names) > len(ARRAY_SLOTS):
            raise SystemExit(f"chott_layout: row {row} has more nets than trunk slots")
        rows.append(names + [None] * (len(ARRAY_SLOTS) - len(names)))
    return tiles, rows


def array_unit(cell, x, y, slot):
    """One unit: top plate and via3, bottom plate, via2, a met2 link and via1 down to its trunk."""
    rect(cell, "capm", x, y, x + ARRAY_CAP, y + ARRAY_CAP)
    rect(cell, "via3", x + 0.425, y + 0.425, x + 0.625, y + 0.625)
    rect(cell, "met3", x + ARRAY_PLATE[0], y + ARRAY_PLATE[1], x + ARRAY_PLATE[2], y + ARRAY_PLATE[3])
    rect(cell, "via2", x + 0.425, y - 0.34, x + 0.625, y - 0.14)  # Magic grows via2 by 0.04 (capm.8)
    rect(cell, "met2", x + 0.34, y - 0.38, x + 0.71, y - 0.10)
    rect(cell, "met2", x + 0.455, y - 0.10, x + 0.595, y + ARRAY_SLOTS[slot])  # narrow over other trunks
    array_stack(cell, x + 0.525, y + ARRAY_SLOTS[slot], ("via1",))


def array_vacancy(cell, x, y):
    """A tile with no unit: its bottom plate alone, tied down to the SENS_REF sheet."""
    rect(cell, "met3", x + ARRAY_PLATE[0], y + ARRAY_PLATE[1], x + ARRAY_PLATE[2], y + ARRAY_PLATE[3])
    rect(cell, "via2", x + 0.425, y - 0.34, x + 0.625, y - 0.14)
    rect(cell, "met2", x + 0.34, y + ARRAY_PLATE[1], x + 0.71, y - 0.10)


def array_dummy(cell, x, y, outward):
    """A ring unit, its top plate shorted by met4 to a via3 just above (1) or below (-1) it."""
    rect(cell, "capm", x, y, x + ARRAY_CAP, y + ARRAY_CAP)
    rect(cell, "via3", x + 0.425, y + 0.425, x + 0.625, y + 0.625)
    ys = y + ARRAY_CAP + 0.14 if outward > 0 else y - 0.34
    rect(cell, "via3", x + 0.425, ys, x + 0.625, ys + 0.2)
    rect(cell, "met4", x + ARRAY_STRAP[0], min(y + 0.36, ys - 0.065), x + ARRAY_STRAP[1], max(y + 0.69, ys + 0.265))


def array_switch(cell, x0, y):
    """A bit's two switches on one diffusion: SENS_REF | SBk | bottomk | Sk | SENSE."""
    # W = 0.42, L = 4 as in the schematic; contacts 0.055 um from the gates (licon.11)
    rect(cell, "diff", x0, y, x0 + 8.85, y + 0.42)
    rect(cell, "poly", x0 + 0.285, y - 0.50, x0 + 4.285, y + 0.55)
    rect(cell, "poly", x0 + 4.565, y - 0.13, x0 + 8.565, y + 0.92)
    for xc, yc in ((x0 + 0.685, y - 0.335), (x0 + 4.885, y + 0.755)):
        rect(cell, "npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        array_stack(cell, xc, yc, ("licon", "mcon"))
    rect(cell, "licon", x0 + 0.06, y + 0.125, x0 + 0.23, y + 0.295)
    array_stack(cell, x0 + 4.425, y + 0.21, ("licon", "mcon", "via1", "via2"))
    array_stack(cell, x0 + 8.705, y + 0.21, ("licon", "mcon", "via1"))


def array_side(cell, units, x0, top, y_top, alone=()):
    """One side's tiles, a met4 strap over every column and the trunk that joins them."""
    tiles, rows = array_placement(units, alone)
    for q in range(ARRAY_W):
        for y in range(ARRAY_H):
            if (q, y) in tiles:
                array_unit(cell, x0 + q * ARRAY_PX, y * ARRAY_PY, rows[y].index(tiles[q, y]))
            else:
                array_vacancy(cell, x0 + q * ARRAY_PX, y * ARRAY_PY)
        rect(cell, "met4", x0 + q * ARRAY_PX + ARRAY_STRAP[0], -ARRAY_PY - 0.63, x0 + q * ARRAY_PX + ARRAY_STRAP[1], y_top + 1.0)
    rect(cell, "met4", x0 + ARRAY_STRAP[0], y_top, x0 + (ARRAY_W - 1) * ARRAY_PX + ARRAY_STRAP[1], y_top + 1.0)
    pin(cell, "met4", top, x0 + ARRAY_W // 2 * ARRAY_PX, y_top, x0 + ARRAY_W // 2 * ARRAY_PX + 1.0, y_top + 1.0)
    return rows


def draw_array(library):
    cell = gdstk.Cell("chott_array")
    caps = capacitors()
    nets = {name: bottom for name, _, bottom, _ in caps}
    x_plus = (ARRAY_W + 1) * ARRAY_PX
    y_top = (ARRAY_H - 1) * ARRAY_PY + ARRAY_PLATE[3] + ARRAY_HALO

    # MINUS AND PLUS SIDES
    minus_rows = array_side(cell, {n: u for n, t, _, u in caps if t == "VN"}, 0.0, "VN", y_top, ("C2",))
    plus_rows = array_side(cell, {n: u for n, t, _, u in caps if t == "VP"}, x_plus, "VP", y_top)

    # DUMMY RING
    for x in (-ARRAY_PX, ARRAY_W * ARRAY_PX, (2 * ARRAY_W + 1) * ARRAY_PX):
        rect(cell, "met3", x + ARRAY_PLATE[0], -ARRAY_PY, x + ARRAY_PLATE[2], ARRAY_H * ARRAY_PY + ARRAY_CAP)
        for y in range(ARRAY_H):
            array_dummy(cell, x, y * ARRAY_PY, 1)
            rect(cell, "via2", x + 0.425, y * ARRAY_PY + 1.85, x + 0.625, y * ARRAY_PY + 2.05)
    # top and bottom rows at half a pitch, so that the straps pass between their units
    x_first, x_last = -1.5 * ARRAY_PX, (2 * ARRAY_W + 1.5) * ARRAY_PX
    for y, outward in ((-ARRAY_PY, -1), (ARRAY_H * ARRAY_PY, 1)):
        y0 = y - 0.43 if outward < 0 else y + ARRAY_PLATE[1]
        y1 = y + ARRAY_CAP + 0.43 if outward > 0 else y + ARRAY_PLATE[3]
        rect(cell, "met3", x_first + ARRAY_PLATE[0], y0, x_last + ARRAY_PLATE[2], y1)
        for q in range(2 * ARRAY_W + 4):
            array_dummy(cell, x_first + q * ARRAY_PX, y, outward)
        yv = y - 0.36 if outward < 0 else y + ARRAY_CAP + 0.15
        for q in range(-1, 2 * ARRAY_W + 2):
            rect(cell, "via2", q * ARRAY_PX + 0.425, yv, q * ARRAY_PX + 0.625, yv + 0.2)

    # SENS_REF SHEET
    # met2 under every gap and a hole under each plate, so that no trunk sees VN or VP; slits one
    # gap beyond the outer rows keep the wide sheet 0.28 um from the links (m2.3ab)
    x_sheet = (ARRAY_STRAP[0] - ARRAY_HALO, x_plus + (ARRAY_W - 1) * ARRAY_PX + ARRAY_STRAP[1] + ARRAY_HALO)
    y_in = (ARRAY_PLATE[1] - ARRAY_GAP, (ARRAY_H - 1) * ARRAY_PY + ARRAY_PLATE[3] + ARRAY_GAP)
    rect(cell, "met2", x_sheet[0], -ARRAY_PY - 1.5, x_sheet[1], y_in[0] - 0.3)
    rect(cell, "met2", x_sheet[0], y_in[1] + 0.3, x_sheet[1], y_top + 1.0)
    x_bpo, y_bpo = x_sheet[0] + 2.5, ARRAY_H // 2 * ARRAY_PY + ARRAY_SLOTS[0]  # BPO rises on met3 over the sheet
    x_mesh = -ARRAY_PX - 1.0
    for x0, y0, x1, y1 in ((x_sheet[0], y_in[0], x_bpo - 0.5, y_in[1]), (x_bpo + 0.5, y_in[0], x_mesh, y_in[1]),
                           (x_bpo - 0.5, y_in[0], x_bpo + 0.5, y_bpo - 0.6), (x_bpo - 0.5, y_bpo + 0.6, x_bpo + 0.5, y_in[1])):
        rect(cell, "met2", x0, y0, x1, y1)
    levels = [y_in[0]] + [y * ARRAY_PY + v for y in range(ARRAY_H) for v in ARRAY_PLATE[1::2]] + [y_in[1]]
    for y0, y1 in zip(levels[::2], levels[1::2]):
        rect(cell, "met2", x_mesh, y0, x_sheet[1], y1)
    holes = [q * ARRAY_PX for q in range(ARRAY_W)] + [x_plus + q * ARRAY_PX for q in range(ARRAY_W)]
    cuts = [x_mesh] + [h + v for h in holes for v in ARRAY_PLATE[0::2]] + [x_sheet[1]]
    for y in range(ARRAY_H):
        for x0, x1 in zip(cuts[::2], cuts[1::2]):
            rect(cell, "met2", x0, y * ARRAY_PY + ARRAY_PLATE[1], x1, y * ARRAY_PY + ARRAY_PLATE[3])

    # TRUNKS
    # six met1 lines under every row, the free ones SENS_REF guards: Magic gives a unit over a lone
    # trunk up to 3 aF more from VN than one over a trunk between two lines, so all see the same;
    # BPO's trunk runs between guards, since a bit beside it loads SENSE 81-fold (Miller) at code 63
    order = ["SENSE"] + [f"bottom{b}" for b in range(5, -1, -1)]
    x_col = {net: x_sheet[0] - 0.7 - 0.62 * (len(order) - 1 - i) for i, net in enumerate(order)}
    span = {net: [] for net in order}
    lines = (ARRAY_SLOTS[0] - 0.4,) + ARRAY_SLOTS + (ARRAY_SLOTS[-1] + 0.4,)
    for rows, x0, sign in ((minus_rows, 0.0, -1), (plus_rows, x_plus, 1)):
        for y, names in enumerate(rows):
            for offset, name in zip(lines, [None] + names + [None]):
                yc, net = y * ARRAY_PY + offset, nets.get(name, "SENS_REF")
                if net == "SENS_REF":
                    x_end = x0 - 3.0 if sign < 0 else x_sheet[1] - 0.5
                elif net == "BPO":
                    x_end = x_bpo - 0.16
                elif sign < 0:
                    x_end = x_col[net]
                    span[net].append(yc)
                else:
                    x_end = x_sheet[1] + 0.3
                    pin(cell, "met2", net, x_end, yc - 0.4, x_end + 0.32, yc + 0.4)
                x_a, x_b = min(x0 - 0.5, x_end), max(x0 + (ARRAY_W - 1) * ARRAY_PX + 1.55, x_end + 0.32)
                rect(cell, "met1", x_a, yc - 0.07, x_b, yc + 0.07)
                array_stack(cell, x_end + 0.16, yc, ("via1",))

    # SWITCHES
    x0 = x_col["SENSE"] - 10.0
    y_sw = [ARRAY_H // 2 * ARRAY_PY - 5.0 + 2.0 * i for i in range(6)]
    x_pin = x0 - 2.0
    for y, b in zip(y_sw, range(5, -1, -1)):
        array_switch(cell, x0, y)
        rect(cell, "met1", x_pin, y - 0.465, x0 + 0.85, y - 0.205)
        pin(cell, "met1", f"SB{b}", x_pin, y - 0.465, x_pin + 0.4, y - 0.205)
        rect(cell, "met1", x_pin, y + 0.625, x0 + 5.05, y + 0.885)
        pin(cell, "met1", f"S{b}", x_pin, y + 0.625, x_pin + 0.4, y + 0.885)
        rect(cell, "met3", x0 + 4.26, y + 0.045, x_col[f"bottom{b}"] + 0.32, y + 0.375)
        array_stack(cell, x_col[f"bottom{b}"] + 0.16, y + 0.21, ("via2",))
        rect(cell, "met2", x0 + 8.545, y + 0.08, x_col["SENSE"] + 0.32, y + 0.34)
        span[f"bottom{b}"].append(y + 0.21)
        span["SENSE"].append(y + 0.21)
    rect(cell, "nsdm", x0 - 0.125, y_sw[0] - 0.13, x0 + 8.975, y_sw[-1] + 0.55)

    # BODY TAP
    y_ref = y_sw[-1] + 1.6
    rect(cell, "tap", x0 - 0.9, y_sw[0] - 0.6, x0 - 0.48, y_ref + 0.3)
    rect(cell, "psdm", x0 - 1.025, y_sw[0] - 0.725, x0 - 0.355, y_ref + 0.425)
    rect(cell, "li", x0 - 0.775, y_sw[0] - 0.6, x0 - 0.605, y_ref + 0.17)
    for k in range(int((y_ref - y_sw[0]) / 0.5) + 1):
        rect(cell, "licon", x0 - 0.775, y_sw[0] - 0.5 + 0.5 * k, x0 - 0.605, y_sw[0] - 0.33 + 0.5 * k)
    array_stack(cell, x0 - 0.69, y_ref, ("mcon",))
    pin(cell, "met1", "VSS", x0 - 0.855, y_ref - 0.13, x0 - 0.525, y_ref + 0.13)

    # SENS_REF TO THE SHEET
    rect(cell, "li", x0 + 0.06, y_sw[0], x0 + 0.23, y_ref + 0.17)
    array_stack(cell, x0 + 0.145, y_ref, ("mcon", "via1", "via2"))
    array_stack(cell, x_sheet[0] + 0.5, y_ref, ("via2",))
    rect(cell, "met3", x0 + 0.145, y_ref - 0.165, x_sheet[0] + 0.665, y_ref + 0.165)
    pin(cell, "met3", "SENS_REF", x0 + 0.5, y_ref - 0.165, x0 + 1.0, y_ref + 0.165)

    # COLLECTORS
    span["SENSE"].append(-ARRAY_PY - 1.0)
    for net, ys in span.items():
        rect(cell, "met2", x_col[net], min(ys) - 0.4, x_col[net] + 0.32, max(ys) + 0.4)
    pin(cell, "met2", "SENSE", x_col["SENSE"], -ARRAY_PY - 1.4, x_col["SENSE"] + 0.32, -ARRAY_PY - 0.6)

    # BPO: from its trunk up over the sheet, clear of the collectors and of VN
    array_stack(cell, x_bpo, y_bpo, ("via2",))
    rect(cell, "met3", x_bpo - 0.165, y_bpo - 0.165, x_bpo + 0.165, y_top + 1.0)
    pin(cell, "met3", "BPO", x_bpo - 0.165, y_top + 0.2, x_bpo + 0.165, y_top + 1.0)
    return cell


CELLS = {"chott_sense": draw_sense, "chott_mirror": draw_mirror, "chott_array": draw_array}


def write(name):
    library = gdstk.Library(name=name, unit=1e-6, precision=1e-9)
    cell = CELLS[name](library)
    library.add(cell, *cell.dependencies(True))
    out = ROOT / "build" / "gds" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    return out


def main(names):
    for name in names or CELLS:
        if name not in CELLS:
            raise SystemExit(f"chott_layout: unknown cell {name}; cells are {', '.join(CELLS)}")
        print(f"wrote {write(name).relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
