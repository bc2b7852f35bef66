"""Layout recipe of gobi_tislatch_1: CML latch with a transimpedance-stage (TIS) load.

Row (x, um), pairs mirrored about x = 47.54:
  XT2 | XRCA XRFA | XTA XL1 XD1 XC1 | XQ1 XRE1 XRB | XC2 XD2 XL2 XTB | XRFB XRCB | XT3 XT4
  (XT2, XT3, XT4: gobi_tail_1, the TIS pair's tail I_2)
XTA, XTB, XC1, XC2 are turned by 180 degrees (collector below, base above).
Top side (above the row):
    et2  Metal3 y 10.5, full row: XTA/XTB emitters (Metal2 up) and the three tails' collectors
    ec   Metal3 y 11.8: XC1/XC2 emitters (Metal2 up), XQ1 collector
    nq   Metal2 y 12.5: XRFA, XTA base, XL1 and XD1 collectors;  nqn mirrored
    CK, CK_N pins Metal2 y 13.2 on XC1 / XC2 bases
Bottom side (below the row):
    Q    Metal2 y 5.5: XRCA, XRFA, XTA collector, XL1 base (feedback strap);  Q_N mirrored
    D, D_N pins Metal2 y 5.5 on XD1 / XD2 bases
    et   Metal3 y 4.6: XD1/XD2 emitters (Metal2 down), XC1 collector, XRB
    el   Metal3 y 3.5: XL1/XL2 emitters (Metal2 down), XC2 collector, XRB
    XQ1: base to VB, emitter to XRE1 as in gobi_tail_1
The latching pair's feedback straps (XL1 base -> Q, XL2 base -> Q_N) are drawn by
feedback_strap(); the clock and data pins by BASE_PORTS.
No Via1 lands on a resistor contact (V1.c1); resistor bodies keep 4 um from npn13G2
centres (Rppd.c, as in gobi_tail_1).
"""

from gobi_slice import floorplan as fp
from gobi_slice import pins
from gobi_slice.draw import Canvas, device

NAME = "gobi_tislatch_1"
WIDTH = 105.12                    # 219 sites
AXIS = 47.54                      # mirror axis of the pairs
P = fp.NPN_PITCH
X = {"XTA": 17.3}
for i, n in enumerate(("XL1", "XD1", "XC1", "XQ1")):
    X[n] = 17.3 + P * (i + 1)
for a, b in (("XTA", "XTB"), ("XL1", "XL2"), ("XD1", "XD2"), ("XC1", "XC2")):
    X[b] = round(2 * AXIS - X[a], 3)
TURNED = ("XTA", "XTB", "XC1", "XC2")
LEFT = ("XTA", "XL1", "XD1", "XC1")           # side A; side B is its mirror
RCA_X, RFA_X = 10.6, 12.6                    # rppd body left edges (side A)
RC_Y, RF_Y, RE_Y, RB_Y = 10.8, 6.4, 2.0, 3.0
RE_DX = 4.0                                  # XRE1 body from XQ1's centre, as in gobi_tail_1
RB_X = 51.45
T3_X = 85.92
T4_X = 95.52                                 # XT4 abuts XT3
ET2_Y, EC_Y, NQ_Y, CK_Y = 10.5, 11.8, 12.5, 13.2
Q_Y, ET_Y, EL_Y = 5.5, 4.6, 3.5
BASE_PORTS = {"XD1": "D", "XD2": "D_N", "XC1": "CK", "XC2": "CK_N"}


def mirror_x(x):
    return round(2 * AXIS - x, 3)


