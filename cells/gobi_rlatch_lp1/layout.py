"""Layout recipe of gobi_rlatch_lp1, the low-power R-latch.

    XQT XRE+XB1 | XQ1 XQ3 [XR2] XQ5 | XQ6 [XR1] XQ4 XQ2 | XB2
The loads lie across the row's top edge, each between the two collectors of its output.
"""

import klayout.db as db

from gobi_slice import floorplan as fp
from gobi_slice import pins
from gobi_slice.draw import Canvas, Placed, device

NAME = "gobi_rlatch_lp1"
ROW = ["XQ1", "XQ3", "XQ5", "XQ6", "XQ4", "XQ2"]
WIDTH = 56.16                     # 117 sites
TAIL_NAMES = ("XQT", "XRE")       # drawn by gobi_tail_1's draw()
HOP_X = 1.5                       # tail collector -> tail bus (Metal2, down)

# The bleeds keep pSD.b (0.31, pSD) from the HBTs' pSD boxes: XB1's pSD ends at 10.22,
# XQ1's starts at 10.69; XQ2's ends at 52.63, XB2's starts at 53.02. XB1 sits over the
# tail's XRE, its contacts 0.27 above the Metal1 of XRE's upper contact (M1.b 0.18).
B1_X, B2_X, BLEED_Y = 7.5, 53.2, 7.4
FIRST_X = 14.04                   # XQ1 centre
AXIS = FIRST_X + 2.5 * fp.NPN_PITCH

# Load bodies from y 12.4: their pSD keeps 0.44 from the HBTs' (pSD.b 0.31), and their
# EXTBlock holds no HBT contact (Rppd.c 0.20 applies to Cont inside it).
RES_Y = 12.4
LOAD_GAP = 0.45                   # collector strap centre to the load's outer contact
# Feedback lanes either side of the axis. Lanes 1.2 to 2.0 um out came nearer the
# latching bases, and extraction gave more Q-Q_N capacitance, not less.
LANE_DX = 0.7
TAIL_BUS_Y, TD_Y, TL_Y, OUT_Y = 4.6, 10.5, 11.7, 13.2
PIN_Y = 3.3
INPUTS = {"XQ3": "D", "XQ4": "D_N", "XQ1": "CK", "XQ2": "CK_N"}
# The cross-coupled feedback: latching transistor -> (output net of its base, strap height).
# XQ5's strap runs below the end of the Q_N lane, which it passes.
FEEDBACK = {"XQ5": ("Q", 5.9), "XQ6": ("Q_N", 6.6)}
COLLECTOR = {"XQ5": "Q_N", "XQ3": "Q_N", "XQ4": "Q", "XQ6": "Q", "XQ1": "td", "XQ2": "tl"}
EMITTER = {"XQ5": "tl", "XQ6": "tl", "XQ3": "td", "XQ4": "td", "XQ1": "tail", "XQ2": "tail"}
BUS_Y = {"tail": TAIL_BUS_Y, "td": TD_Y, "tl": TL_Y}
LOADS = {"XR2": "XQ3", "XR1": "XQ4"}    # load -> the collector its output contact joins


def place_load(cv, dev, x, y, mirror):
    """A load turned to lie along x, its body's lower edge at y. The body runs left of x,
    or right of it when mirrored, and contact 2 is at the far end."""
    t = db.DCplxTrans(1.0, 90, mirror, x, y)
    cv.cell.insert(db.DCellInstArray(dev.cell.cell_index(), t))
    return Placed(dev, t)


