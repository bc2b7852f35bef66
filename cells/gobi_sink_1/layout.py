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

from pathlib import Path

from gobi_slice import floorplan as fp
from gobi_slice import pins
from gobi_slice.build import recipe
from gobi_slice.draw import Canvas

NAME = "gobi_sink_1"
_TAIL = recipe("gobi_tail_1", Path(__file__).resolve().parents[2])
WIDTH = _TAIL.WIDTH
TAP_Y = _TAIL.TAP_Y     # where a containing cell joins the collector on Metal3
E_VIA_Y = 13.3          # Via1 above the rppd's upper contact


def draw(cv, cell, x0=0.0, labels=True):
    """Draw the sink into Canvas cv at x offset x0 through gobi_tail_1's recipe, with
    the base on VB_EF and the emitter's Via1 above the long rppd's upper contact.
    cell: the schematic (load_cell). labels=False draws it as a part of a larger cell
    (see gobi_tail_1's draw)."""
    return _TAIL.draw(cv, cell, x0, labels, bias=fp.VB_EF_TRACK, emitter_via=(E_VIA_Y, E_VIA_Y + 0.2))


def build(cell, out, root="."):
    cv = Canvas(NAME, WIDTH)
    cv.frame()
    draw(cv, cell)
    cv.write(out)
    return cv


# Ports in the schematic's order, with their LEF direction and use.
PINS = pins.signals(outputs=["OUT"])
FUNCTIONS = {}          # a current sink: no logic
