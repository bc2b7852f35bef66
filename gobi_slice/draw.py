"""Shared drawing helpers for the layout recipes: boxes, via stacks, straps, rails,
substrate ties, port labels. Layers by the kit's names (sg13g2.map).

Rule values used here, from SG13G2 Layout Rules:
  Metal1: M1.a width 0.16, M1.b space 0.18, M1.d area 0.09 um2 (Metal1);
  Metal2/3: Mn.a width 0.20, Mn.b space 0.21, Mn.d area 0.144 um2 (Metaln);
  Via1/Via2: V1.a / Vn.a 0.19 square, V1.b / Vn.b space 0.22; enclosure V1.c 0.01,
  V1.c1 0.05 on two opposite sides, Vn.c 0.005, Vn.c1 0.05 (Via1, Vian).
Every via pad here is 0.40 x 0.40 um (0.105 um on all sides, area 0.16 um2), which meets
all of these at once.
"""

import klayout.db as db

from gobi_slice import GobiError
from gobi_slice import floorplan as fp
from gobi_slice import devices

LAYERS = {
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "pSD": (14, 0),
    "prBoundary": (189, 0),
}
VIA = 0.19
PAD = 0.40


class Canvas:
    """One cell being drawn: a klayout.db.Layout with the kit's technology and dbu."""

    def __init__(self, name, width, layout=None):
        self.layout = layout or db.Layout()
        if not self.layout.technology_name:
            self.layout.technology_name = devices.KIT
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.width = width
        if abs(fp.snap_width(width) - width) > 1e-6:
            raise GobiError(f"{name}: width {width} um is not a multiple of the site width {fp.SITE_W} um")
        self.ports = []

    def li(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.li(layer)).insert(db.DBox(x1, y1, x2, y2))

    def vstrap(self, layer, x, y1, y2, w=0.5):
        """A vertical wire of width w centred on x."""
        self.box(layer, x - w / 2, y1, x + w / 2, y2)

    def hstrap(self, layer, y, x1, x2, w=0.4):
        self.box(layer, x1, y - w / 2, x2, y + w / 2)

    def via(self, x, y, lower="Metal1", upper="Metal2"):
        """A stack of vias from `lower` to `upper` at (x, y), with 0.4 um pads."""
        order = ["Metal1", "Metal2", "Metal3"]
        i, j = order.index(lower), order.index(upper)
        h, v = PAD / 2, VIA / 2
        for k in range(i, j):
            self.box(order[k], x - h, y - h, x + h, y + h)
            self.box(order[k + 1], x - h, y - h, x + h, y + h)
            self.box(f"Via{k + 1}", x - v, y - v, x + v, y + v)

    def port(self, name, layer, x1, y1, x2, y2):
        """A port: drawing, pin shape and a label on the layer's text datatype."""
        self.box(layer, x1, y1, x2, y2)
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        self.cell.shapes(self.li(f"{layer}.text")).insert(
            db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))
        self.ports.append(name)

    def place(self, dev, x, y, rot=0):
        """Place a Device with its origin at (x, y), turned by rot degrees (0 or 180)."""
        t = db.DCplxTrans(1.0, rot, False, x, y)
        self.cell.insert(db.DCellInstArray(dev.cell.cell_index(), t))
        return Placed(dev, t)

    def frame(self):
        """Boundary, labelled rails and bias tracks, and the substrate tie along the bottom edge."""
        w = self.width
        self.box("prBoundary", 0, 0, w, fp.PITCH)
        rails = [("VEE", fp.VEE_RAIL, "Metal1"), ("VCC", fp.VCC_RAIL, "Metal1"),
                 ("VB", fp.VB_TRACK, "Metal3"), ("VB_EF", fp.VB_EF_TRACK, "Metal3")]
        for name, (y1, y2), layer in rails:
            self.port(name, layer, 0, y1, w, y2)
        tie = devices.make_device(self.layout, "ptap1",
                                  {"w": round(w - 2 * fp.PTAP_INSET, 3) * 1e-6, "l": fp.PTAP_L * 1e-6})
        self.place(tie, fp.PTAP_INSET, fp.PTAP_Y)

    def part(self, recipe, cell, x0, root="."):
        """Draw another row cell by its own recipe (a loaded layout.py) into this one at x
        offset x0. cell: that cell's schematic. The part keeps its devices and wiring but
        not its boundary, pin shapes, labels or substrate tie, which this cell's frame
        gives. Returns the part's ports {name: DBox} in this cell's coordinates."""
        import tempfile
        from pathlib import Path
        scratch = Path(root) / "build"
        scratch.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=scratch) as tmp:
            drawn = recipe.build(cell, str(Path(tmp) / f"{recipe.NAME}.gds"), root=root)
        ports = {}
        for layer in ("Metal1", "Metal2", "Metal3"):
            pins = [s.dbox for s in drawn.cell.shapes(drawn.li(f"{layer}.pin")).each() if s.is_box()]
            for s in drawn.cell.shapes(drawn.li(f"{layer}.text")).each():
                at = db.DPoint(s.dtext.x, s.dtext.y)
                hit = [b for b in pins if b.contains(at)]
                if len(hit) != 1:
                    raise GobiError(f"{self.name}: port {s.dtext.string} of part {recipe.NAME} "
                                    f"lies on {len(hit)} pin shapes")
                ports[s.dtext.string] = hit[0].moved(db.DVector(x0, 0))
        inner = self.layout.create_cell(drawn.name)
        inner.copy_tree(drawn.cell)
        for layer in LAYERS:
            if layer.endswith((".pin", ".text")) or layer == "prBoundary":
                inner.shapes(self.li(layer)).clear()
        ties = [i for i in inner.each_inst() if self.layout.cell(i.cell_index).name.split("$")[0] == "ptap1"]
        if len(ties) != 1:
            raise GobiError(f"{self.name}: part {recipe.NAME} has {len(ties)} substrate ties, not 1")
        tie = ties[0].cell_index
        ties[0].delete()
        self.layout.prune_cell(tie, -1)
        placed = self.cell.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(x0, 0)))
        placed.flatten(1)
        self.layout.delete_cell(inner.cell_index())
        return ports

    def write(self, path):
        from gobi_slice.util import atomic_write
        import tempfile, os
        fd, tmp = tempfile.mkstemp(suffix=".gds")
        os.close(fd)
        try:
            self.layout.write(tmp)
            with open(tmp, "rb") as f:
                data = f.read()
        finally:
            os.unlink(tmp)
        atomic_write(path, data)