def build(cell, out, root="."):
    from gobi_slice.build import recipe
    tail = recipe("gobi_tail_1", root)

    cv = Canvas(NAME, WIDTH)
    cv.frame()
    cy = fp.DEVICE_Y
    tail_pt = tail.draw(cv, cell, 0.0, labels=False, names=TAIL_NAMES)

    xs = {n: FIRST_X + fp.NPN_PITCH * i for i, n in enumerate(ROW)}
    q = {n: cv.place(device(cv, cell, n), x, cy) for n, x in xs.items()}
    # +1 left of the axis, -1 right of it: collector straps lean towards the axis
    side = {n: 1 if x < AXIS else -1 for n, x in xs.items()}
    coll_x = {n: xs[n] + 0.55 * side[n] for n in ROW}
    base_x = {n: xs[n] - 0.55 * side[n] for n in ROW}
    for n in FEEDBACK:
        base_x[n] = coll_x[n]
    lane_x = {"Q_N": AXIS - LANE_DX, "Q": AXIS + LANE_DX}

    # emitters
    for n in ROW:
        cx, e = xs[n], q[n].emitter_m2()
        y = BUS_Y[EMITTER[n]]
        if y > cy:
            cv.vstrap("Metal2", cx, e.top - 0.1, y + 0.2, w=0.4)
        else:
            cv.vstrap("Metal2", cx, y - 0.2, e.bottom + 0.1, w=0.4)
        cv.via(cx, y, "Metal2", "Metal3")

    # collectors
    for n in ROW:
        cx, c = coll_x[n], q[n].term("c")
        net = COLLECTOR[n]
        if net in BUS_Y:
            cv.vstrap("Metal1", cx, c.bottom, BUS_Y[net] + 0.2)
            cv.via(cx, BUS_Y[net], "Metal1", "Metal3")
        else:
            cv.vstrap("Metal1", cx, c.bottom, OUT_Y + 0.2)
            cv.via(cx, OUT_Y)

    # bleeds: XB1 over the tail's XRE, XB2 past XQ2; contact 2 -> its bus, contact 1 -> VEE
    strap_x = {}
    for rname, rx, net in (("XB1", B1_X, "td"), ("XB2", B2_X, "tl")):
        r = cv.place(device(cv, cell, rname), rx, BLEED_Y)
        vee, bus = r.term("1"), r.term("2")
        sx = strap_x[net] = (bus.left + bus.right) / 2
        cv.box("Metal1", vee.left, fp.VEE_RAIL[1] - 0.25, vee.right, vee.top)
        cv.box("Metal1", bus.left, bus.bottom, bus.right, BUS_Y[net] + 0.2)
        cv.via(sx, BUS_Y[net], "Metal1", "Metal3")

    # buses
    tx, ty = tail_pt
    cv.hstrap("Metal3", ty, HOP_X - 0.2, tx + 0.2)
    cv.via(HOP_X, ty, "Metal2", "Metal3")
    cv.vstrap("Metal2", HOP_X, TAIL_BUS_Y - 0.2, ty + 0.2, w=0.4)
    cv.via(HOP_X, TAIL_BUS_Y, "Metal2", "Metal3")
    cv.hstrap("Metal3", TAIL_BUS_Y, HOP_X - 0.2, xs["XQ2"] + 0.3)
    cv.hstrap("Metal3", TD_Y, strap_x["td"] - 0.2, xs["XQ4"] + 0.3)
    cv.hstrap("Metal3", TL_Y, xs["XQ5"] - 0.3, strap_x["tl"] + 0.2)

    # inputs
    for n, pin in INPUTS.items():
        bx, b = base_x[n], q[n].term("b")
        cv.vstrap("Metal1", bx, PIN_Y - 0.2, b.top)
        cv.via(bx, PIN_Y)
        cv.port(pin, "Metal2", bx - 0.5, PIN_Y - 0.2, bx + 0.5, PIN_Y + 0.2)

    # loads: the outer contact joins the collector strap, the inner one goes up to VCC
    for rname, joined in LOADS.items():
        s = side[joined]
        dev = device(cv, cell, rname)
        outer = dev.terminal_box("2")
        x0 = coll_x[joined] + s * (LOAD_GAP + outer.top)
        r = place_load(cv, dev, x0, RES_Y, mirror=s < 0)
        lo, hi = r.term("1"), r.term("2")
        cv.box("Metal1", lo.left, lo.bottom, lo.right, fp.VCC_RAIL[0] + 0.3)
        cv.box("Metal1", min(hi.left, coll_x[joined]), hi.bottom, max(hi.right, coll_x[joined]), hi.top)

    # output bars and feedback lanes
    for net in ("Q_N", "Q"):
        ends = [coll_x[n] for n in ROW if COLLECTOR[n] == net] + [lane_x[net]]
        cv.port(net, "Metal2", min(ends) - 0.2, OUT_Y - 0.2, max(ends) + 0.2, OUT_Y + 0.2)
        y = FEEDBACK[{"Q": "XQ5", "Q_N": "XQ6"}[net]][1]
        cv.vstrap("Metal2", lane_x[net], y - 0.2, OUT_Y + 0.2, w=0.4)

    # cross-coupled feedback: base -> Via1/Via2 -> Metal3 strap -> the other output's lane
    for n, (net, y) in FEEDBACK.items():
        bx, b = base_x[n], q[n].term("b")
        lx = lane_x[net]
        cv.vstrap("Metal1", bx, y - 0.2, b.top)
        cv.via(bx, y, "Metal1", "Metal3")
        cv.hstrap("Metal3", y, min(bx, lx) - 0.2, max(bx, lx) + 0.2)
        cv.via(lx, y, "Metal2", "Metal3")

    cv.write(out)
    return cv


PINS, FUNCTIONS, LATCH = pins.latch()
