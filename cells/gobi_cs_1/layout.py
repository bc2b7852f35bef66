"""Layout recipe of gobi_cs_1: current-switch comparator.

Row (x, um): gobi_tail_1 | RA | XBX | XCA | XA1 XB1 XB2 XA2 XA3 XB3 XB4 XA4 | XCB | XBY | RB
The eight input npn13G2 sit in common centroid (A and B both centred on the row's
middle); the cascodes XCA, XCB are turned by 180 degrees so that their bases meet VCC
above and their collectors meet the output bars below.
    bases:      A -> IN bus (Metal2, y 3.15), B -> IN_N bus (Metal2, y 3.85)
    emitters:   Metal2 up -> Via2 -> tail bus (Metal3, y 10.5), joined to the tail cell
    collectors: A -> xa bus (Metal2, y 12.15) <- XCA emitter;
                B -> xb bus (Metal3, y 12.85) <- XCB emitter
    cascodes:   base -> VCC rail; collector -> OUT_N (XCA) / OUT (XCB) bar (Metal2, y 3.5)
    loads:      RA, RB rppd from the output bars to VCC
    bleeds:     XBX (xa) and XBY (xb) rhigh, one bend, contacts below: one to VEE,
                the other up a Metal1 strap beside the resistor to its bus
"""

from gobi_slice import floorplan as fp
from gobi_slice import pins
from gobi_slice.draw import Canvas, device

NAME = "gobi_cs_1"
ROW = ["XA1", "XB1", "XB2", "XA2", "XA3", "XB3", "XB4", "XA4"]
TAIL_W = 9.6                      # gobi_tail_1's width
RA_X = 10.54                      # rppd body left edges
XCA_X = 18.72
BX_X, BY_DX, BLEED_Y = 13.1, 4.2, 5.0   # bleed resistors: XBX at x 13.1, XBY 4.2 um right of XCB
RB_X = 88.48
WIDTH = 90.24                     # 188 sites
RES_Y = 9.5
IN_Y, IN_N_Y, OUT_Y = 3.15, 3.85, 3.5
TAIL_BUS_Y, XA_Y, XB_Y = 10.5, 12.15, 12.85