class Placed:
    """A placed device: its terminal boxes in the cell's coordinates (um)."""

    def __init__(self, dev, trans):
        self.dev, self.trans = dev, trans

    def term(self, name):
        return self.dev.terminal_box(name).transformed(self.trans)

    def emitter_m2(self):
        """The npn13G2 emitter's Metal2 (the PCell's own) in cell coordinates."""
        ly = self.dev.layout
        reg = db.Region(self.dev.cell.begin_shapes_rec(ly.layer(*LAYERS["Metal2"])))
        if reg.is_empty():
            raise GobiError(f"{self.dev.cell.name}: no emitter Metal2 found")
        return reg.bbox().to_dtype(ly.dbu).transformed(self.trans)


def sizes(cell, name):
    """Sizes of one device of the schematic (so no size is typed twice)."""
    try:
        d = cell.device(name)
    except KeyError:
        raise GobiError(f"the schematic of {cell.name} has no device {name}", path=cell.path)
    params = dict(d.params)
    if params.pop("m", 1) != 1:
        raise GobiError(f"{name}: the recipes draw m = 1 only; draw parallel devices", path=d.path, line=d.line)
    return d.kind, params


def device(canvas, cell, name):
    """Draw the schematic's device `name` by the path the device gallery chose."""
    kind, params = sizes(cell, name)
    return devices.make_device(canvas.layout, kind, params)
