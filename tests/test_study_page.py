"""gobi_slice.study_page: the generated tables of docs/study.md. The ngspice tests need
ngspice on PATH and fail without it."""
import math
from pathlib import Path

import pytest

from gobi_slice import GobiError, docgen, study_page

SIM = Path(__file__).parent.parent / "build" / "sim"



def test_rc_table_against_the_hand_figure():
    """By hand: ln(70/15 + 1) = 1.73460, RC < 39 ps / 1.73460 = 22.4836 ps, R < RC / 20 fF."""
    rc = 39e-12 / math.log(70 / 15 + 1)
    table = study_page.rc_table()
    assert f"| rc_max_ps | {rc * 1e12:.4f} |" in table
    assert f"| r_max_ohm | {rc / 20e-15:.2f} |" in table
    # the sense flips between 1.123 and 1.125 kOhm (the bound is 1124.18 Ohm)
    assert "1.123 kOhm (eq. (12) worst case) | -" in table
    assert "1.125 kOhm (eq. (12) worst case) | +" in table


def test_ideal_latch_table(tmp_path):
    table = study_page.ideal_latch_table(tmp_path / "run")
    lines = table.splitlines()
    assert lines[0] == "| offset (ps) | -25 | -12.5 | 0 | +12.5 | +25 |"
    assert lines[2].startswith("| peak / (V_S N) | 1.00000 | 1.00000 | 1.00000 | 1.00000 |")
    assert lines[3].startswith("| m_peak | 16 | 16 | 16 | 16 |")


def test_garbled_deck_fails(tmp_path, monkeypatch):
    bad = tmp_path / "ideal_latch.sp"
    bad.write_text("* garbled\nVin in 0 sin(0 0.25\n.control\nrun\n.endc\n.end\n")
    monkeypatch.setattr(study_page, "DECK", bad)
    with pytest.raises(GobiError, match="ngspice on ideal_latch.sp failed"):
        study_page.ideal_latch_table(tmp_path / "run")


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study_page, "DECK", tmp_path / "nosuch.sp")
    with pytest.raises(GobiError, match="no such deck"):
        study_page.ideal_latch_table(tmp_path / "run")


def test_page_without_a_mark_fails(tmp_path):
    page = tmp_path / "study.md"
    page.write_text("# study\n<!-- generated: rc_paper -->\n<!-- end generated: rc_paper -->\n")
    with pytest.raises(docgen.DocGenError, match="tables with no mark: ideal_latch"):
        study_page.build(page, tmp_path / "out.md", tmp_path / "run", SIM)
    assert not (tmp_path / "out.md").exists()


# ------------------------------------------------------------- the study's runs

def fake_runs(sim, vbc=None, tail=None, drop=None, twice=None, garble=None):
    """Run folders of the four study benches at tt and ss with chosen figures: every peak
    0.5 (0.6 at offset 0), tail 250 uA (or `tail[cell]`), VBC at ss 0.3 V (or `vbc[cell]`)."""
    vbc, tail = vbc or {}, tail or {}
    for cell, bench in study_page.LATCHES.items():
        for corner in study_page.CORNERS:
            sub = sim / f"{bench}.{corner}" / "spec" / bench / corner
            sub.mkdir(parents=True)
            run = [f"tail_ua_{t} = {tail.get(cell, 250.0) * float(s):.6e}"
                   for t, s in study_page.SCALES.items()]
            post = ["v_s_mv = 150"] + [f"offset_ps_o{k} = {-25 + 6.25 * k:g}" for k in range(9)]
            for t in study_page.SCALES:
                post += [f"peak_{t}_o{k} = {0.6 if k == 4 else 0.5:.5f}" for k in range(9)]
                post += [f"peak_{t}_off0 = 0.60000", f"peak_{t}_min = 0.50000",
                         f"vbc_max_v_{t} = {vbc.get(cell, 0.3) if corner == 'ss' else 0.2:.4f}",
                         f"* vbc_max_hbt_{t} xdut.xq1 at 1e-09 s (plot 2, transient analysis)"]
            for lines in (run, post):
                if drop in lines:
                    lines.remove(drop)
                if twice in lines:
                    lines.append(twice)
                if garble in lines:
                    lines[lines.index(garble)] = garble.split(" = ")[0] + " = nan0"
            (sub / "run.log").write_text("\n".join(run) + "\n")
            (sub / "post.log").write_text("\n".join(post) + "\n")
    return sim


def test_a_latch_qualifies_at_exactly_0_4_v_and_not_just_past(tmp_path):
    runs = study_page.read_runs(fake_runs(tmp_path, vbc={"gobi_tislatch_lp1": 0.4,
                                                         "gobi_tislatch_1": 0.401}))
    table = study_page.qualify_table(runs)
    assert "| gobi_tislatch_lp1 | +0.400 | xdut.xq1 | yes |" in table
    assert "| gobi_tislatch_1 | +0.401 | xdut.xq1 | no |" in table
    pairs = study_page.pairs_table(runs)
    assert "| (b) equal current and load: gobi_tislatch_lp1 / gobi_rlatch_lp1 | ss | 1.00 |" in pairs
    assert pairs.count("| yes |") == 4      # (a) and (b) at both corners
    assert pairs.count("no: gobi_tislatch_1 VBC +0.40 V at ss") == 2


def test_the_current_ratio_is_tis_over_r(tmp_path):
    # 190 uA / 335 uA = 0.567 (by hand); the ratio is never the other way round (1.76)
    runs = study_page.read_runs(fake_runs(tmp_path, tail={"gobi_tislatch_lp1": 190.0,
                                                          "gobi_rlatch_1": 335.0}))
    assert "gobi_tislatch_lp1 / gobi_rlatch_1 | tt | 0.57 |" in study_page.pairs_table(runs)
    assert "| gobi_rlatch_1 | 1.5 | 502 |" in study_page.scales_table(runs)


@pytest.mark.parametrize("kw, match", [
    ({"drop": "peak_x150_min = 0.50000"}, "no figure 'peak_x150_min'"),
    ({"drop": "offset_ps_o3 = -6.25"}, "no figure 'offset_ps_o3'"),
    ({"twice": "v_s_mv = 150"}, "printed twice"),
    ({"garble": "peak_x100_off0 = 0.60000"}, "not a number"),
])
def test_a_bad_run_stops_the_page(tmp_path, kw, match):
    runs = fake_runs(tmp_path, **kw)
    with pytest.raises(GobiError, match=match):
        r = study_page.read_runs(runs)
        study_page.scales_table(r)
        study_page.offsets_table(r)


def test_a_missing_run_stops_the_page(tmp_path):
    sim = fake_runs(tmp_path)
    (sim / "study_tislatch.ss" / "spec" / "study_tislatch" / "ss" / "post.log").unlink()
    with pytest.raises(GobiError, match="post.log: no such log"):
        study_page.read_runs(sim)
    with pytest.raises(GobiError, match="no run folder"):
        study_page.read_runs(tmp_path / "none")
