"""Layout recipe of gobi_ef_lp1: the slice's output emitter follower at the lp budget.

Row (x, um): sink A | XQA | XQB | sink B, as gobi_ckbuf_1; width 33.6 um (70 sites)
    sinks:      npn13G2 at 3.6 um from the sink's edge (x 0 and 24.0), base on VB_EF,
                collector joined on Metal3 at y 10.5; the 0.5 um rppd at 7.95 um, from
                y 1.95 to 13.15 (11.2 um)
    followers:  XQA at 13.2, XQB at 20.24 (one npn13G2 pitch apart)
    collectors: Metal1 up to the VCC rail
    bases:      Metal1 down -> Via1 -> A / A_N pad (Metal2, y 3.5)
    emitters:   Metal2 up -> Via2 -> Y / Y_N bus (Metal3, y 10.5) <- the sink's collector
"""

from pathlib import Path

from gobi_slice import floorplan as fp
from gobi_slice import pins
from gobi_slice.build import recipe
from gobi_slice.draw import Canvas, device

NAME = "gobi_ef_lp1"
_TAIL = recipe("gobi_tail_1", Path(__file__).resolve().parents[2])
WIDTH = 33.6
SINKS = (("XQSA", "XRA", 0.0), ("XQSB", "XRB", 24.0))
QA_X, QB_X = 13.2, 13.2 + fp.NPN_PITCH
IN_Y = 3.5
BUS_Y = 10.5

# The 11.2 um rppd starts 0.55 um lower than gobi_tail_1's, so that its upper contact
# and the emitter's Via1 above it stay clear of the VCC rail. Its pSD then keeps 0.33 um
# from the substrate tie's (pSD.b 0.31 um, SG13G2 Layout Rules, pSD).
RES_X, RES_Y = 7.95, 1.95
E_VIA_Y = 13.9          # Via1 above the rppd's upper contact and its marker (V1.c1)


def draw_sink(cv, cell, x0, names):
    """One sink at x offset x0, drawn as gobi_tail_1 is with the base on VB_EF; returns
    the collector's Metal3 tap."""
    cy = fp.DEVICE_Y
    q = cv.place(device(cv, cell, names[0]), x0 + _TAIL.NPN_X, cy)
    r = cv.place(device(cv, cell, names[1]), x0 + RES_X, RES_Y)
    cx = x0 + _TAIL.NPN_X
    c, b, e = q.term("c"), q.term("b"), q.emitter_m2()
    lo, hi = r.term("1"), r.term("2")
    via_y = E_VIA_Y

    # emitter -> rppd upper contact
    cv.box("Metal2", e.right - 0.4, cy - 0.6, x0 + 8.6, cy + 0.1)
    cv.box("Metal2", x0 + 7.8, cy - 0.6, x0 + 8.6, via_y + 0.2)
    cv.via(x0 + 8.2, via_y)
    cv.box("Metal1", hi.left, hi.bottom, hi.right, via_y + 0.2)

    # rppd lower contact -> VEE rail
    cv.box("Metal1", lo.left, fp.VEE_RAIL[1] - 0.25, lo.right, lo.top)

    # base -> VB_EF
    vb_y = sum(fp.VB_EF_TRACK) / 2
    cv.vstrap("Metal1", cx, vb_y - 0.2, b.top)
    cv.via(cx, vb_y, "Metal1", "Metal3")

    # collector -> Metal3 tap
    cv.vstrap("Metal1", cx, c.bottom, 12.2)
    cv.via(cx, _TAIL.TAP_Y, "Metal1", "Metal3")
    return (cx, _TAIL.TAP_Y)


def build(cell, out, root="."):
    cv = Canvas(NAME, WIDTH)
    cv.frame()
    cy = fp.DEVICE_Y
    taps = [draw_sink(cv, cell, x0, (q, r)) for q, r, x0 in SINKS]

    for qn, qx, inp, outp, tap in (("XQA", QA_X, "A", "Y", taps[0]), ("XQB", QB_X, "A_N", "Y_N", taps[1])):
        q = cv.place(device(cv, cell, qn), qx, cy)
        b, c, e = q.term("b"), q.term("c"), q.emitter_m2()

        # collector -> VCC rail
        cv.vstrap("Metal1", qx + 0.55, c.bottom, fp.VCC_RAIL[0] + 0.3)

        # base -> input pad
        bx = qx - 0.55
        cv.vstrap("Metal1", bx, IN_Y - 0.2, b.top)
        cv.via(bx, IN_Y)
        cv.port(inp, "Metal2", bx - 0.5, IN_Y - 0.2, bx + 0.5, IN_Y + 0.2)

        # emitter -> output bus, joined to the sink's collector
        cv.vstrap("Metal2", qx, e.top - 0.1, BUS_Y + 0.2, w=0.6)
        cv.via(qx, BUS_Y, "Metal2", "Metal3")
        tx = tap[0]
        cv.port(outp, "Metal3", min(tx, qx) - 0.2, BUS_Y - 0.2, max(tx, qx) + 0.2, BUS_Y + 0.2)
    cv.write(out)
    return cv


PINS = pins.signals(outputs=["Y", "Y_N"], inputs=["A", "A_N"])
FUNCTIONS = {"Y": "A", "Y_N": "!A"}
