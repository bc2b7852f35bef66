"""Layout recipe of gobi_mstis_1: master | slave, two gobi_tislatch_lp1 drawn by their own recipe."""

from gobi_slice import GobiError
from gobi_slice import pins
from gobi_slice.draw import Canvas

NAME = "gobi_mstis_1"
HALF = "gobi_tislatch_lp1"
WIDTH = 157.44                    # 328 sites, two latches of 164

# Wiring between the latches: Metal2 and Metal3 0.4 wide (Mn.a 0.20), kept Mn.b (0.21)
# from other metal and Mn.e (0.24) where it runs beside a line wider than 0.39 um, SG13G2
# Layout Rules, Metaln. Via2 lands beside a pin's Via1, not on it.
# The data pair crosses on Metal3 through the device row, which the latch leaves free
# between its et and et2 buses; the clock pair crosses above its ec bus.
QM_Y, QMN_Y = 5.5, 6.5
CK_Y, CKN_Y = 13.2, 14.1
VIA_DX = 0.25                     # Via2 from a pin's end


def build(cell, out, root="."):
    from gobi_slice.build import recipe
    latch = recipe(HALF, root)
    if abs(2 * latch.WIDTH - WIDTH) > 1e-6:
        raise GobiError(f"{NAME}: width {WIDTH} um is not twice {HALF}'s {latch.WIDTH} um")

    cv = Canvas(NAME, WIDTH)
    cv.frame()
    sub = cell.subcells[HALF]
    m = cv.part(latch, sub, 0.0, root)
    s = cv.part(latch, sub, latch.WIDTH, root)

    def jog(box, x, y):
        """Metal2 from a pin up to Via2 at (x, y)."""
        cv.vstrap("Metal2", x, box.center().y, y + 0.2, w=0.4)
        cv.via(x, y, "Metal2", "Metal3")

    def beside(box, x):
        """Via2 at x on the pin's row, joined to the pin on Metal2."""
        y = box.center().y
        cv.hstrap("Metal2", y, min(x, box.center().x), max(x, box.center().x))
        cv.via(x, y, "Metal2", "Metal3")

    # master Q to slave D
    a = m["Q"].center().x
    b = s["D"].left + 0.2
    cv.via(a, QM_Y, "Metal2", "Metal3")
    cv.via(b, QM_Y, "Metal2", "Metal3")
    cv.hstrap("Metal3", QM_Y, a - 0.2, b + 0.2)

    # master Q_N to slave D_N
    a = m["Q_N"].center().x
    b = s["D_N"].right - 0.2
    jog(m["Q_N"], a, QMN_Y)
    jog(s["D_N"], b, QMN_Y)
    cv.hstrap("Metal3", QMN_Y, a - 0.2, b + 0.2)

    # CK: master CK_N and slave CK
    a = m["CK_N"].right + VIA_DX
    b = s["CK"].left - VIA_DX
    beside(m["CK_N"], a)
    beside(s["CK"], b)
    cv.hstrap("Metal3", CK_Y, a - 0.2, b + 0.2)

    # CK_N: master CK and slave CK_N
    a = m["CK"].center().x
    b = s["CK_N"].center().x
    jog(m["CK"], a, CKN_Y)
    jog(s["CK_N"], b, CKN_Y)
    cv.hstrap("Metal3", CKN_Y, a - 0.2, b + 0.2)

    # pins
    for port, box in (("D", m["D"]), ("D_N", m["D_N"]), ("CK", s["CK"]), ("CK_N", s["CK_N"]),
                      ("Q", s["Q"]), ("Q_N", s["Q_N"])):
        cv.port(port, "Metal2", box.left, box.bottom, box.right, box.top)

    cv.write(out)
    return cv


PINS = pins.signals(outputs=["Q", "Q_N"], inputs=["D", "D_N"], clocks=["CK", "CK_N"])
FUNCTIONS = {"Q": "IQ", "Q_N": "IQN"}
FLOP = {"clocked_on": "CK", "next_state": "D", "state": ["IQ", "IQN"]}

# Characterisation windows: gobi_tislatch_lp1's own (its TIMING), since both halves are
# that latch. Its Q - Q_N swings about 170 mV and passes 150 mV about 100 ps after CK rises
# at tt, so the capture is judged from CK + 200 ps to CK + 400 ps.
TIMING = {
    "latch_from": 200e-12,
    "latch_to": 400e-12,
    "bracket": (-32e-12, 224e-12),
    "first_steps": 9,
    "neighbour": 32e-12,
    "neighbour_steps": 7,
    "window": 1.5e-9,
    "settle": 400e-12,
}
