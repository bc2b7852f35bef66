"""Tests of gobi_slice.study_rc."""
import math
from pathlib import Path

import numpy as np
import pytest

from gobi_slice import GobiError, docgen, study, study_rc

CASES = Path(__file__).parent / "cases" / "study_rc"
CELL = "toy_latch"
VT27 = 1.380649e-23 * 300.15 / 1.602176634e-19


def latch():
    return study_rc.read_subckt((CASES / "latch.spice").read_text(), CELL)


# netlist

def test_reads_the_cards():
    sub = latch()
    assert sub.ports[:2] == ["Q", "Q_N"]
    assert [c.name for c in sub.hbts()] == ["XQ5", "XQ6", "XQ3", "XQ4"]
    assert len(sub.caps) == 5
    assert study_rc.floating_nets(sub) == {"net_7"}


def test_finds_both_loads_in_either_order():
    loads = study_rc.load_cards(latch())
    assert loads["Q"].name == "X4" and loads["Q_N"].name == "X1"


@pytest.mark.parametrize("case, words", [("one_load.spice", "0 rppd cards between VCC and Q_N"),
                                         ("bent_load.spice", "bent"),
                                         ("garbled_cap.spice", "is not 'C a b value'"),
                                         ("no_ends.spice", "no .ends")])
def test_bad_netlists_are_refused(case, words):
    with pytest.raises(GobiError, match=words):
        study_rc.load_cards(study_rc.read_subckt((CASES / case).read_text(), CELL))


def test_missing_cell_is_refused():
    with pytest.raises(GobiError, match="no subcircuit other"):
        study_rc.read_subckt((CASES / "latch.spice").read_text(), "other")


def test_scale_loads_rewrites_only_the_loads():
    text = (CASES / "latch.spice").read_text()
    out = study_rc.scale_loads(text, CELL, 1.5)
    changed = [(a, b) for a, b in zip(text.splitlines(), out.splitlines()) if a != b]
    assert changed == [("X1 Q_N VCC VEE rppd l=2.6u w=1u b=0", "X1 Q_N VCC VEE rppd l=3.9u w=1u b=0"),
                       ("X4 VCC Q VEE rppd l=2.6u w=1u b=0", "X4 VCC Q VEE rppd l=3.9u w=1u b=0")]
    assert "X2 et VEE VEE rppd l=2.9u" in out
    assert study_rc.scale_loads(text, CELL, 1.0).splitlines() == text.splitlines()


@pytest.mark.parametrize("factor", [0, -1.0, float("nan"), "2"])
def test_scale_loads_refuses_a_bad_factor(factor):
    with pytest.raises(GobiError):
        study_rc.scale_loads((CASES / "latch.spice").read_text(), CELL, factor)


# differential-mode capacitance

def test_wiring_cards_by_hand():
    # Q-VEE 2 fF, Q-Q_N 1 fF counted twice, 1 fF + 1 fF in series through the island
    assert study_rc.dm_capacitance(latch().caps, "Q", "Q_N", {"net_7"}) == pytest.approx(4.5e-15)


def test_island_between_the_outputs_sits_at_zero():
    branches = [("Q", "f", 1e-15), ("f", "Q_N", 1e-15)]
    assert study_rc.dm_capacitance(branches, "Q", "Q_N", {"f"}) == pytest.approx(1e-15)
    # the same island held at AC ground instead: the card counts whole
    assert study_rc.dm_capacitance(branches, "Q", "Q_N") == pytest.approx(1e-15)
    assert study_rc.dm_capacitance([("Q", "f", 1e-15), ("f", "VEE", 3e-15)], "Q", "Q_N",
                                   {"f"}) == pytest.approx(0.75e-15)


@pytest.mark.parametrize("branches, floating, words", [
    ([("Q", "VEE", -1e-15)], (), "no valid capacitance"),
    ([("Q", "VEE", float("nan"))], (), "no valid capacitance"),
    ([("Q_N", "VEE", 1e-15)], (), "no branch touches Q"),
    ([("Q", "f", 0.0)], ("f",), "floating net f has no capacitance"),
])
def test_dm_capacitance_refuses(branches, floating, words):
    with pytest.raises(GobiError, match=words):
        study_rc.dm_capacitance(branches, "Q", "Q_N", floating)


