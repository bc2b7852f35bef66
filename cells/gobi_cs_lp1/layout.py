"""Layout recipe of gobi_cs_lp1, the low-power comparator.

    XQT XRE | XRA | XBX | XCA | XA1 XB1 XB2 XA2 XA3 XB3 XB4 XA4 | XCB | XBY | XRB
Drawn as gobi_cs_1, with the tail inside the cell and three-bend bleeds.
"""

from gobi_slice import floorplan as fp
from gobi_slice import pins
from gobi_slice.draw import Canvas, device

NAME = "gobi_cs_lp1"
ROW = ["XA1", "XB1", "XB2", "XA2", "XA3", "XB3", "XB4", "XA4"]
TAIL_NAMES = ("XQT", "XRE")       # drawn by gobi_tail_1's draw()
WIDTH = 92.64                     # 193 sites

# The 4 um XRE puts its upper contact at y 6.63 .. 6.93, so the emitter's Via1 sits
# above it (V1.c1, SG13G2 Layout Rules, Via1: no Via1 lands on an rppd contact).
TAIL_VIA = (7.3, 7.5)

# The bends widen each bleed to 2.94 um. XCA and everything right of it sit 0.96 um
# further right than in gobi_cs_1, so XBX's pSD keeps pSD.b (0.31 um, SG13G2 Layout
# Rules, pSD) from XCA's, and XRB keeps gobi_cs_1's 0.62 um from XBY.
RA_X, BX_X, XCA_X = 10.54, 13.1, 19.68
BY_DX, BLEED_Y = 4.2, 5.0
RB_X = 90.8
RES_Y = 9.5
IN_Y, IN_N_Y, OUT_Y = 3.15, 3.85, 3.5
TAIL_BUS_Y, XA_Y, XB_Y = 10.5, 12.15, 12.85


def build(cell, out, root="."):
    from gobi_slice.build import recipe
    tail = recipe("gobi_tail_1", root)

    cv = Canvas(NAME, WIDTH)
    cv.frame()
    cy = fp.DEVICE_Y
    tail_pt = tail.draw(cv, cell, 0.0, labels=False, names=TAIL_NAMES, emitter_via=TAIL_VIA)

    xs = {n: XCA_X + fp.NPN_PITCH * (i + 1) for i, n in enumerate(ROW)}
    xs["XCA"] = XCA_X
    xs["XCB"] = XCA_X + fp.NPN_PITCH * (len(ROW) + 1)
    q = {n: cv.place(device(cv, cell, n), xs[n], cy) for n in ROW}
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
    cv.hstrap("Metal3", TAIL_BUS_Y, tail_pt[0] - 0.2, max(a_x + b_x) + 0.3)

    # cascodes, turned: base on top, collector below
    for n in ("XCA", "XCB"):
        cx, b, c = xs[n], q[n].term("b"), q[n].term("c")
        cv.vstrap("Metal1", cx - 0.55, b.bottom, fp.VCC_RAIL[0] + 0.3)
        cv.vstrap("Metal1", cx + 0.55, OUT_Y - 0.2, c.top)
        cv.via(cx + 0.55, OUT_Y)
    e = q["XCA"].emitter_m2()
    cv.vstrap("Metal2", XCA_X, e.top - 0.1, XA_Y + 0.15, w=0.6)
    e = q["XCB"].emitter_m2()
    cv.vstrap("Metal2", xs["XCB"], e.top - 0.1, XB_Y + 0.2, w=0.6)
    cv.via(xs["XCB"], XB_Y, "Metal2", "Metal3")

    # bleeds: the left contact up to the cascode emitter's bus, the right one to VEE
    by_x = xs["XCB"] + BY_DX
    strap_x = {}
    for rname, rx, net in (("XBX", BX_X, "xa"), ("XBY", by_x, "xb")):
        r = cv.place(device(cv, cell, rname), rx, BLEED_Y)
        ends = sorted((r.term("1"), r.term("2")), key=lambda t: t.left)
        bus, vee = ends
        sx = strap_x[net] = (bus.left + bus.right) / 2
        top = XA_Y if net == "xa" else XB_Y
        cv.box("Metal1", vee.left, fp.VEE_RAIL[1] - 0.25, vee.right, vee.top)
        cv.box("Metal1", bus.left, bus.bottom, bus.right, top + 0.2)
        if net == "xa":
            cv.via(sx, top)
        else:
            cv.via(sx, top, "Metal1", "Metal3")
    cv.hstrap("Metal2", XA_Y, strap_x["xa"] - 0.2, max(a_x) + 0.8, w=0.3)
    cv.hstrap("Metal3", XB_Y, min(b_x) + 0.35, strap_x["xb"] + 0.2)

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
