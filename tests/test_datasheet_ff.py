"""The flip-flops' entries of gobi_slice.datasheet (gobi_msr_1, gobi_mstis_1)."""

import pytest

from gobi_slice import datasheet as ds
from gobi_slice.schematic import load_cell

from test_latch_bench import REPO

FLIPFLOPS = {"gobi_msr_1": ("msr", "rlatch_lp"), "gobi_mstis_1": ("mstis", "tislatch_lp")}


def hbt_paths(cell):
    """xdut.<instance>_<device> of every npn13G2 of a flip-flop's schematic, lower case."""
    top = load_cell(cell, str(REPO))
    out = set()
    for inst in top.devices:
        for dev in inst.cell.devices:
            if dev.kind == "npn13G2":
                out.add(f"xdut.{inst.name.lower()}_{dev.name.lower()}")
    return out


@pytest.mark.parametrize("cell", sorted(FLIPFLOPS))
def test_headroom_groups_hold_every_hbt_once(cell):
    groups = [p for t in ds.SHEETS[cell].headroom for g in t.groups for p in g.paths]
    assert len(groups) == len(set(groups))
    assert set(groups) == hbt_paths(cell)
    assert {t.t_from for t in ds.SHEETS[cell].headroom} == {1e-9}


@pytest.mark.parametrize("cell", sorted(FLIPFLOPS))
def test_flipflop_figures_are_the_latch_figures(cell):
    # the same control block: only the stated current and the edge's word differ
    ff, latch = (ds.BENCH_FIGURES[b] for b in FLIPFLOPS[cell])
    assert [f.name for f in ff] == [f.name for f in latch]
    differ = {a.name: (a.label, b.label) for a, b in zip(ff, latch) if a != b}
    assert set(differ) == {"tail_err_pct", "clk_q_ps", "clk_q_diff_ps"}
    assert "500 uA" in differ["tail_err_pct"][0] and "250 uA" in differ["tail_err_pct"][1]
    for name in ("clk_q_ps", "clk_q_diff_ps"):
        mine, theirs = differ[name]
        assert "capturing with D low / D high" in mine and "opening" not in mine
        assert mine.replace("capturing", "opening") == theirs


@pytest.mark.parametrize("cell", sorted(FLIPFLOPS))
def test_flipflop_sheet_has_its_capturing_edge_and_one_kit_flip_flop(cell):
    sheet = ds.SHEETS[cell]
    assert sheet.liberty and sheet.timing.timing_type == "rising_edge"
    assert (sheet.timing.constrained, sheet.timing.constraint_edge) == ("D", "rising")
    assert [(k.cell, k.pin, k.related) for k in sheet.kit] == [("sg13g2_dfrbpq_1", "Q", "CLK")]
    assert sheet.delay[:2] == (FLIPFLOPS[cell][0], "clk_q_ps")
    assert sheet.search == FLIPFLOPS[cell][0]


def test_page_without_the_runs_fails(tmp_path):
    (tmp_path / "sim").mkdir()
    page = (REPO / "cells" / "gobi_msr_1" / "datasheet.md").read_text()
    with pytest.raises(ds.DatasheetError):
        ds.build_page("gobi_msr_1", page, tmp_path / "sim", REPO)