def _figures(**over):
    figs = {}
    for dev in ("xq5", "xq6", "xq3", "xq4", "xl1", "xl2"):
        for key in study_rc.HBT_OP:
            figs[f"hbt_{dev}_{key}"] = 0.0
        figs[f"model_{dev}_cbeo"] = 0.0
        figs[f"model_{dev}_cbco"] = 0.0
    figs.update(rppd_a2=1.73e-12, rppd_p2=4.46e-6, rppd_ca=9e-17, rppd_cp=2.5e-17)
    figs.update(over)
    return figs


def test_hand_sum_parts_by_hand():
    figs = _figures(hbt_xq5_cbe=3e-15,          # base on Q, emitter tl at AC ground
                    hbt_xq5_cbc=0.5e-15,        # Q to Q_N: twice
                    hbt_xq6_cbcp=1e-15,         # collector Q to substrate
                    hbt_xq3_cbcp=7e-15,         # collector Q_N: not on Q
                    hbt_xl1_cbe=4e-15, model_xl1_cbco=0.5e-15)
    hand = study_rc.hand_sum(latch(), figs)
    assert hand.wiring == pytest.approx(4.5e-15)
    assert hand.hbt == pytest.approx(3e-15 + 1e-15 + 1e-15)
    assert hand.load == pytest.approx(4.5e-15)
    assert hand.rppd == pytest.approx(0.2672e-15)
    assert hand.total == pytest.approx(4.5e-15 + 5e-15 + 4.5e-15 + 0.2672e-15)


def test_hand_sum_refuses_a_missing_or_garbled_figure():
    figs = _figures()
    del figs["hbt_xq4_cbcp"]
    with pytest.raises(GobiError, match="no figure hbt_xq4_cbcp"):
        study_rc.hand_sum(latch(), figs)
    with pytest.raises(GobiError, match="not a finite number"):
        study_rc.hand_sum(latch(), _figures(hbt_xq6_cbe=float("inf")))


def test_rppd_end_by_hand():
    # 90 aF/um^2 x 1.73 um^2 + 25 aF/um x 4.46 um
    assert study_rc.rppd_end(1.73e-12, 4.46e-6, 9e-17, 2.5e-17) == pytest.approx(0.2672e-15)
    with pytest.raises(GobiError):
        study_rc.rppd_end(0.0, 4.46e-6, 9e-17, 2.5e-17)


# knee voltage

def test_knee_of_an_ideal_pair_is_two_vt():
    v = np.array([-2e-3, -1e-3, 0.0, 1e-3, 2e-3])
    i1 = 250e-6
    i = i1 * np.tanh(v / (2 * VT27))
    v_k, slope, got_i1 = study_rc.knee_voltage(v, i, np.full(5, i1))
    assert v_k == pytest.approx(2 * VT27, rel=1e-3)
    assert got_i1 == i1 and slope == pytest.approx(i1 / (2 * VT27), rel=1e-3)


def test_knee_by_eq_1():
    assert study_rc.knee_hand(250e-6, 27.0, 1.0, 0.0, 0.0, 27.0) == pytest.approx(2 * VT27)
    assert study_rc.knee_hand(250e-6, 27.0, 1.018, 28.52, -0.42, 27.0) == pytest.approx(
        2 * 1.018 * VT27 + 250e-6 * 28.52)
    # RE(T) = RE (T/Tnom)^XRE at 85 C
    t = (85 + 273.15) / 300.15
    assert study_rc.knee_hand(250e-6, 85.0, 1.0, 28.52, -0.42, 27.0) == pytest.approx(
        2 * VT27 * t + 250e-6 * 28.52 * t ** -0.42)


@pytest.mark.parametrize("v, i, s, words", [
    ([-1e-3, 0, 1e-3], [-1e-6, 0, 1e-6], [2e-4, 2e-4], "differ in length"),
    ([1e-3, 0, -1e-3], [1e-6, 0, -1e-6], [2e-4] * 3, "does not rise"),
    ([0, 1e-3, 2e-3], [0, 1e-6, 2e-6], [2e-4] * 3, "no point at 0 V"),
    ([-1e-3, 0, 1e-3], [1e-6, 0, -1e-6], [2e-4] * 3, "slope at 0 is not positive"),
    ([-1e-3, 0, 1e-3], [-1e-6, 0, 1e-6], [0, 0, 0], "no current"),
    ([-1e-3, 0, 1e-3], [-1e-6, float("nan"), 1e-6], [2e-4] * 3, "not finite"),
])
def test_knee_refuses(v, i, s, words):
    with pytest.raises(GobiError, match=words):
        study_rc.knee_voltage(v, i, s)


