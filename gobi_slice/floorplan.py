"""Floorplan constants of every gobi_slice row cell (um). docs/floorplan.md states them.

One tap pitch for the whole library: the slice height, the row-cell height and the
height of the LEF SITE gobi_slice. Changing it rebuilds every cell.
"""

SITE = "gobi_slice"
SITE_W = 0.48            # site width
PITCH = 15.12            # tap pitch = slice height = row height (4 x 3.78 um kit rows)

# Supply rails on Metal1, drawn inside the cell along its bottom (VEE) and top (VCC)
# edges and cut at the cell sides; two mirrored rows make one 1.5 um rail.
RAIL_W = 0.75
VEE_RAIL = (0.0, RAIL_W)
VCC_RAIL = (PITCH - RAIL_W, PITCH)

# Substrate tie (ptap1) under the VEE rail along the whole bottom edge. Its Activ starts
# 0.2 um above the edge and its pSD 0.17 um, so a mirrored row's tie keeps pSD.b
# (0.31 um, SG13G2 Layout Rules, pSD) and Act.b (0.21 um, Activ) across the edge.
PTAP_Y = 0.2
PTAP_L = 0.78         # the kit's ptap1 minimum (sg13g2_tech.json)
PTAP_INSET = 0.3         # from each cell side: 0.6 um between abutted ties

# Bias tracks on Metal3, full width, joined by abutment like a rail.
# VB feeds every tail; VB_EF is the second bias line, for the emitter-follower sinks
# that need a larger emitter drop than the tails (second review, case 1). It is
# reserved in every row cell now so that the floorplan need not change later.
VB_TRACK = (1.2, 1.6)
VB_EF_TRACK = (2.0, 2.4)

# Device row: npn13G2 PCell centres at this height (its pSD spans -3.33 .. +3.78 um).
DEVICE_Y = 8.0
NPN_PITCH = 7.04         # npn13G2 Nx = 1 side by side: 0.34 um between their pSD boxes (pSD.b 0.31)


def snap_width(w):
    """The smallest multiple of the site width that holds w."""
    n = -(-round(w / SITE_W, 6) // 1)
    return round(int(n) * SITE_W, 3)
