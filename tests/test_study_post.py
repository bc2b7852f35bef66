"""gobi_slice.study post: the study benches' script (lag check, figures, refusals)."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gobi_slice import GobiError
from gobi_slice.study import (Correlation, clock_edges, coherent, correlate, expected_lag,
                              lag_peak, lag_window, pattern, read_waveform, store)

CASES = Path(__file__).parent / "cases" / "study"
REPO = Path(__file__).parent.parent
SIM = REPO / "build" / "sim"
V_S = 0.3
N = 64


def cli(*args, cwd=None):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "gobi_slice.study", *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=120, cwd=cwd)


def figures(text):
    out = {}
    for line in text.splitlines():
        m = re.match(r"^([A-Za-z_]\w*) = (\S+)$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def rotated(k, sign=1.0):
    """V_S p rotated by k samples: the circular peak at m = k (docs/study.md)."""
    return correlate(sign * V_S * np.roll(pattern(N), k), V_S)


# ------------------------------------------------------------------- the lag check

def test_window_is_an_eighth_of_n():
    assert lag_window(64) == 8 and lag_window(16) == 2


def test_aligned_gives_one():
    c = rotated(0)
    assert c.m_peak == N
    assert lag_peak(c, V_S, N, 8) == (pytest.approx(1.0), N)


def test_inverted_throughout_gives_minus_one():
    # the plain circular peak is 1 here (at m = N/2); the signed figure is -1 at m = N
    c = rotated(0, -1.0)
    assert c.peak_norm == pytest.approx(1.0) and c.m_peak == N // 2
    assert lag_peak(c, V_S, N, 8) == (pytest.approx(-1.0), N)
    # inverted and late by 5 lags: still -1
    assert lag_peak(rotated(5, -1.0), V_S, N, 8) == (pytest.approx(-1.0), 5)


@pytest.mark.parametrize("k, m", [(5, 5), (-5, 59), (8, 8), (-8, 56)])
def test_rotated_within_the_window_gives_one(k, m):
    assert lag_peak(rotated(k), V_S, N, 8) == (pytest.approx(1.0), m)


@pytest.mark.parametrize("k, m", [(9, 8), (-9, 56)])
def test_just_past_the_window(k, m):
    # one lag from the peak the two rectangles differ in 2 of 64 samples each way:
    # c = V_S (N - 4), so (64 - 4)/64 = 0.9375, at the window's edge
    assert lag_peak(rotated(k), V_S, N, 8) == (pytest.approx(60 / 64), m)


def test_a_quarter_period_off_ties_to_the_positive_value():
    # k = 16: 0.5 at m = 8 and -0.5 at m = 56, equally far; the positive one is taken
    assert lag_peak(rotated(16), V_S, N, 8) == (pytest.approx(0.5), 8)
    # k = 17: the inverted peak (m = 49) is 7 lags past the window's edge at m = 56 and the
    # peak 9 lags past the edge at m = 8, so -(64 - 4 x 7)/64 = -0.5625 is taken
    value, m = lag_peak(rotated(17), V_S, N, 8)
    assert m == 56 and value == pytest.approx(-(64 - 4 * 7) / 64)


def _corr(values):
    v = np.array(values, dtype=float)
    full = np.concatenate([v, v])
    i = int(np.argmax(full))
    return Correlation("circular", np.arange(1, 2 * v.size + 1), full, float(full[i]), i + 1,
                       float(full[i]) / (V_S * v.size))


@pytest.mark.parametrize("first, second, want", [
    (0.5, 0.7, (0.7, 12)), (0.7, 0.5, (0.7, 7)),         # greater |c| at the later or earlier lag
    (-0.8, 0.7, (-0.8, 7)), (0.7, -0.8, (-0.8, 12)),     # a greater negative value wins
])
def test_lag_peak_picks_the_greatest_magnitude_in_both_orders(first, second, want):
    values = np.zeros(16)
    values[6], values[11] = first * V_S * 16, second * V_S * 16   # m = 7 and m = 12
    got = lag_peak(_corr(values), V_S, 9, 3)
    assert got == (pytest.approx(want[0]), want[1])


@pytest.mark.parametrize("window", [16, 17, -1, True, 2.0, None])
def test_lag_window_out_of_range_refused(window):
    with pytest.raises(GobiError, match="window"):
        lag_peak(rotated(0), V_S, N, window)


@pytest.mark.parametrize("m_expected", [0, 65, -1, 1.0])
def test_expected_lag_out_of_range_refused(m_expected):
    with pytest.raises(GobiError):
        lag_peak(rotated(0), V_S, m_expected, 8)


def test_lag_peak_refuses_linear_correlation():
    with pytest.raises(GobiError, match="circular"):
        lag_peak(correlate(V_S * pattern(N), V_S, "linear"), V_S, N, 8)


# ------------------------------------------------------- clock edges, expected lag

T = 100e-12


def test_clock_edges_of_a_clean_clock():
    t = np.arange(0, 1.8e-9, 1e-12)
    ck = 0.1 * np.sign(np.sin(2 * np.pi * t / T + 1e-9))
    t_rise, closes = clock_edges(t, ck, T, 16, 50e-12)
    assert t_rise == pytest.approx(100e-12, abs=1e-12)
    assert closes[0] == pytest.approx(150e-12, abs=1e-12)
    assert closes[-1] == pytest.approx(1650e-12, abs=1e-12)


def test_clock_edges_refuses_a_missing_cycle_and_a_wrong_period():
    t = np.arange(0, 1.8e-9, 1e-12)
    ck = 0.1 * np.sign(np.sin(2 * np.pi * t / T + 1e-9))
    held = ck.copy()
    held[(t > 540e-12) & (t < 660e-12)] = 0.1      # no fall at 550 ps, no rise at 600 ps
    with pytest.raises(GobiError, match="clock cycle 4"):
        clock_edges(t, held, T, 16, 50e-12)
    with pytest.raises(GobiError, match="clock cycle"):
        clock_edges(t, ck, 110e-12, 16, 50e-12)
    with pytest.raises(GobiError, match="no CK rise"):
        clock_edges(t, ck, T, 16, 1.9e-9)


def test_expected_lag_refuses_an_incoherent_input_and_a_zero():
    t = np.arange(0, 1.8e-9, 1e-12)
    closes = 100e-12 + (np.arange(16) + 0.5) * T
    f_sig = 7 / 16 * 10e9
    d = np.sin(2 * np.pi * f_sig * t + np.pi / 2)
    assert 1 <= expected_lag(t, d, closes, 7) <= 16
    with pytest.raises(GobiError, match="not one rectangle"):
        expected_lag(t, np.sin(2 * np.pi * 1.1 * f_sig * t + np.pi / 2), closes, 7)
    zero = d.copy()
    zero[np.abs(t - closes[3]) < 2e-12] = 0.0
    with pytest.raises(GobiError, match="is 0 at closing edge 3"):
        expected_lag(t, zero, closes, 7)


# --------------------------------------------------------- synthetic raw files

def write_raw(path, time, columns):
    names = list(columns)
    lines = ["Title: * gobi_slice.study post test: a synthetic latch",
             "Date: Tue Dec 22 18:56:33  2026", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names) + 1}", f"No. Points: {time.size}",
             "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{i}\tv({n})\tvoltage" for i, n in enumerate(names, 1)]
    lines.append("Values:")
    data = np.column_stack([time] + [columns[n] for n in names])
    for k, row in enumerate(data):
        lines.append(f" {k}\t{row[0]:.15e}")
        lines += [f"\t{x:.15e}" for x in row[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def synthetic(path, invert=False, vbc=0.3, vce=1.0):
    """An ideal latch on N = 16, M = 7, 10 GHz (lead 1: first rise at 100 ps): Q - Q_N is
    0.3 V times the sign of D while CK is high and of D at the last fall while it is low.
    One HBT, xdut.q1, with constant terminal voltages (VBC and VCE as given)."""
    t = np.arange(0, 1.8e-9 + 0.5e-12, 1e-12)
    ck = 0.1 * np.sign(np.sin(2 * np.pi * t / T + 1e-9))
    d = 0.17 * np.sin(2 * np.pi * 7 / 16 * 10e9 * t + np.pi / 2)
    held = np.empty_like(t)
    last = np.sign(d[0])
    for i in range(t.size):
        if ck[i] > 0:
            last = np.sign(d[i])
        held[i] = last
    dq = 0.3 * held * (-1.0 if invert else 1.0)
    c1 = np.full(t.size, 2.0)
    write_raw(path, t, {"q": 1.0 + dq / 2, "qn": 1.0 - dq / 2, "ck": 1.0 + ck / 2,
                        "ckn": 1.0 - ck / 2, "d": 2.0 + d / 2, "dn": 2.0 - d / 2,
                        "xdut.c1": c1, "xdut.b1": c1 + vbc, "xdut.e1": c1 - vce})
    return path


POST = ["post", "--node", "q", "--node-n", "qn", "--ck", "ck", "--ck-n", "ckn", "--d", "d",
        "--d-n", "dn", "--f-clk", "10g", "--n", 16, "--m", 7, "--lead", 1, "--v-s", 0.3,
        "--offset-count", 5]
DUT = ["--netlist", CASES / "post_dut.sp", "--instance", "xdut=post_dut"]


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    work = tmp_path_factory.mktemp("post")
    return {"a": synthetic(work / "a.raw", vbc=0.3, vce=1.2),
            "b": synthetic(work / "b.raw", vbc=0.5, vce=1.0),
            "inv": synthetic(work / "inv.raw", invert=True)}


def test_post_on_a_synthetic_latch(raws):
    out = cli(*POST, "--raw", f"x100={raws['a']}", "--raw", f"xinv={raws['inv']}", *DUT)
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    assert f["peak_x100_off0"] == pytest.approx(1.0) and f["peak_xinv_off0"] == pytest.approx(-1.0)
    assert f["m_expected_x100"] == f["m_taken_x100"] == f["m_peak_x100"]
    # the inverted latch's plain circular peak sits half a period away
    assert abs(f["m_peak_xinv"] - f["m_expected_xinv"]) == 8
    assert [f[f"offset_ps_o{k}"] for k in range(5)] == [-25, -12.5, 0, 12.5, 25]
    assert f["v_s_mv"] == 300 and f["vbc_max_v_x100"] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_post_takes_the_greatest_vce_and_vbc_over_the_runs_in_both_orders(raws, order):
    # a: VBC 0.3, VCE 1.2; b: VBC 0.5, VCE 1.0
    args = [a for tag in order for a in ("--raw", f"x{tag}={raws[tag]}")]
    out = cli(*POST, *args, *DUT)
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    assert f["vbc_max_v"] == pytest.approx(0.5) and f["vce_max_v"] == pytest.approx(1.2)
    assert "* vbc_max_hbt xdut.q1 at" in out.stdout and out.stdout.rstrip().endswith("of xb")


def _refused(out, match):
    assert out.returncode == 1 and out.stdout == "", out.stdout
    assert "study: ERROR" in out.stderr and re.search(match, out.stderr), out.stderr


def test_post_refuses_a_missing_raw_file(raws, tmp_path):
    _refused(cli(*POST, "--raw", f"x100={tmp_path / 'none.raw'}"), "cannot read|no such")


def test_post_refuses_a_scales_raw_missing(raws, tmp_path):
    # three scales present, the fourth's file absent: no figure of any scale is printed
    args = ["--raw", f"x75={raws['a']}", "--raw", f"x100={raws['a']}",
            "--raw", f"x150={raws['b']}", "--raw", f"x200={tmp_path / 'x200.raw'}"]
    _refused(cli(*POST, *args, *DUT), "x200.raw")


def test_post_refuses_a_garbled_raw():
    _refused(cli(*POST, "--raw", f"x100={CASES / 'post_garbled.raw.txt'}"), "point|short|end")


@pytest.mark.parametrize("flag, node", [("--node", "qx"), ("--ck-n", "ckx"), ("--d", "dx")])
def test_post_refuses_a_missing_node(raws, flag, node):
    args = [str(a) for a in POST]
    args[args.index(flag) + 1] = node
    _refused(cli(*args, "--raw", f"x100={raws['a']}"), f"no node '{node}'")


def test_post_refuses_bad_arguments(raws):
    _refused(cli(*[a if a != 5 else 4 for a in POST], "--raw", f"x100={raws['a']}"), "even")
    _refused(cli(*POST, "--raw", f"x100={raws['a']}", "--raw", f"x100={raws['b']}"), "twice")
    _refused(cli(*POST, "--raw", f"x100={raws['a']}", "--netlist", CASES / "post_dut.sp"),
             "go together")
    _refused(cli(*POST, "--raw", f"X1={raws['a']}"), "TAG=RAW")


# ------------------------------------------------------------ the ideal latch

def test_ideal_latch_through_post(tmp_path):
    # tests/cases/study/ideal_latch.sp: CK single-ended 0 .. 1 V (taken at 0.5 V), input
    # `in` about 0 V, first counted rise at 100 ps (lead 1). By the deck's header the
    # reordered samples are the pattern itself: m = N = 16, the figure 1; the inverted pair 1
    # at m = 8 in the circular form and -1 here.
    shutil.copy(CASES / "ideal_latch.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "ideal_latch.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    base = ["post", "--ck", "ck", "--d", "in", "--f-clk", "10g", "--n", 16, "--m", 7,
            "--lead", 1, "--v-s", 0.3, "--offset-count", 5]
    out = cli(*base, "--node", "q", "--node-n", "q_n", "--raw", "x100=ideal_latch.raw",
              cwd=tmp_path)
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    assert f["peak_x100_off0"] == pytest.approx(1.0)
    assert f["m_expected_x100"] == 16 and f["m_peak_x100"] == 16
    # -25 .. +12.5 ps give 1. At +25 ps, the next CK rise, the plain circular peak is
    # 0.73387 at m = 13 (docs/study.md), 3 lags off and past this N's window of 2, so the
    # figure is taken at the window's edge and is lower.
    assert [f[f"peak_x100_o{k}"] for k in range(4)] == [1.0] * 4
    assert 0.5 < f["peak_x100_min"] < 0.73387
    out = cli(*base, "--node", "qi", "--node-n", "qi_n", "--raw", "x100=ideal_latch.raw",
              cwd=tmp_path)
    assert figures(out.stdout)["peak_x100_off0"] == pytest.approx(-1.0)


# ------------------------------------------- the study run: a second measurement

def _study_run(bench, corner):
    sub = SIM / f"{bench}.{corner}" / "spec" / bench / corner
    if not (sub / "run.log").is_file():
        pytest.fail(f"{sub}: no run (make build/sim/{bench}.{corner}/.done)")
    return sub


def test_stored_value_equals_ngspice_meas():
    # The deck has ngspice take store 21 at offset 0, (lead + 21.75) T_clk = 3.175 ns, with
    # `meas tran dq_store_x100 find dq at=...`; the method stores it from the raw file.
    sub = _study_run("study_rlatch", "tt")
    log = (sub / "run.log").read_text()
    meas = float(re.search(r"^dq_store_x100\s*=\s*(\S+)", log, re.M).group(1))
    raw = sub / "study_rlatch_x100.raw"
    t, v = read_waveform(raw, "q", "qn")
    _, ck = read_waveform(raw, "ck", "ckn")
    t_rise, _ = clock_edges(t, ck, 100e-12, 64, 950e-12)
    assert t_rise == pytest.approx(1e-9, abs=0.1e-12)
    stored = store(t, v, 100e-12, 64, t_rise)
    assert abs(meas) > 0.05
    assert stored[21] == pytest.approx(meas, abs=1e-6)


def test_study_tail_current_equals_the_latch_bench():
    # gobi_rlatch_1 at 1x: the same operating point as bench rlatch's (CK high, D high, the
    # same reference and load), whose tail_ua at tt the datasheet gives as 334.8 uA
    log = (_study_run("study_rlatch", "tt") / "run.log").read_text()
    tail = float(re.search(r"^tail_ua_x100\s*=\s*(\S+)", log, re.M).group(1))
    assert tail == pytest.approx(334.8, rel=1e-3)