# clock window and the worst-case step

def _trapezoid(t, up, down, edge=4e-12, top=250e-6):
    rise = np.clip((t - (up - edge / 2)) / edge, 0, 1)
    fall = np.clip(((down + edge / 2) - t) / edge, 0, 1)
    return top * np.minimum(rise, fall)


def test_tracking_window_by_hand():
    t = np.linspace(0, 200e-12, 2001)
    i = _trapezoid(t, 60e-12, 105e-12)
    on, off = study_rc.tracking_window(t, i, 250e-6, 40e-12, 150e-12)
    assert on == pytest.approx(60e-12, abs=1e-15) and off == pytest.approx(105e-12, abs=1e-15)
    assert 2 * (off - on) == pytest.approx(90e-12, abs=1e-15)


def test_tracking_window_refuses_two_intervals_or_a_cut_one():
    t = np.linspace(0, 300e-12, 3001)
    i = _trapezoid(t, 60e-12, 105e-12) + _trapezoid(t, 160e-12, 205e-12)
    with pytest.raises(GobiError, match="2 times up"):
        study_rc.tracking_window(t, i, 250e-6, 40e-12, 250e-12)
    with pytest.raises(GobiError, match="not once each in order"):
        study_rc.tracking_window(t, i, 250e-6, 80e-12, 150e-12)
    with pytest.raises(GobiError, match="not inside the run"):
        study_rc.tracking_window(t, i, 250e-6, 80e-12, 400e-12)


def _step_run(sign=1.0):
    t = np.linspace(0, 200e-12, 4001)
    ck = np.where((t >= 50e-12) & (t < 100e-12), 0.25, -0.25) * sign
    ck = np.convolve(ck, np.ones(11) / 11, mode="same")
    i1 = _trapezoid(t, 52e-12, 97e-12)
    v = 0.2 - 2e9 * np.clip(t - 50e-12, 0, None)   # falls 2 mV/ps from t = 50 ps
    return t, v, ck, i1


def test_worst_case_step_by_hand():
    t, v, ck, i1 = _step_run()
    step = study_rc.worst_case_step(t, v, ck, i1, 250e-6, 50e-12, 100e-12)
    assert step.t_track == pytest.approx(50e-12, abs=0.1e-12)
    assert step.v_start == pytest.approx(0.2 - 2e9 * 2e-12, abs=1e-6)
    assert step.v_end == pytest.approx(0.2 - 2e9 * 47e-12, abs=1e-6)
    assert step.v_stored == pytest.approx(0.2 - 2e9 * 75e-12, abs=2e-4)
    assert step.t_clk == pytest.approx(90e-12, abs=1e-15)


def test_worst_case_step_refuses_an_inverted_clock_or_a_short_run():
    t, v, ck, i1 = _step_run(sign=-1.0)
    with pytest.raises(GobiError, match="clock rises within T/4"):
        study_rc.worst_case_step(t, v, ck, i1, 250e-6, 50e-12, 100e-12)
    t, v, ck, i1 = _step_run()
    keep = t <= 110e-12
    with pytest.raises(GobiError, match="before the latching phase's middle"):
        study_rc.worst_case_step(t[keep], v[keep], ck[keep], i1[keep], 250e-6, 50e-12, 100e-12)


# largest load with the right sign

@pytest.mark.parametrize("points", [
    [(1.0, 700.0, -1e-3), (1.25, 900.0, -0.5e-3), (1.5, 1100.0, 1e-3)],
    [(1.5, 1100.0, 1e-3), (1.25, 900.0, -0.5e-3), (1.0, 700.0, -1e-3)],
])
def test_largest_right_in_both_orders(points):
    assert study_rc.largest_right(points) == (1.25, 900.0)


