"""Layout recipe of gobi_ckbuf_1: the slice's clock emitter follower.

Row (x, um): sink A | XQA | XQB | sink B, as gobi_ef_1; width 33.6 um (70 sites)
    sinks:      gobi_tail_1's drawing at x 0 and 24.0, base on VB_EF, each joined on
                Metal3 at y 10.5; the 1 um rppd where the tail has its own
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

NAME = "gobi_ckbuf_1"
_TAIL = recipe("gobi_tail_1", Path(__file__).resolve().parents[2])
_SINK = recipe("gobi_sink_1", Path(__file__).resolve().parents[2])
WIDTH = 33.6
SINKS = (("XQSA", "XRA", 0.0), ("XQSB", "XRB", 24.0))
QA_X, QB_X = 13.2, 13.2 + fp.NPN_PITCH
IN_Y = 3.5
BUS_Y = 10.5


def build(cell, out, root="."):
    cv = Canvas(NAME, WIDTH)
    cv.frame()
    cy = fp.DEVICE_Y
    taps = [_TAIL.draw(cv, cell, x0, labels=False, bias=fp.VB_EF_TRACK,
                       emitter_via=(_SINK.E_VIA_Y, _SINK.E_VIA_Y + 0.2),
                       names=(q, r))
            for q, r, x0 in SINKS]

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
