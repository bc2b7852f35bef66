"""Layout recipe of gobi_rlatch_1: CML latch with load resistors (R-latch).

Row (x, um): gobi_tail_1 | XR2 | XB1 | XQ3 XQ1 XQ5 XQ6 XQ2 XQ4 | XB2 | XR1
Mirror-symmetric about x = 36.32 (between XQ5 and XQ6): the pairs XQ3/XQ4 (tracking),
XQ1/XQ2 (clock) and XQ5/XQ6 (latching) and the loads XR2/XR1 each sit at mirrored
places. The left half's collectors are Q_N, the right half's Q. The latching pair sits
in the middle, so that its cross-coupled feedback is short: two straps of a few um,
not two 40 um bars side by side (an earlier draft's, which put 5.3 fF between Q and
Q_N; its extracted clock-to-Q at tt was 28 ps).
    emitters (Metal2, Via2):     XQ3, XQ4 up -> td bus (Metal3, y 10.5) <- XQ1 collector
                                 XQ5, XQ6 up -> tl bus (Metal3, y 11.7) <- XQ2 collector
                                 XQ1, XQ2 down -> tail bus (Metal3, y 5.75), which meets
                                 gobi_tail_1's collector (Via2 at y 10.5) through a Metal2
                                 strap at x 1.5. The td bus is kept away from the others:
                                 in a draft (y 10.5 / 11.3 / 12.1 for tail, td, tl) td's
                                 extracted capacitance, 3.4 fF of it to the tail bus, cost
                                 up to 3.7 ps of clock-to-Q at ss.
    collectors (Metal1 up):      XQ3, XQ5 -> Q_N bar (Metal2, y 13.2);
                                 XQ6, XQ4 -> Q bar (Metal2, y 13.2)
    loads:                       rppd, upper contact -> VCC rail; lower contact -> Metal1
                                 spine beside the resistor, up to its output bar
    bleeds:                      rhigh, one bend, contacts below, placed as gobi_cs_1's
                                 (XB1 5.62 um left of XQ3, XB2 4.2 um right of XQ4): one
                                 contact to VEE, the other up a Metal1 strap beside the
                                 resistor to its bus (XB1 -> td, XB2 -> tl)
    inputs (bases, Metal1 down): XQ3 -> D, XQ4 -> D_N, XQ1 -> CK, XQ2 -> CK_N, each a
                                 Metal2 pin at y 3.3 under its base
    cross-coupled feedback:      two Metal2 lanes down from the output bars at the
                                 middle (Q_N at x 35.62, Q at x 37.02), and two Metal3
                                 straps (FEEDBACK below) from a latching transistor's base
                                 (Metal1 down, Via1 + Via2) to the lane of the other
                                 output: XQ5 base -> Q lane (y 4.2), XQ6 base -> Q_N lane (y 4.9)
"""

from gobi_slice import floorplan as fp
from gobi_slice import pins
from gobi_slice.draw import Canvas, device

NAME = "gobi_rlatch_1"
ROW = ["XQ3", "XQ1", "XQ5", "XQ6", "XQ2", "XQ4"]
FIRST_X = 18.72                   # first HBT centre (as gobi_cs_1's first one)
R2_X, R1_X = 10.54, 60.32         # rppd body left edges (as gobi_cs_1's RA, RB)
B1_X, B2_DX, BLEED_Y = 13.1, 4.2, 5.0   # bleeds, as gobi_cs_1's XBX, XBY
SPINE_X = {"Q_N": 12.30, "Q": 62.00}   # Metal1 from each load's lower contact up
LANE_X = {"Q_N": 35.62, "Q": 37.02}     # Metal2 from each output bar down to the feedback
WIDTH = 62.88                     # 131 sites
RES_Y = 10.0
TAIL_BUS_Y, TD_Y, TL_Y, OUT_Y = 5.75, 10.5, 11.7, 13.2
HOP_X = 1.5                       # tail collector -> tail bus (Metal2, down)
PIN_Y = 3.3
# Which base is which input pin.
INPUTS = {"XQ3": "D", "XQ4": "D_N", "XQ1": "CK", "XQ2": "CK_N"}
# The cross-coupled feedback: latching transistor -> (output net of its base, strap height).
FEEDBACK = {"XQ5": ("Q", 4.2), "XQ6": ("Q_N", 4.9)}
# Collector of each HBT: an output bar, or the bus it feeds.
COLLECTOR = {"XQ5": "Q_N", "XQ3": "Q_N", "XQ4": "Q", "XQ6": "Q", "XQ1": "td", "XQ2": "tl"}
EMITTER = {"XQ5": "tl", "XQ6": "tl", "XQ3": "td", "XQ4": "td", "XQ1": "tail", "XQ2": "tail"}
BUS_Y = {"tail": TAIL_BUS_Y, "td": TD_Y, "tl": TL_Y}


def feedback_strap(cv, base_x, net, y):
    """One cross-coupled feedback strap: the base's Metal1 strap ends in a Via1/Via2 stack
    at height y; a Metal3 strap runs from there to the lane of output `net`, where a
    Via2 lands on the lane's Metal2."""
    lx = LANE_X[net]
    cv.via(base_x, y, "Metal1", "Metal3")
    cv.hstrap("Metal3", y, min(base_x, lx) - 0.2, max(base_x, lx) + 0.2)
    cv.via(lx, y, "Metal2", "Metal3")