def test_largest_right_just_past_zero():
    assert study_rc.largest_right([(1.0, 700.0, -1e-9), (1.25, 900.0, 0.0)]) == (1.0, 700.0)
    assert study_rc.largest_right([(1.0, 700.0, 1e-9)]) is None


def test_largest_right_refuses_garbled_points():
    with pytest.raises(GobiError, match="no sweep points"):
        study_rc.largest_right([])
    with pytest.raises(GobiError):
        study_rc.largest_right([(1.0, 700.0, float("nan"))])


# the bound from the measured inputs

def test_bound_from_the_drawn_latch_inputs_by_hand():
    # gobi_rlatch_1 at tt (study_rc.tt): T_clk 90.03 ps, V_K 62.54 mV, C 28.50 fF
    rc = (90.0334e-12 / 2) / math.log(62.5417e-3 / 15.5e-3 + 1)
    assert study.rc_bound(90.0334e-12, 31e-3, 62.5417e-3) == pytest.approx(rc)
    assert study.r_max(28.4969e-15, 90.0334e-12, 31e-3, 62.5417e-3) == pytest.approx(977.3, abs=0.1)


# run logs and the page

@pytest.mark.parametrize("case, words", [("twice.log", "printed twice"),
                                         ("garbled.log", "not a figure line"),
                                         ("nan.log", "not finite")])
def test_bad_logs_are_refused(case, words):
    with pytest.raises(GobiError, match=words):
        study_rc.read_printed(CASES / case)


def test_reads_a_log():
    assert study_rc.read_printed(CASES / "command.log") == {"c_track_ff": 28.4969,
                                                            "r_load_ohm": 737.991}


def test_missing_run_is_refused(tmp_path):
    with pytest.raises(GobiError, match="no run of bench study_rc at tt"):
        study_rc.regions(tmp_path, study_rc.KEYS)


def _fake_runs(tmp_path, drop=None):
    names = ["c_track_ff", "c_track_10g_ff", "c_hand_wiring_ff", "c_hand_hbt_ff",
             "c_hand_load_ff", "c_hand_rppd_ff", "c_hand_ff", "c_hand_err_pct", "i1_track_ua",
             "v_k_mv", "v_k_hand_mv", "t_clk_ps", "t_clk_hand_ps", "rc_max_ps", "r_max_ohm",
             "r_load_ohm", "g_track_ms", "right_count", "right_r_max_ohm", "right_factor_max",
             "stored_count", "stored_r_max_ohm", "stored_factor_max"]
    for f in study_rc.FACTORS:
        names += [n.format(study_rc._tag(f)) for n in ("r_{}_ohm", "vout0_{}_mv", "vout_{}_mv",
                                                       "vstored_{}_mv")]
    for bench_name, _ in study_rc.R_BENCHES:
        for corner in study_rc.CORNERS:
            d = tmp_path / f"{bench_name}.{corner}" / "spec" / bench_name / corner
            d.mkdir(parents=True)
            lines = [f"{n} = {i + 1}" for i, n in enumerate(names) if n != drop]
            (d / "command.log").write_text("\n".join(lines) + "\n")


def test_tables_from_runs(tmp_path):
    _fake_runs(tmp_path)
    got = study_rc.regions(tmp_path, study_rc.KEYS)
    assert set(got) == set(study_rc.KEYS)
    c = got["rc_drawn_c"].splitlines()
    assert len(c) == 2 + 4 and c[2].startswith("| gobi_rlatch_1 | tt | 1.00 | 2.00 |")
    assert got["rc_drawn_sweep"].splitlines()[0].endswith("| 2.5 x |")
    assert len(got["rc_drawn_sweep"].splitlines()) == 2 + 4 * 4


def test_a_figure_missing_from_a_run_is_refused(tmp_path):
    _fake_runs(tmp_path, drop="v_k_hand_mv")
    with pytest.raises(GobiError, match="printed no v_k_hand_mv"):
        study_rc.regions(tmp_path, study_rc.KEYS)


def test_page_without_the_marks_is_refused(tmp_path):
    regions = study_rc.regions(tmp_path, ["rc_paper"])
    with pytest.raises(docgen.DocGenError, match="tables with no mark: rc_drawn_c"):
        docgen.fill("<!-- generated: rc_paper -->\n<!-- end generated: rc_paper -->\n",
                    {"rc_paper": "", **regions}, generator="g", run="r")
