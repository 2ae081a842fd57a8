import gdstk

from layout.chott_layout import pin, rect

# SIZES (um)
W, L, FINGERS = 5.0, 4.0, 4      # two rows of four fingers: nf = 8, W = 40
SD = 0.29                        # contact strip: licon 0.17, 0.06 to each gate
MID = 0.70                       # between rows: poly licon 0.19 from diff, npc 0.09 from gate
GAP = 0.30                       # diff to tap 0.27; nsdm and psdm meet halfway
RING = 0.29                      # p-tap ring
IMP = 0.125                      # psdm past the tap
CUT = 0.17                       # licon and mcon


def cuts(cell, layer, x0, y0, x1, y1, pitch):
    """A centred row of cuts along the longer side of a box, 0.12 clear of its ends (licon.7, li.5)."""
    along_x = x1 - x0 > y1 - y0
    span = (x1 - x0) if along_x else (y1 - y0)
    n = int((span - 0.24 - CUT) // pitch) + 1
    for i in range(n):
        a = (span - (n - 1) * pitch - CUT) / 2 + i * pitch
        if along_x:
            yc = (y0 + y1 - CUT) / 2
            rect(cell, layer, x0 + a, yc, x0 + a + CUT, yc + CUT)
        else:
            xc = (x0 + x1 - CUT) / 2
            rect(cell, layer, xc, y0 + a, xc + CUT, y0 + a + CUT)


def draw(library):
    cell = gdstk.Cell("chott_sense")
    d0 = IMP + RING + GAP
    x1 = d0 + (FINGERS + 1) * SD + FINGERS * L
    rows = [(d0, d0 + W), (d0 + W + MID, d0 + 2 * W + MID)]
    y1 = rows[1][1]
    width, height = x1 + GAP + RING + IMP, y1 + GAP + RING + IMP
    strips = [d0 + k * (SD + L) for k in range(FINGERS + 1)]
    gates = [s + SD for s in strips[:-1]]
    g0, g1 = gates[0], gates[-1] + L
    ym = (rows[0][1] + rows[1][0]) / 2

    # DIFFUSION AND N IMPLANT
    for ya, yb in rows:
        rect(cell, "diff", d0, ya, x1, yb)
    rect(cell, "nsdm", d0 - GAP / 2, d0 - GAP / 2, x1 + GAP / 2, y1 + GAP / 2)

    # GATES AND SHARED GATE STRIP
    for g in gates:
        rect(cell, "poly", g, d0 - 0.13, g + L, y1 + 0.13)
    rect(cell, "poly", g0, rows[0][1] + 0.10, g1, rows[1][0] - 0.10)
    rect(cell, "npc", g0, ym - CUT / 2 - 0.10, g1, ym + CUT / 2 + 0.10)
    cuts(cell, "licon", g0, ym - CUT / 2, g1, ym + CUT / 2, 0.34)
    rect(cell, "li", g0, ym - CUT / 2, g1, ym + CUT / 2)

    # SOURCE AND DRAIN STRIPS
    for k, s in enumerate(strips):
        xa, xb = s + (SD - CUT) / 2, s + (SD + CUT) / 2
        for ya, yb in rows:
            cuts(cell, "licon", xa, ya + 0.06, xb, yb - 0.06, 0.34)
        if k % 2:   # drain: both rows joined through the gate strip
            rect(cell, "li", xa, rows[0][0] + 0.06, xb, rows[1][1] - 0.06)
        else:       # source: out to the ring
            rect(cell, "li", xa, IMP, xb, rows[0][1] - 0.06)
            rect(cell, "li", xa, rows[1][0] + 0.06, xb, height - IMP)

    # P-TAP RING ON SENS_S
    o, w, h = IMP, width - IMP, height - IMP
    for box in [(o, o, w, o + RING), (o, h - RING, w, h), (o, o, o + RING, h), (w - RING, o, w, h)]:
        rect(cell, "tap", *box)
        rect(cell, "li", *box)
    cuts(cell, "licon", o, o, w, o + RING, 0.34)
    cuts(cell, "licon", o, h - RING, w, h, 0.34)
    cuts(cell, "licon", o, o + RING + 0.11, o + RING, h - RING - 0.11, 0.34)
    cuts(cell, "licon", w - RING, o + RING + 0.11, w, h - RING - 0.11, 0.34)
    edge = o + RING + GAP / 2
    for box in [(0, 0, width, edge), (0, height - edge, width, height),
                (0, 0, edge, height), (width - edge, 0, width, height)]:
        rect(cell, "psdm", *box)

    # PORTS
    cuts(cell, "mcon", o, o + 0.06, o + RING, h - 0.06, 0.36)
    pin(cell, "met1", "SENS_S", 0, o, o + RING, h)
    cuts(cell, "mcon", g0 + 0.06, ym - CUT / 2, g1 - 0.06, ym + CUT / 2, 0.36)
    rect(cell, "met1", g0, ym - 0.145, width, ym + 0.145)
    pin(cell, "met1", "SENSE", width - 0.5, ym - 0.145, width, ym + 0.145)
    rect(cell, "boundary", 0, 0, width, height)
    return cell
