"""Layout recipe of gobi_tislatch_lp1, the low-power TIS latch.

    XTA | XRCA XRFA | XL1 XD1 XC1 XQ1 : XQ2 XC2 XD2 XL2 | XRFB XRCB | XTB
                     XRB   XRE1 : XRE2     (lying, under the row)
"""

import klayout.db as db

from gobi_slice import floorplan as fp
from gobi_slice import pins
from gobi_slice.draw import Canvas, Placed, device

NAME = "gobi_tislatch_lp1"
WIDTH = 78.72                     # 164 sites
AXIS = WIDTH / 2
P = fp.NPN_PITCH

# spacing of resistors (SG13G2 Layout Rules; every resistor box here is its EXTBlock)
NPN_PSD = 3.35                    # npn13G2 pSD half-width (the PCell's)
EXTB_C = 0.31                     # EXTB.c: EXTBlock to pSD
SAL_B = 0.42                      # Sal.b: SalBlock space; an rppd's SalBlock is as wide as its EXTBlock
EXTB_B = 0.31                     # EXTB.b: EXTBlock space
TIE_PSD_TOP = fp.PTAP_Y + fp.PTAP_L + 0.03   # the ptap1 PCell's pSD overlaps its Activ by 0.03
M1_B = 0.18                       # M1.b: Metal1 space
VIA_CLEAR = 0.5                   # via centre from a resistor contact: no Via1 on a contact (V1.c1)

TURNED = ("XTA", "XTB", "XC1", "XC2")
ET2_Y, EC_Y, NQ_Y, CK_Y = 10.5, 11.8, 12.35, 13.2
Q_Y, ET_Y, EL_Y = 5.5, 4.6, 3.5
BAND_Y = round(TIE_PSD_TOP + EXTB_C, 3)   # bottom of the resistors lying under the row
BASE_PORTS = {"XD1": "D", "XD2": "D_N", "XC1": "CK", "XC2": "CK_N"}
SIDES = ((1, {"tis": "XTA", "lat": "XL1", "trk": "XD1", "rc": "XRCA", "rf": "XRFA", "out": "Q"}),
         (-1, {"tis": "XTB", "lat": "XL2", "trk": "XD2", "rc": "XRCB", "rf": "XRFB", "out": "Q_N"}))


def mirror_x(x):
    return round(2 * AXIS - x, 3)


def place_box(cv, dev, left, bottom, rot=0, mirror=False):
    """Place dev turned by rot, and mirrored in x if asked, so that its bounding box (an
    rppd's or rhigh's EXTBlock) has its lower left corner at (left, bottom)."""
    turn = db.DCplxTrans(1.0, rot + 180, True, 0, 0) if mirror else db.DCplxTrans(1.0, rot, False, 0, 0)
    bb = dev.bbox.transformed(turn)
    if not mirror:
        return cv.place(dev, round(left - bb.left, 3), round(bottom - bb.bottom, 3), rot)
    t = db.DCplxTrans(1.0, rot + 180, True, round(left - bb.left, 3), round(bottom - bb.bottom, 3))
    cv.cell.insert(db.DCellInstArray(dev.cell.cell_index(), t))
    return Placed(dev, t)