def build(cell, out, root="."):
    from gobi_slice.build import recipe
    tail = recipe("gobi_tail_1", root)

    cv = Canvas(NAME, WIDTH)
    cv.frame()
    cy = fp.DEVICE_Y
    tail_pt = tail.draw(cv, cell.subcells["gobi_tail_1"], 0.0, labels=False)

    xs = {n: XCA_X + fp.NPN_PITCH * (i + 1) for i, n in enumerate(ROW)}
    xs["XCB"] = XCA_X + fp.NPN_PITCH * (len(ROW) + 1)
    xs["XCA"] = XCA_X
    q = {n: cv.place(device(cv, cell, n), x, cy) for n, x in xs.items() if n in ROW}
    for n in ("XCA", "XCB"):
        q[n] = cv.place(device(cv, cell, n), xs[n], cy, rot=180)

    # input pair
    for n in ROW:
        cx, b, c, e = xs[n], q[n].term("b"), q[n].term("c"), q[n].emitter_m2()
        bus_y = IN_Y if n.startswith("XA") else IN_N_Y
        cv.vstrap("Metal1", cx - 0.55, bus_y - 0.2, b.top)
        cv.via(cx - 0.55, bus_y)
        cv.vstrap("Metal2", cx, e.top - 0.1, TAIL_BUS_Y + 0.2, w=0.6)
        cv.via(cx, TAIL_BUS_Y, "Metal2", "Metal3")
        if n.startswith("XA"):
            cv.vstrap("Metal1", cx + 0.55, c.bottom, XA_Y + 0.2)
            cv.via(cx + 0.55, XA_Y)
        else:
            cv.vstrap("Metal1", cx + 0.55, c.bottom, XB_Y + 0.2)
            cv.via(cx + 0.55, XB_Y, "Metal1", "Metal3")
    a_x = [xs[n] for n in ROW if n.startswith("XA")]
    b_x = [xs[n] for n in ROW if n.startswith("XB")]
    cv.port("IN", "Metal2", min(a_x) - 0.75, IN_Y - 0.15, max(a_x) - 0.35, IN_Y + 0.15)
    cv.port("IN_N", "Metal2", min(b_x) - 0.75, IN_N_Y - 0.15, max(b_x) - 0.35, IN_N_Y + 0.15)
    cv.hstrap("Metal3", TAIL_BUS_Y, tail_pt[0] - 0.2, max(xs[n] for n in ROW) + 0.3)

    # cascodes (turned: base on top, collector below)
    for n in ("XCA", "XCB"):
        cx, b, c, e = xs[n], q[n].term("b"), q[n].term("c"), q[n].emitter_m2()
        cv.vstrap("Metal1", cx - 0.55, b.bottom, fp.VCC_RAIL[0] + 0.3)
        cv.vstrap("Metal1", cx + 0.55, OUT_Y - 0.2, c.top)
        cv.via(cx + 0.55, OUT_Y)
    e = q["XCA"].emitter_m2()
    cv.vstrap("Metal2", XCA_X, e.top - 0.1, XA_Y + 0.15, w=0.6)
    cv.hstrap("Metal2", XA_Y, BX_X + 1.7, max(a_x) + 0.8, w=0.3)
    e = q["XCB"].emitter_m2()
    cv.vstrap("Metal2", xs["XCB"], e.top - 0.1, XB_Y + 0.2, w=0.6)
    cv.via(xs["XCB"], XB_Y, "Metal2", "Metal3")
    by_x = xs["XCB"] + BY_DX
    cv.hstrap("Metal3", XB_Y, min(b_x) + 0.35, by_x - 0.3)

    # bleeds: XBX contact 1 -> VEE, 2 -> strap up to xa; XBY contact 1 -> strap up to xb, 2 -> VEE
    rx = cv.place(device(cv, cell, "XBX"), BX_X, BLEED_Y)
    t1, t2 = rx.term("1"), rx.term("2")
    cv.box("Metal1", t1.left, fp.VEE_RAIL[1] - 0.25, t1.right, t1.top)
    cv.box("Metal1", t2.left, t2.bottom, BX_X + 2.1, t2.top)
    cv.box("Metal1", BX_X + 1.7, t2.bottom, BX_X + 2.1, XA_Y + 0.2)
    cv.via(BX_X + 1.9, XA_Y)
    ry = cv.place(device(cv, cell, "XBY"), by_x, BLEED_Y)
    t1, t2 = ry.term("1"), ry.term("2")
    cv.box("Metal1", t2.left, fp.VEE_RAIL[1] - 0.25, t2.right, t2.top)
    cv.box("Metal1", by_x - 0.7, t1.bottom, t1.right, t1.top)
    cv.box("Metal1", by_x - 0.7, t1.bottom, by_x - 0.3, XB_Y + 0.2)
    cv.via(by_x - 0.5, XB_Y, "Metal1", "Metal3")

    # loads and output bars
    for rname, rx, port, cname in (("XRA", RA_X, "OUT_N", "XCA"), ("XRB", RB_X, "OUT", "XCB")):
        r = cv.place(device(cv, cell, rname), rx, RES_Y)
        lo, hi = r.term("1"), r.term("2")
        cv.box("Metal1", hi.left, hi.bottom, hi.right, fp.VCC_RAIL[0] + 0.3)
        cv.box("Metal1", lo.left, OUT_Y - 0.2, lo.right, lo.top)
        rmid = (lo.left + lo.right) / 2
        cv.via(rmid, OUT_Y)
        cmid = xs[cname] + 0.55
        cv.port(port, "Metal2", min(rmid, cmid) - 0.2, OUT_Y - 0.2, max(rmid, cmid) + 0.2, OUT_Y + 0.2)
    cv.write(out)
    return cv


PINS = pins.signals(outputs=["OUT", "OUT_N"], inputs=["IN", "IN_N"])
FUNCTIONS = {"OUT": "IN", "OUT_N": "!IN"}