def build(cell, out, root="."):
    from gobi_slice.build import recipe
    tail = recipe("gobi_tail_1", root)

    cv = Canvas(NAME, WIDTH)
    cv.frame()
    cy = fp.DEVICE_Y
    t2 = tail.draw(cv, cell.subcells["gobi_tail_1"], 0.0, labels=False)
    t3 = tail.draw(cv, cell.subcells["gobi_tail_1"], T3_X, labels=False)
    t4 = tail.draw(cv, cell.subcells["gobi_tail_1"], T4_X, labels=False)
    q = {n: cv.place(device(cv, cell, n), x, cy, rot=180 if n in TURNED else 0) for n, x in X.items()}

    def side(n):
        """+1 on side A (left), -1 on its mirror: stub offsets turn with the side."""
        return 1 if n in LEFT or n == "XQ1" else -1

    def emitter_down(n, y, layer_to="Metal3"):
        e = q[n].emitter_m2()
        cv.vstrap("Metal2", X[n], y - 0.2, e.bottom + 0.1, w=0.4)
        cv.via(X[n], y, "Metal2", layer_to)

    def emitter_up(n, y):
        e = q[n].emitter_m2()
        cv.vstrap("Metal2", X[n], e.top - 0.1, y + 0.2, w=0.4)
        cv.via(X[n], y, "Metal2", "Metal3")

    def stub_up(term, x, y, upper="Metal2"):
        cv.vstrap("Metal1", x, term.bottom, y + 0.2, w=0.4)
        cv.via(x, y, "Metal1", upper)

    def stub_down(term, x, y, upper="Metal2"):
        cv.vstrap("Metal1", x, y - 0.2, term.top, w=0.4)
        cv.via(x, y, "Metal1", upper)

    # tail nodes: et2 (TIS pair), joined to both tails on Metal3
    cv.hstrap("Metal3", ET2_Y, t2[0] - 0.2, t4[0] + 0.2)
    for n in ("XTA", "XTB"):
        emitter_up(n, ET2_Y)
    # ec: clock pair emitters and XQ1's collector
    for n in ("XC1", "XC2"):
        emitter_up(n, EC_Y)
    stub_up(q["XQ1"].term("c"), X["XQ1"] + 0.55, EC_Y, "Metal3")
    cv.hstrap("Metal3", EC_Y, X["XC1"] - 0.2, X["XC2"] + 0.2)

    # TIS inputs nq / nqn (Metal2, top): TIS base, latching and tracking collectors
    for n in ("XTA", "XTB"):
        stub_up(q[n].term("b"), X[n] + 0.55 * side(n), NQ_Y)
    for n in ("XL1", "XD1", "XL2", "XD2"):
        stub_up(q[n].term("c"), X[n] + 0.55 * side(n), NQ_Y)

    # clock and data pins on the clock and tracking pairs' bases
    for n, port in BASE_PORTS.items():
        s = side(n)
        if n in TURNED:
            x = X[n] - 0.55 * s
            stub_up(q[n].term("b"), x, CK_Y)
            cv.port(port, "Metal2", x - 0.35, CK_Y - 0.2, x + 0.35, CK_Y + 0.2)
        else:
            x = X[n] - 0.75 * s
            stub_down(q[n].term("b"), x, Q_Y)
            # the pin grows away from the emitter strap (M2.b)
            cv.port(port, "Metal2", min(x - 0.2, x - 0.6 * s), Q_Y - 0.2, max(x + 0.2, x - 0.6 * s), Q_Y + 0.2)

    # et, el (Metal3, bottom)
    for n in ("XD1", "XD2"):
        emitter_down(n, ET_Y)
    for n in ("XL1", "XL2"):
        emitter_down(n, EL_Y)
    stub_down(q["XC1"].term("c"), X["XC1"] + 0.55, ET_Y, "Metal3")
    stub_down(q["XC2"].term("c"), X["XC2"] - 0.55, EL_Y, "Metal3")
    cv.hstrap("Metal3", ET_Y, X["XD1"] - 0.2, X["XD2"] + 0.2)
    cv.hstrap("Metal3", EL_Y, X["XL1"] - 0.2, X["XL2"] + 0.2)

    # XQ1: base -> VB track, emitter -> XRE1 upper contact; lower contact -> VEE
    xq = X["XQ1"]
    b = q["XQ1"].term("b")
    vb_y = sum(fp.VB_TRACK) / 2
    cv.vstrap("Metal1", xq, vb_y - 0.2, b.top)
    cv.via(xq, vb_y, "Metal1", "Metal3")
    r = cv.place(device(cv, cell, "XRE1"), xq + RE_DX, RE_Y)
    lo, hi = r.term("1"), r.term("2")
    rx = (hi.left + hi.right) / 2
    e = q["XQ1"].emitter_m2()
    cv.box("Metal2", e.right - 0.4, cy - 0.6, rx + 0.4, cy + 0.1)
    cv.box("Metal2", rx - 0.4, hi.top + 0.25, rx + 0.4, cy + 0.1)
    cv.via(rx, hi.top + 0.5)
    cv.box("Metal1", hi.left, hi.bottom, hi.right, hi.top + 0.8)
    cv.box("Metal1", lo.left, fp.VEE_RAIL[1] - 0.25, lo.right, lo.top)

    # XRB (rhigh, one bend, contacts below): contact 1 -> el, contact 2 -> et
    r = cv.place(device(cv, cell, "XRB"), RB_X, RB_Y)
    c1, c2 = r.term("1"), r.term("2")
    cv.box("Metal1", RB_X - 0.46, c1.bottom, c1.right, c1.top)
    cv.box("Metal1", RB_X - 0.46, c1.bottom, RB_X - 0.06, EL_Y + 0.2)
    cv.via(RB_X - 0.26, EL_Y, "Metal1", "Metal3")
    cv.box("Metal1", c2.left, c2.bottom, RB_X + 1.79, c2.top)
    cv.box("Metal1", RB_X + 1.39, c2.bottom, RB_X + 1.79, ET_Y + 0.2)
    cv.via(RB_X + 1.59, ET_Y, "Metal1", "Metal3")

    # TIS loads and feedback resistors; outputs Q / Q_N (Metal2, bottom)
    for s, (rc_name, rf_name, tis, lat, port) in ((1, ("XRCA", "XRFA", "XTA", "XL1", "Q")),
                                                   (-1, ("XRCB", "XRFB", "XTB", "XL2", "Q_N"))):
        rc_x = RCA_X if s > 0 else mirror_x(RCA_X + 1.0)
        rf_x = RFA_X if s > 0 else mirror_x(RFA_X + 0.5)
        rc = cv.place(device(cv, cell, rc_name), rc_x, RC_Y)
        lo, hi = rc.term("1"), rc.term("2")
        cv.box("Metal1", hi.left, hi.bottom, hi.right, fp.VCC_RAIL[0] + 0.3)
        rcm = (lo.left + lo.right) / 2
        cv.box("Metal1", rcm - 0.2, Q_Y - 0.2, rcm + 0.2, lo.top)
        cv.via(rcm, Q_Y)
        rf = cv.place(device(cv, cell, rf_name), rf_x, RF_Y)
        lo, hi = rf.term("1"), rf.term("2")
        rfm = (lo.left + lo.right) / 2
        cv.box("Metal1", lo.left, Q_Y - 0.2, lo.right, lo.top)
        cv.via(rfm, Q_Y)
        cv.box("Metal1", hi.left, hi.bottom, hi.right, NQ_Y + 0.2)
        cv.via(rfm, NQ_Y)
        tis_x = X[tis] + 0.55 * s
        stub_down(q[tis].term("c"), tis_x, Q_Y)
        # TIS input bus nq / nqn: from the feedback resistor to the tracking collector
        far = X["XD1" if s > 0 else "XD2"] + 0.55 * s
        cv.hstrap("Metal2", NQ_Y, min(rfm, far) - 0.2, max(rfm, far) + 0.2)
        # output bus (the port) from the load to the TIS collector; the latching base joins
        # it by feedback_strap()
        a, bnd = (rcm - 0.2, tis_x + 0.2) if s > 0 else (tis_x - 0.2, rcm + 0.2)
        cv.port(port, "Metal2", a, Q_Y - 0.2, bnd, Q_Y + 0.2)

    # the latching pair's cross-coupled feedback: its bases on the outputs
    for n in ("XL1", "XL2"):
        feedback_strap(cv, q, n)

    cv.write(out)
    return cv


def feedback_strap(cv, q, n):
    """Latching transistor n's base to its output bus: a Metal1 stub down to Q_Y and a
    Metal2 strap to the TIS collector's via on that bus."""
    s = 1 if n == "XL1" else -1
    x = X[n] - 0.75 * s
    b = q[n].term("b")
    cv.vstrap("Metal1", x, Q_Y - 0.2, b.top, w=0.4)
    cv.via(x, Q_Y)
    tis_x = X["XTA" if s > 0 else "XTB"] + 0.55 * s
    cv.hstrap("Metal2", Q_Y, min(x, tis_x) - 0.2, max(x, tis_x) + 0.2)


PINS, FUNCTIONS, LATCH = pins.latch()
