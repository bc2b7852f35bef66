"""cells/gobi_tislatch_lp1/sweep.py: sizes, the run log's figures and the choice of point."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tislatch_sweep"

_spec = importlib.util.spec_from_file_location("tislatch_sweep", ROOT / "cells" / "gobi_tislatch_lp1" / "sweep.py")
sweep = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sweep)

LIMITS = {"vbc_max_v": 0.4, "swing_min_mv": 155.0, "vce_max_v": 1.6, "tail_max_ua": 260.0}


def point(**kw):
    p = {"tail_ua": 249.2, "swing_min_mv": 163.6, "clk_q_ps": 61.9, "clk_q_diff_ps": 59.6,
         "fmax_ghz": 7.5, "vbc_max_v": 0.388, "vbc_hbt": "xdut.xd1", "vce_max_v": 1.19}
    p.update(kw)
    return p


# sizes against the kit's formula by hand

def test_rppd_length_unbent_is_the_old_load():
    # 260 * 4.27 / 0.506 + 2 * 70 = 2334 Ohm, the old R_C
    assert sweep.rppd_length(2334, 0.5) == pytest.approx(4.27, abs=0.005)


def test_rppd_length_bent_twice():
    # leff = 5580 * 0.506 / 260 = 10.860 um; each bend adds 2 * 0.506 / 1.85 + 0.18 = 0.727 um
    assert sweep.rppd_length(5720, 0.5, 2) == pytest.approx((10.860 - 2 * 0.7270) / 3, abs=0.002)


def test_rppd_below_its_contacts_is_refused():
    with pytest.raises(sweep.SweepError):
        sweep.rppd_length(100, 0.5)


def test_resized_sets_length_and_bends():
    text = "XRFA Q nq VEE rppd w=0.5u l=7.63u b=0\nXQ1 ec VB e1 VEE npn13G2 Nx=1\n"
    out = sweep.resized(text, {"XRFA": (3.14, 2)})
    assert out.splitlines()[0] == "XRFA Q nq VEE rppd w=0.5u l=3.14u b=2"
    assert out.splitlines()[1] == "XQ1 ec VB e1 VEE npn13G2 Nx=1"


def test_resized_missing_device_is_refused():
    with pytest.raises(sweep.SweepError, match="XRFB"):
        sweep.resized("XRFA Q nq VEE rppd w=0.5u l=7.63u b=0\n", {"XRFB": (3.14, 2)})


# the bench's run log

def test_figures_of_a_run_log():
    found = sweep.figures((CASES / "run.log").read_text())
    assert found["clk_q_ps"] == pytest.approx([56.548, 56.49, 61.944, 61.87])
    assert min(found["swing_mv"]) == pytest.approx(163.571)
    assert found["fmax_ghz"] == [7.5, 7.5]


def test_run_log_without_clk_q_fails():
    text = "\n".join(l for l in (CASES / "run.log").read_text().splitlines() if not l.startswith("clk_q_ps"))
    with pytest.raises(sweep.SweepError, match="clk_q_ps"):
        sweep.figures(text)


def test_run_log_with_one_pass_fails():
    lines = (CASES / "run.log").read_text().splitlines()
    cut = [i for i, l in enumerate(lines) if l.startswith("fmax_ghz")][0]
    with pytest.raises(sweep.SweepError, match="passes"):
        sweep.figures("\n".join(lines[:cut + 1]))


def test_garbled_figure_fails():
    text = (CASES / "run.log").read_text().replace("swing_mv = 1.635710e+02", "swing_mv = 1.63x5e+02")
    with pytest.raises(sweep.SweepError, match="garbled"):
        sweep.figures(text)


def test_empty_log_fails():
    with pytest.raises(sweep.SweepError):
        sweep.figures("")


# limits and the choice

@pytest.mark.parametrize("key,bad,good", [
    ("vbc_max_v", 0.4001, 0.4),
    ("swing_min_mv", 154.99, 155.0),
    ("vce_max_v", 1.6001, 1.6),
    ("tail_ua", 260.01, 260.0),
])
def test_judge_just_past_each_limit(key, bad, good):
    assert sweep.judge(point(**{key: bad}), LIMITS)
    assert sweep.judge(point(**{key: good}), LIMITS) == []


def test_failed_run_is_never_admissible():
    assert sweep.judge({"error": "run log has no clk_q_ps"}, LIMITS) == ["run log has no clk_q_ps"]


def test_fastest_picks_least_clk_q_in_either_order():
    a, b = point(clk_q_ps=61.9), point(clk_q_ps=64.3)
    assert sweep.fastest([a, b], LIMITS) is a
    assert sweep.fastest([b, a], LIMITS) is a


def test_fastest_skips_a_faster_point_out_of_limits():
    fast, ok = point(clk_q_ps=48.0, vbc_max_v=0.41), point(clk_q_ps=61.9)
    assert sweep.fastest([fast, ok], LIMITS) is ok
    assert sweep.fastest([ok, fast], LIMITS) is ok


def test_fastest_with_nothing_admissible_fails():
    with pytest.raises(sweep.SweepError):
        sweep.fastest([point(swing_min_mv=140.0)], LIMITS)
    with pytest.raises(sweep.SweepError):
        sweep.fastest([], LIMITS)


def test_merge_takes_the_worst_in_either_order():
    ss = point(clk_q_ps=61.9, swing_min_mv=163.6, vbc_max_v=0.388, fmax_ghz=7.5)
    tt = point(clk_q_ps=48.2, swing_min_mv=155.7, vbc_max_v=0.344, fmax_ghz=10.0, vbc_hbt="xdut.xd2")
    for runs in ([ss, tt], [tt, ss]):
        m = sweep.merge(runs)
        assert (m["clk_q_ps"], m["swing_min_mv"], m["vbc_max_v"], m["fmax_ghz"]) == (61.9, 155.7, 0.388, 7.5)
        assert m["vbc_hbt"] == "xdut.xd1"


def test_merge_with_a_failed_run_fails_the_point():
    m = sweep.merge([point(), {"error": "ngspice exited 1"}])
    assert sweep.judge(m, LIMITS) == ["ngspice exited 1"]
    with pytest.raises(sweep.SweepError):
        sweep.merge([])
