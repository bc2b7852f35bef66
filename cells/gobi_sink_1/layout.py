"""Layout recipe of gobi_sink_1: the EF sink, npn13G2 with a long rppd emitter resistor.

Drawn as gobi_tail_1 is (cells/gobi_tail_1/layout.py), with two changes: the base goes
to the VB_EF track, and the rppd is 10 um long, so its upper contact sits near the top
of the cell.
    x:  npn13G2 centred at 3.6 um, rppd body at 7.6 .. 8.6 um (y 2.5 .. 12.5); width 9.6 um (20 sites)
    collector -> Metal1 up -> OUT (Metal2 pad);  base -> Metal1 down -> VB_EF (Metal3)
    emitter (Metal2) -> right and up over the rppd -> Via1 above its upper contact -> Metal1
    rppd lower contact -> Metal1 down -> VEE rail
No Via1 lands on an rppd contact (V1.c1 end enclosure); the rppd's SalBlock keeps
about 3 um from the npn13G2's contacts (Rppd.c), as in gobi_tail_1.
"""

from gobi_slice import floorplan as fp
from gobi_slice.draw import Canvas, device

NAME = "gobi_sink_1"
WIDTH = 9.6
NPN_X = 3.6
RES_X, RES_Y = 7.6, 2.5
TAP_Y = 10.5            # where a containing cell joins the collector on Metal3
E_VIA_Y = 13.3          # Via1 above the rppd's upper contact


def draw(cv, cell, x0=0.0, labels=True):
    """Draw the sink into Canvas cv at x offset x0. cell: the schematic (load_cell).
    labels=False draws it as a part of a larger cell: no port labels, and a Via1/Via2
    stack on the collector strap at TAP_Y, returned as the point to join."""
    cy = fp.DEVICE_Y
    q = cv.place(device(cv, cell, "XQ1"), x0 + NPN_X, cy)
    r = cv.place(device(cv, cell, "XRE"), x0 + RES_X, RES_Y)
    cx = x0 + NPN_X
    c, b, e = q.term("c"), q.term("b"), q.emitter_m2()
    lo, hi = r.term("1"), r.term("2")
    # emitter -> rppd upper contact
    cv.box("Metal2", e.right - 0.4, cy - 0.6, x0 + 8.6, cy + 0.1)
    cv.box("Metal2", x0 + 7.8, cy - 0.6, x0 + 8.6, E_VIA_Y + 0.2)
    cv.via(x0 + 8.2, E_VIA_Y)
    cv.box("Metal1", hi.left, hi.bottom, hi.right, E_VIA_Y + 0.2)
    # rppd lower contact -> VEE rail
    cv.box("Metal1", lo.left, fp.VEE_RAIL[1] - 0.25, lo.right, lo.top)
    # base -> VB_EF track
    vb_y = sum(fp.VB_EF_TRACK) / 2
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
PINS = {
    "OUT": {"direction": "OUTPUT", "use": "SIGNAL"},
    "VB": {"direction": "INPUT", "use": "BIAS"},
    "VB_EF": {"direction": "INPUT", "use": "BIAS"},
    "VCC": {"direction": "INOUT", "use": "POWER"},
    "VEE": {"direction": "INOUT", "use": "GROUND"},
}
FUNCTIONS = {}          # a current sink: no logic