def build(cell, out, root="."):
    from gobi_slice.build import recipe
    tail = recipe("gobi_tail_1", root)

    cv = Canvas(NAME, WIDTH)
    cv.frame()
    cy = fp.DEVICE_Y
    tail_pt = tail.draw(cv, cell.subcells["gobi_tail_1"], 0.0, labels=False)

    xs = {n: FIRST_X + fp.NPN_PITCH * i for i, n in enumerate(ROW)}
    q = {n: cv.place(device(cv, cell, n), x, cy) for n, x in xs.items()}

    # emitters: Metal2 up (td, tl) or down (tail) to their bus, Via2 onto it
    for n in ROW:
        cx, e = xs[n], q[n].emitter_m2()
        y = BUS_Y[EMITTER[n]]
        if y > cy:
            cv.vstrap("Metal2", cx, e.top - 0.1, y + 0.2, w=0.6)
        else:
            cv.vstrap("Metal2", cx, y - 0.2, e.bottom + 0.1, w=0.6)
        cv.via(cx, y, "Metal2", "Metal3")

    # collectors: Metal1 up; the clock pair's onto the td / tl buses, the others onto
    # the output bars
    for n in ROW:
        cx, c = xs[n] + 0.55, q[n].term("c")
        net = COLLECTOR[n]
        if net in BUS_Y:
            cv.vstrap("Metal1", cx, c.bottom, BUS_Y[net] + 0.2)
            cv.via(cx, BUS_Y[net], "Metal1", "Metal3")
        else:
            cv.vstrap("Metal1", cx, c.bottom, OUT_Y + 0.2)
            cv.via(cx, OUT_Y)

    # the buses
    tx, ty = tail_pt
    cv.hstrap("Metal3", ty, HOP_X - 0.2, tx + 0.2)
    cv.via(HOP_X, ty, "Metal2", "Metal3")
    cv.vstrap("Metal2", HOP_X, TAIL_BUS_Y - 0.2, ty + 0.2, w=0.4)
    cv.via(HOP_X, TAIL_BUS_Y, "Metal2", "Metal3")
    cv.hstrap("Metal3", TAIL_BUS_Y, HOP_X - 0.2, xs["XQ2"] + 0.2)
    cv.hstrap("Metal3", TD_Y, xs["XQ3"] - 0.2, xs["XQ4"] + 0.2)
    b2_x = xs["XQ4"] + B2_DX
    cv.hstrap("Metal3", TD_Y, B1_X + 1.7, xs["XQ3"])
    cv.hstrap("Metal3", TL_Y, xs["XQ5"] - 0.2, b2_x - 0.3)

    # bleeds: XB1 contact 1 -> VEE, 2 -> strap up to td; XB2 contact 1 -> strap up to tl, 2 -> VEE
    rb = cv.place(device(cv, cell, "XB1"), B1_X, BLEED_Y)
    t1, t2 = rb.term("1"), rb.term("2")
    cv.box("Metal1", t1.left, fp.VEE_RAIL[1] - 0.25, t1.right, t1.top)
    cv.box("Metal1", t2.left, t2.bottom, B1_X + 2.1, t2.top)
    cv.box("Metal1", B1_X + 1.7, t2.bottom, B1_X + 2.1, TD_Y + 0.2)
    cv.via(B1_X + 1.9, TD_Y, "Metal1", "Metal3")
    rb = cv.place(device(cv, cell, "XB2"), b2_x, BLEED_Y)
    t1, t2 = rb.term("1"), rb.term("2")
    cv.box("Metal1", t2.left, fp.VEE_RAIL[1] - 0.25, t2.right, t2.top)
    cv.box("Metal1", b2_x - 0.7, t1.bottom, t1.right, t1.top)
    cv.box("Metal1", b2_x - 0.7, t1.bottom, b2_x - 0.3, TL_Y + 0.2)
    cv.via(b2_x - 0.5, TL_Y, "Metal1", "Metal3")

    # inputs: each base down to a Metal2 pin
    for n, pin in INPUTS.items():
        bx, b = xs[n] - 0.55, q[n].term("b")
        cv.vstrap("Metal1", bx, PIN_Y - 0.2, b.top)
        cv.via(bx, PIN_Y)
        cv.port(pin, "Metal2", bx - 0.5, PIN_Y - 0.2, bx + 0.5, PIN_Y + 0.2)

    # loads and spines: upper contact -> VCC rail, lower contact -> spine
    for rname, rx, net in (("XR2", R2_X, "Q_N"), ("XR1", R1_X, "Q")):
        r = cv.place(device(cv, cell, rname), rx, RES_Y)
        lo, hi = r.term("1"), r.term("2")
        sx = SPINE_X[net]
        cv.box("Metal1", hi.left, hi.bottom, hi.right, fp.VCC_RAIL[0] + 0.3)
        cv.box("Metal1", min(lo.left, sx - 0.2), lo.bottom, max(lo.right, sx + 0.2), lo.top)
        cv.vstrap("Metal1", sx, lo.bottom, OUT_Y + 0.2, w=0.4)
        cv.via(sx, OUT_Y)

    # output bars (Metal2): spine to lane, over the collectors of its side; the lanes
    # (Metal2) from the bar down to the feedback strap that lands on it
    for net in ("Q_N", "Q"):
        ends = [xs[n] + 0.55 for n in ROW if COLLECTOR[n] == net] + [SPINE_X[net], LANE_X[net]]
        cv.port(net, "Metal2", min(ends) - 0.2, OUT_Y - 0.2, max(ends) + 0.2, OUT_Y + 0.2)
        y = FEEDBACK[{"Q": "XQ5", "Q_N": "XQ6"}[net]][1]
        cv.vstrap("Metal2", LANE_X[net], y - 0.2, OUT_Y + 0.2, w=0.4)

    # cross-coupled feedback
    for n, (net, y) in FEEDBACK.items():
        bx, b = xs[n] - 0.55, q[n].term("b")
        cv.vstrap("Metal1", bx, y - 0.2, b.top)
        feedback_strap(cv, bx, net, y)

    cv.write(out)
    return cv


PINS, FUNCTIONS, LATCH = pins.latch()
