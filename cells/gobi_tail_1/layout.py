"""Layout recipe of gobi_tail_1: npn13G2 with its rppd emitter resistor.

    x:  npn13G2 centred at 3.6 um, rppd body at 7.6 .. 8.6 um; width 9.6 um (20 sites)
    collector -> Metal1 up -> OUT (Metal2 pad);  base -> Metal1 down -> VB (Metal3)
    emitter (Metal2) -> right and down -> Via1 -> Metal1 -> rppd upper contact
    rppd lower contact -> Metal1 down -> VEE rail
No Via1 lands on an rppd contact (V1.c1 end enclosure); the rppd's SalBlock keeps
about 3 um from the npn13G2's contacts (Rppd.c).
"""

from gobi_slice import floorplan as fp
from gobi_slice import pins
from gobi_slice.draw import Canvas, device

NAME = "gobi_tail_1"
WIDTH = 9.6
NPN_X = 3.6
RES_X, RES_Y = 7.6, 2.5
TAP_Y = 10.5            # where a containing cell joins the collector on Metal3
EMITTER_VIA = (6.4, 6.7)  # the emitter's Via1 onto the rppd's upper contact: its y, and the top of that Metal1


def draw(cv, cell, x0=0.0, labels=True, bias=fp.VB_TRACK, emitter_via=EMITTER_VIA,
         names=("XQ1", "XRE")):
    """Draw the tail into Canvas cv at x offset x0. cell: the schematic (load_cell).
    labels=False draws it as a part of a larger cell: no port labels, and a Via1/Via2
    stack on the collector strap at TAP_Y, returned as the point to join.
    bias: the Metal3 track the base goes to; emitter_via: (y of the emitter's Via1,
    top of the Metal1 on the rppd's upper contact). gobi_sink_1 draws through this with
    the VB_EF track and its longer rppd's contact. names: the HBT and the emitter
    resistor in `cell`, for a tail drawn inside another cell under other names."""
    cy = fp.DEVICE_Y
    via_y, m1_top = emitter_via
    q = cv.place(device(cv, cell, names[0]), x0 + NPN_X, cy)
    r = cv.place(device(cv, cell, names[1]), x0 + RES_X, RES_Y)
    cx = x0 + NPN_X
    c, b, e = q.term("c"), q.term("b"), q.emitter_m2()
    lo, hi = r.term("1"), r.term("2")
    # emitter -> rppd upper contact
    cv.box("Metal2", e.right - 0.4, cy - 0.6, x0 + 8.6, cy + 0.1)
    cv.box("Metal2", x0 + 7.8, min(via_y - 0.3, cy - 0.6), x0 + 8.6, max(cy + 0.1, via_y + 0.2))
    cv.via(x0 + 8.2, via_y)
    cv.box("Metal1", hi.left, hi.bottom, hi.right, m1_top)
    # rppd lower contact -> VEE rail
    cv.box("Metal1", lo.left, fp.VEE_RAIL[1] - 0.25, lo.right, lo.top)
    # base -> bias track
    vb_y = sum(bias) / 2
    cv.vstrap("Metal1", cx, vb_y - 0.2, b.top)
    cv.via(cx, vb_y, "Metal1", "Metal3")
    # collector -> OUT
    cv.vstrap("Metal1", cx, c.bottom, 12.2)
    cv.via(cx, 11.9)
    if labels:
        cv.port("OUT", "Metal2", cx - 0.3, 11.6, cx + 0.3, 12.2)
        return None
    cv.via(cx, TAP_Y, "Metal1", "Metal3")
    return (cx, TAP_Y)


def build(cell, out, root="."):
    cv = Canvas(NAME, WIDTH)
    cv.frame()
    draw(cv, cell)
    cv.write(out)
    return cv


# Ports in the schematic's order, with their LEF direction and use.
PINS = pins.signals(outputs=["OUT"])
FUNCTIONS = {}          # a current source: no logic
