import gdstk

from layout.chott_layout import pin, rect

UNITS = 51              # 50 input units and the output unit in the centre
W, L = 0.42, 20.0
LC = 0.17               # licon and mcon
PITCH = 0.69            # diff 0.42 + spacing 0.27
SD = 0.36               # source or drain: one licon row
GAP = 1.00              # dummy to first unit: VBP poly contact 0.235 clear of psdm (licon.9)
TAP = 0.41
CLEAR = 0.40            # diff to tap

# ROWS, BOTTOM UP
# One tap within 15 um of every source and drain (LU.3) needs a tap bar beside each
# row of them: the 20 um gates put the middle node 20 um from the top and bottom.
TAP_BOT = 0.0
CAS_D = TAP_BOT + TAP + CLEAR           # cascode drain: VBP, ISNS
CAS_G = CAS_D + SD
CAS_S = CAS_G + L
TAP_MID = CAS_S + SD + CLEAR
MAIN_D = TAP_MID + TAP + CLEAR          # main drain: xi, xo
MAIN_G = MAIN_D + SD
MAIN_S = MAIN_G + L
TAP_TOP = MAIN_S + SD + CLEAR
HEIGHT = TAP_TOP + TAP
LVTN_EDGE = CAS_S + SD + 0.20           # 0.56 past the cascode gates, 1.37 short of the main ones (lvtn.3a: 0.36)


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def contact(cell, x, y, metal=True):
    """Diffusion or poly contact: licon and li; mcon and a met1 pad on request."""
    square(cell, "licon", x, y, LC / 2)
    rect(cell, "li", x - LC / 2, y - LC / 2 - 0.08, x + LC / 2, y + LC / 2 + 0.08)
    if metal:
        square(cell, "mcon", x, y, LC / 2)
        square(cell, "met1", x, y, 0.16)


def poly_contact(cell, x, y, metal=True):
    contact(cell, x, y, metal)
    square(cell, "npc", x, y, LC / 2 + 0.1)


def draw(library):
    cell = gdstk.Cell("chott_mirror")
    x_first = W + GAP
    xs = [x_first + i * PITCH for i in range(UNITS)]
    x_last = xs[-1] + W
    x_end = x_last + GAP + W
    centre = UNITS // 2
    xo_x = xs[centre] + W / 2
    y_cd, y_cs = CAS_D + SD / 2, CAS_S + SD / 2
    y_md, y_ms = MAIN_D + SD / 2, MAIN_S + SD / 2
    y_xi = (y_cs + y_md) / 2

    # UNIT COLUMNS
    for i, x in enumerate(xs):
        cx = x + W / 2
        rect(cell, "diff", x, CAS_D, x + W, CAS_S + SD)
        rect(cell, "diff", x, MAIN_D, x + W, MAIN_S + SD)
        for y in (y_cd, y_cs, y_md, y_ms):
            contact(cell, cx, y)
        rect(cell, "met1", cx - 0.16, y_cs - 0.16, cx + 0.16, y_md + 0.16)
        if i != centre:
            square(cell, "via1", cx, y_xi, 0.075)
            square(cell, "via1", cx, y_cd, 0.075)
    for y0, y1 in ((CAS_D, CAS_S + SD), (MAIN_D, MAIN_S + SD)):
        rect(cell, "psdm", x_first - 0.125, y0 - 0.125, x_last + 0.125, y1 + 0.125)

    # GATE SHEETS ON VBP
    pcx = (x_first - 0.36 - LC / 2, x_last + 0.36 + LC / 2)
    for y0 in (CAS_G, MAIN_G):
        rect(cell, "poly", pcx[0] - LC / 2 - 0.08, y0, pcx[1] + LC / 2 + 0.08, y0 + L)
        for x in pcx:
            poly_contact(cell, x, y0 + L / 2)
    for x in pcx:
        rect(cell, "met1", x - 0.16, y_cd - 0.16, x + 0.16, MAIN_G + L / 2 + 0.16)
        square(cell, "via1", x, y_cd, 0.075)

    # DUMMIES, EVERY TERMINAL ON VDD
    for x, side in ((0.0, -1), (x_end - W, 1)):
        cx = x + W / 2
        px = cx + side * (W / 2 + 0.36 + LC / 2)
        for y0, y1 in ((CAS_D, CAS_S + SD), (MAIN_D, MAIN_S + SD)):
            rect(cell, "diff", x, y0, x + W, y1)
            rect(cell, "psdm", x - 0.125, y0 - 0.125, x + W + 0.125, y1 + 0.125)
        for y in (y_cd, y_cs, y_md, y_ms):
            contact(cell, cx, y, metal=False)
        for y0 in (CAS_G, MAIN_G):
            rect(cell, "poly", min(x - 0.13, px - 0.165), y0, max(x + W + 0.13, px + 0.165), y0 + L)
            poly_contact(cell, px, y0 + L / 2, metal=False)
        rect(cell, "li", min(cx, px) - LC / 2, y_cd, max(cx, px) + LC / 2, y_ms)

    # N-WELL TAP: ONE RING WITH A MIDDLE BAR
    t0, t1 = -0.61 - 0.30 - TAP, x_end + 0.61 + 0.30 + TAP
    bars = [(t0, y, t1, y + TAP) for y in (TAP_BOT, TAP_MID, TAP_TOP)]
    bars += [(t0, TAP_BOT, t0 + TAP, HEIGHT), (t1 - TAP, TAP_BOT, t1, HEIGHT)]
    for x0, y0, x1, y1 in bars:
        rect(cell, "tap", x0, y0, x1, y1)
        rect(cell, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        rect(cell, "li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    for y0 in (TAP_BOT, TAP_MID, TAP_TOP):
        x = t0 + 0.12
        while x + LC <= t1 - 0.12:
            rect(cell, "licon", x, y0 + 0.12, x + LC, y0 + 0.12 + LC)
            x += PITCH

    # IMPLANT AND WELL
    rect(cell, "lvtn", t0 - 0.4, TAP_BOT - 0.4, t1 + 0.4, LVTN_EDGE)
    rect(cell, "nwell", t0 - 0.4, TAP_BOT - 0.4, t1 + 0.4, HEIGHT + 0.4)

    # VDD: SOURCES, DUMMIES AND TAP
    rect(cell, "li", t0 + 0.04, y_ms - LC / 2 - 0.08, t1 - 0.04, HEIGHT - 0.04)
    for x in xs:
        rect(cell, "mcon", x + W / 2 - LC / 2, TAP_TOP - 0.1 - LC, x + W / 2 + LC / 2, TAP_TOP - 0.1)
    pin(cell, "met1", "VDD", t0, y_ms - 0.16, t1, HEIGHT)

    # XI AND VBP ON MET2; XO AND ISNS IN THE CENTRE ON MET1
    rect(cell, "met2", xs[0], y_xi - 0.16, x_last, y_xi + 0.16)
    cell.add(gdstk.Label("xi", (xs[1] + W / 2, y_xi), layer=69, texttype=5))
    cell.add(gdstk.Label("xo", (xo_x, y_xi), layer=68, texttype=5))
    pin(cell, "met2", "VBP", pcx[0] - 0.16, y_cd - 0.16, pcx[1] + 0.16, y_cd + 0.16)
    pin(cell, "met1", "ISNS", xo_x - 0.16, TAP_BOT - 0.4, xo_x + 0.16, y_cd)
    return cell
