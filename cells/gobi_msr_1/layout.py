"""Layout recipe of gobi_msr_1: master | slave, two gobi_rlatch_lp1 drawn by their own recipe."""

from gobi_slice import GobiError
from gobi_slice import pins
from gobi_slice.draw import Canvas

NAME = "gobi_msr_1"
HALF = "gobi_rlatch_lp1"
WIDTH = 112.32                    # 234 sites, two latches of 117

# Wiring between the latches: Metal2 and Metal3 0.4 wide (Mn.a 0.20), kept Mn.b (0.21)
# from other metal and Mn.e (0.24) where it runs beside a line wider than 0.39 um, SG13G2
# Layout Rules, Metaln. Via2 lands beside a pin's Via1, not on it.
# Columns (x in a latch) where Metal2 runs from the pin row to the top tracks: two
# between XQ1's and XQ3's emitters, one between XQ4's and XQ2's, one right of XB2's via
# stack. The clock crossing CK_N takes the pin row on Metal3; the data pair and the short
# CK crossing take the top, with qm and qm_n 0.9 um apart to keep their coupling low.
COLUMN = {"by_xq1": 16.0, "by_xq3": 18.8, "by_xq4": 45.72, "by_xb2": 55.16}
CK_Y, QM_Y, QMN_Y = 12.35, 13.2, 14.5   # Metal3 tracks; CK's is 0.25 um above the tl bus (Mn.e 0.24)
VIA_DX = 0.3                      # Via2 from a pin's centre


def build(cell, out, root="."):
    from gobi_slice.build import recipe
    latch = recipe(HALF, root)
    if abs(2 * latch.WIDTH - WIDTH) > 1e-6:
        raise GobiError(f"{NAME}: width {WIDTH} um is not twice {HALF}'s {latch.WIDTH} um")

    cv = Canvas(NAME, WIDTH)
    cv.frame()
    sub = cell.subcells[HALF]
    offset = latch.WIDTH
    m = cv.part(latch, sub, 0.0, root)
    s = cv.part(latch, sub, offset, root)
    pin_y = m["CK"].center().y

    def m2_down(x, y_top, x_end):
        """Via2 at (x, y_top), Metal2 down to the pin row and along it to x_end."""
        cv.via(x, y_top, "Metal2", "Metal3")
        cv.vstrap("Metal2", x, pin_y - 0.2, y_top + 0.2, w=0.4)
        cv.hstrap("Metal2", pin_y, min(x, x_end) - 0.2, max(x, x_end) + 0.2)

    # CK_N: master CK and slave CK_N on a Metal3 strap along the pin row
    a = m["CK"].center().x + VIA_DX
    b = s["CK_N"].center().x - VIA_DX
    for x in (a, b):
        cv.via(x, pin_y, "Metal2", "Metal3")
    cv.hstrap("Metal3", pin_y, a - 0.2, b + 0.2)

    # CK: master CK_N and slave CK over the top
    a = COLUMN["by_xb2"]
    b = offset + COLUMN["by_xq1"]
    m2_down(a, CK_Y, m["CK_N"].right)
    m2_down(b, CK_Y, s["CK"].right)
    cv.hstrap("Metal3", CK_Y, a - 0.2, b + 0.2)

    # master Q to slave D
    a = m["Q"].center().x
    b = offset + COLUMN["by_xq3"]
    cv.via(a, QM_Y, "Metal2", "Metal3")
    m2_down(b, QM_Y, s["D"].left)
    cv.hstrap("Metal3", QM_Y, a - 0.2, b + 0.2)

    # master Q_N to slave D_N
    a = m["Q_N"].center().x
    b = offset + COLUMN["by_xq4"]
    cv.vstrap("Metal2", a, m["Q_N"].top, QMN_Y + 0.2, w=0.4)
    cv.via(a, QMN_Y, "Metal2", "Metal3")
    m2_down(b, QMN_Y, s["D_N"].right)
    cv.hstrap("Metal3", QMN_Y, a - 0.2, b + 0.2)

    # pins
    for port, box in (("D", m["D"]), ("D_N", m["D_N"]), ("CK", s["CK"]), ("CK_N", s["CK_N"]),
                      ("Q", s["Q"]), ("Q_N", s["Q_N"])):
        cv.port(port, "Metal2", box.left, box.bottom, box.right, box.top)

    cv.write(out)
    return cv


PINS = pins.signals(outputs=["Q", "Q_N"], inputs=["D", "D_N"], clocks=["CK", "CK_N"])
FUNCTIONS = {"Q": "IQ", "Q_N": "IQN"}
FLOP = {"clocked_on": "CK", "next_state": "D", "state": ["IQ", "IQN"]}
