"""Canvas.part: a row cell drawn by another cell's recipe inside it (the flip-flops)."""

from types import SimpleNamespace

import klayout.db as db
import pytest

from gobi_slice import GobiError
from gobi_slice import floorplan as fp
from gobi_slice.build import gds, recipe
from gobi_slice.draw import LAYERS, Canvas
from gobi_slice.schematic import load_cell

from test_latch_bench import REPO


def texts(layout, cell):
    out = []
    for name in ("Metal1.text", "Metal2.text", "Metal3.text"):
        li = layout.find_layer(*LAYERS[name])
        if li is not None:
            out += [s.text.string for s in cell.shapes(li).each() if s.is_text()]
    return sorted(out)


def instances(layout, cell, kind):
    return [i for i in cell.each_inst() if layout.cell(i.cell_index).name.split("$")[0] == kind]


@pytest.mark.parametrize("name,latch", [("gobi_msr_1", "gobi_rlatch_lp1"),
                                        ("gobi_mstis_1", "gobi_tislatch_lp1")])
def test_flipflop_holds_two_latches_and_its_own_frame(tmp_path, name, latch):
    out = gds(name, str(REPO), out=tmp_path / f"{name}.gds")
    ly = db.Layout()
    ly.read(str(out))
    assert [c.name for c in ly.top_cells()] == [name]
    top = ly.top_cell()
    assert texts(ly, top) == sorted(["CK", "CK_N", "D", "D_N", "Q", "Q_N", "VB", "VB_EF", "VCC", "VEE"])
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index():
            assert texts(ly, c) == [], c.name
    assert len(instances(ly, top, "ptap1")) == 1
    one = recipe(latch, str(REPO))
    ref = db.Layout()
    ref.read(str(gds(latch, str(REPO), out=tmp_path / f"{latch}.gds")))
    npn = len(instances(ref, ref.top_cell(), "npn13G2"))
    assert len(instances(ly, top, "npn13G2")) == 2 * npn
    box = top.dbbox()
    assert box.width() == pytest.approx(2 * one.WIDTH, abs=1e-3)
    assert box.height() == pytest.approx(fp.PITCH, abs=1e-3)
    # one prBoundary, the flip-flop's
    li = ly.find_layer(*LAYERS["prBoundary"])
    assert db.Region(top.begin_shapes_rec(li)).count() == 1


def test_ports_come_back_moved(tmp_path):
    cell = load_cell("gobi_msr_1", str(REPO))
    latch = recipe("gobi_rlatch_lp1", str(REPO))
    alone = latch.build(cell.subcells["gobi_rlatch_lp1"], str(tmp_path / "alone.gds"), root=str(REPO))
    cv = Canvas("host", 2 * latch.WIDTH)
    cv.frame()
    left = cv.part(latch, cell.subcells["gobi_rlatch_lp1"], 0.0, str(REPO))
    right = cv.part(latch, cell.subcells["gobi_rlatch_lp1"], latch.WIDTH, str(REPO))
    assert set(left) == set(alone.ports)
    for port in ("D", "CK", "Q_N"):
        assert right[port].left - left[port].left == pytest.approx(latch.WIDTH, abs=1e-3)
        assert right[port].bottom == pytest.approx(left[port].bottom, abs=1e-3)
    # the left part's D pin: XQ3's base at 21.08 - 0.55 um, 1 um wide
    assert left["D"].center().x == pytest.approx(20.53, abs=1e-3)
    assert left["D"].width() == pytest.approx(1.0, abs=1e-3)


def fake(draw):
    return SimpleNamespace(NAME="fake", WIDTH=4.8, build=lambda cell, out, root=".": draw())


def test_part_without_a_tie_fails():
    def draw():
        cv = Canvas("fake", 4.8)
        cv.port("A", "Metal2", 1.0, 3.0, 2.0, 3.4)
        return cv
    host = Canvas("host", 4.8)
    host.frame()
    with pytest.raises(GobiError, match="0 substrate ties"):
        host.part(fake(draw), None, 0.0, str(REPO))


def test_label_off_its_pin_fails():
    def draw():
        cv = Canvas("fake", 4.8)
        cv.frame()
        cv.box("Metal2.pin", 1.0, 3.0, 2.0, 3.4)
        cv.cell.shapes(cv.li("Metal2.text")).insert(db.DText("A", db.DTrans(db.DVector(3.0, 3.2))))
        return cv
    host = Canvas("host", 4.8)
    host.frame()
    with pytest.raises(GobiError, match="port A of part fake lies on 0 pin shapes"):
        host.part(fake(draw), None, 0.0, str(REPO))