def build(cell, out, root="."):
    cv = Canvas(NAME, WIDTH)
    cv.frame()
    cy = fp.DEVICE_Y

    # row: the tails either side of the axis, the pairs mirrored about it
    X = {"XQ1": round(AXIS - P / 2, 3)}
    for i, n in enumerate(("XC1", "XD1", "XL1")):
        X[n] = round(X["XQ1"] - P * (i + 1), 3)
    dev = {n: device(cv, cell, n) for n in ("XRCA", "XRFA", "XRCB", "XRFB")}
    rf_left = X["XL1"] - NPN_PSD - EXTB_C - dev["XRFA"].bbox.width()
    rc_left = rf_left - SAL_B - dev["XRCA"].bbox.width()
    X["XTA"] = round(rc_left - EXTB_C - NPN_PSD, 3)
    for a, b in (("XQ1", "XQ2"), ("XC1", "XC2"), ("XD1", "XD2"), ("XL1", "XL2"), ("XTA", "XTB")):
        X[b] = mirror_x(X[a])
    q = {n: cv.place(device(cv, cell, n), x, cy, rot=180 if n in TURNED else 0) for n, x in X.items()}

    def emitter_up(n, y):
        e = q[n].emitter_m2()
        cv.vstrap("Metal2", X[n], e.top - 0.1, y + 0.2, w=0.4)
        cv.via(X[n], y, "Metal2", "Metal3")

    def emitter_down(n, y):
        e = q[n].emitter_m2()
        cv.vstrap("Metal2", X[n], y - 0.2, e.bottom + 0.1, w=0.4)
        cv.via(X[n], y, "Metal2", "Metal3")

    def stub_up(term, x, y, upper="Metal2"):
        cv.vstrap("Metal1", x, term.bottom, y + 0.2, w=0.4)
        cv.via(x, y, "Metal1", upper)

    def stub_down(term, x, y, upper="Metal2"):
        cv.vstrap("Metal1", x, y - 0.2, term.top, w=0.4)
        cv.via(x, y, "Metal1", upper)

    # et2: TIS pair emitters and XQ2 collector; ec: clock pair emitters and XQ1 collector
    for n in ("XTA", "XTB"):
        emitter_up(n, ET2_Y)
    stub_up(q["XQ2"].term("c"), X["XQ2"] + 0.55, ET2_Y, "Metal3")
    cv.hstrap("Metal3", ET2_Y, X["XTA"] - 0.2, X["XTB"] + 0.2)
    for n in ("XC1", "XC2"):
        emitter_up(n, EC_Y)
    stub_up(q["XQ1"].term("c"), X["XQ1"] + 0.55, EC_Y, "Metal3")
    cv.hstrap("Metal3", EC_Y, X["XC1"] - 0.2, X["XC2"] + 0.2)

    # et, el: tracking and latching emitters, clock pair collectors
    for n in ("XD1", "XD2"):
        emitter_down(n, ET_Y)
    for n in ("XL1", "XL2"):
        emitter_down(n, EL_Y)
    et_x = X["XC1"] + 0.55
    stub_down(q["XC2"].term("c"), X["XC2"] - 0.55, EL_Y, "Metal3")
    cv.hstrap("Metal3", ET_Y, X["XD1"] - 0.2, X["XD2"] + 0.2)
    cv.hstrap("Metal3", EL_Y, X["XL1"] - 0.2, X["XL2"] + 0.2)

    # XRB lies under XC1, contacts to the left: the lower one on XC1's collector strap
    # (et), carried down past the et via; the upper one up to el
    rb_dev = device(cv, cell, "XRB")
    turn = db.DCplxTrans(1.0, 270, False, 0, 0)
    contact_dx = rb_dev.terminal_box("1").transformed(turn).center().x - rb_dev.bbox.transformed(turn).left
    rb = place_box(cv, rb_dev, et_x + 0.2 + M1_B + 0.2 - contact_dx, BAND_Y, rot=270)
    lower, upper = sorted((rb.term("1"), rb.term("2")), key=lambda t: t.bottom)
    cv.vstrap("Metal1", et_x, lower.bottom, q["XC1"].term("c").top, w=0.4)
    cv.via(et_x, ET_Y, "Metal1", "Metal3")
    cv.box("Metal1", et_x - 0.2, lower.bottom, lower.right, lower.top)
    ux = (upper.left + upper.right) / 2
    cv.box("Metal1", upper.left, upper.bottom, upper.right, EL_Y)
    cv.via(ux, EL_Y, "Metal1", "Metal3")

    # tails: bases to VB; the emitter resistors lie under the row, VEE ends together at the axis
    vb_y = sum(fp.VB_TRACK) / 2
    re1 = device(cv, cell, "XRE1")
    # XRE1 is bent, so its outer contact can come under XQ1's base strap: keep its via clear
    lying = re1.bbox.transformed(turn)
    outer_dx = min(re1.terminal_box(t).transformed(turn).center().x for t in ("1", "2")) - lying.left
    re1_left = min(AXIS - EXTB_B / 2 - lying.width(), X["XQ1"] - 0.25 - M1_B - 0.2 - outer_dx)
    r1 = place_box(cv, re1, re1_left, BAND_Y, rot=270)
    r2 = place_box(cv, device(cv, cell, "XRE2"), AXIS + EXTB_B / 2, BAND_Y, rot=90)
    inner = []
    for n, r in (("XQ1", r1), ("XQ2", r2)):
        b = q[n].term("b")
        cv.vstrap("Metal1", X[n], vb_y - 0.2, b.top)
        cv.via(X[n], vb_y, "Metal1", "Metal3")
        ends = sorted((r.term("1"), r.term("2")), key=lambda t: abs(t.center().x - AXIS))
        inner.append(ends[0])
        em = ends[1]
        ex = em.center().x
        cv.box("Metal1", em.left, em.bottom, em.right, em.top + VIA_CLEAR + 0.2)
        cv.via(ex, em.top + VIA_CLEAR)
        e = q[n].emitter_m2()
        cv.vstrap("Metal2", ex, em.top + VIA_CLEAR - 0.2, e.bottom + 0.4, w=0.4)
        cv.box("Metal2", min(ex - 0.2, e.left), e.bottom, max(ex + 0.2, e.right), e.bottom + 0.4)
    cv.box("Metal1", inner[0].left, fp.VEE_RAIL[1] - 0.25, inner[1].right, min(t.top for t in inner))

    # each side: TIS pair, loads, feedback resistors, latching and tracking collectors
    for s, side in SIDES:
        tis, lat, trk = side["tis"], side["lat"], side["trk"]
        rc_dev, rf_dev = dev[side["rc"]], dev[side["rf"]]
        lo_top = rc_dev.terminal_box("1").top
        y0 = Q_Y - VIA_CLEAR - lo_top
        if s > 0:
            rc = place_box(cv, rc_dev, rc_left, y0 + rc_dev.bbox.bottom)
            rf = place_box(cv, rf_dev, rf_left, y0 + rf_dev.bbox.bottom)
        else:
            rc = place_box(cv, rc_dev, mirror_x(rc_left) - rc_dev.bbox.width(), y0 + rc_dev.bbox.bottom, mirror=True)
            rf = place_box(cv, rf_dev, mirror_x(rf_left) - rf_dev.bbox.width(), y0 + rf_dev.bbox.bottom, mirror=True)
        clo, chi = rc.term("1"), rc.term("2")
        flo, fhi = rf.term("1"), rf.term("2")

        # load to VCC; both lower contacts joined to the output
        cv.box("Metal1", chi.left, chi.bottom, chi.right, fp.VCC_RAIL[0] + 0.3)
        cv.box("Metal1", min(clo.left, flo.left), clo.bottom, max(clo.right, flo.right), clo.top)
        gap_x = round((max(clo.left, flo.left) + min(clo.right, flo.right)) / 2, 3)
        cv.vstrap("Metal1", gap_x, clo.bottom, Q_Y + 0.2, w=0.4)
        cv.via(gap_x, Q_Y)

        # feedback resistor's upper contact up to the TIS input
        fx = (fhi.left + fhi.right) / 2
        cv.box("Metal1", fhi.left, fhi.bottom, fhi.right, NQ_Y + 0.2)
        cv.via(fx, NQ_Y)

        # output: TIS collector, latching base
        tis_x = X[tis] + 0.55 * s
        lat_x = X[lat] - 0.75 * s
        stub_down(q[tis].term("c"), tis_x, Q_Y)
        stub_down(q[lat].term("b"), lat_x, Q_Y)
        cv.port(side["out"], "Metal2", min(tis_x, lat_x) - 0.2, Q_Y - 0.2, max(tis_x, lat_x) + 0.2, Q_Y + 0.2)

        # TIS input: TIS base, latching and tracking collectors
        stub_up(q[tis].term("b"), tis_x, NQ_Y)
        for n in (lat, trk):
            stub_up(q[n].term("c"), X[n] + 0.55 * s, NQ_Y)
        far = X[trk] + 0.55 * s
        cv.hstrap("Metal2", NQ_Y, min(tis_x, far) - 0.2, max(tis_x, far) + 0.2)

    # clock and data pins
    for n, port in BASE_PORTS.items():
        s = 1 if X[n] < AXIS else -1
        if n in TURNED:
            x = X[n] - 0.55 * s
            stub_up(q[n].term("b"), x, CK_Y)
            cv.port(port, "Metal2", x - 0.35, CK_Y - 0.2, x + 0.35, CK_Y + 0.2)
        else:
            x = X[n] - 0.75 * s
            stub_down(q[n].term("b"), x, Q_Y)
            # the pin grows away from the emitter strap (M2.b)
            cv.port(port, "Metal2", min(x - 0.2, x - 0.6 * s), Q_Y - 0.2, max(x + 0.2, x - 0.6 * s), Q_Y + 0.2)

    cv.write(out)
    return cv


PINS, FUNCTIONS, LATCH = pins.latch()

# Characterisation windows. This latch is about three times slower than the library's
# others, and its outputs approach their level with a slow tail (into 40 fF, 3 mV still
# to go 600 ps after the clock edge at the first sizing), so the window after each edge
# is 1.5 ns and the D pin gets 400 ps to settle (settle is also the latch benches' lead-in
# from the DC point, which it only lengthens). Its setup moves by more than 16 ps from one
# clock slew to the next, so the first bracket reaches 224 ps and each later one is its
# neighbour +- 32 ps.
# The stored value must be whole from 100 ps after the closing edge, half the period of
# the cell's own 5 GHz fmax, not the library's 50 ps. With 50 ps the setup came out
# 94 to 102 ps while signoff's arcs check found the latch storing at 0.7 of that with
# under 1 % push-out, since the output alone takes 60 to 80 ps to swing.
TIMING = {
    "latch_from": 100e-12,
    "bracket": (-32e-12, 224e-12),
    "first_steps": 9,
    "neighbour": 32e-12,
    "neighbour_steps": 7,
    "window": 1.5e-9,
    "settle": 400e-12,
}
