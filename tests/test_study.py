"""gobi_slice.study: the latch study's method (architecture Section 8, steps 1 to 4).

Hand figures are worked in the comments. The end-to-end case runs ngspice on
tests/cases/study/ideal_latch.sp (an ideal behavioural latch, no kit models) in a tmp
dir: ngspice must be on PATH; without it that test fails, it does not skip.
"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gobi_slice import GobiError
from gobi_slice.study import (assess, coherent, correlate, offset_grid, pattern,
                              phase_order, r_max, rc_bound, read_waveform, reorder, store,
                              storing_times, worst_case_vout)

CASES = Path(__file__).parent / "cases" / "study"
REPO = Path(__file__).parent.parent

# The paper's inputs to eq. (16), Section III.A.
PAPER = dict(c=20e-15, v_lsb=30e-3, v_k=70e-3, t_clk=78e-12)
I1 = 300e-6


# --------------------------------------------------------------------------- RC bound

def test_rc_bound_on_the_papers_inputs():
    # ln(70/15 + 1) = ln(5.6667) = 1.73460; 39 ps / 1.73460 = 22.484 ps; / 20 fF = 1124.2 Ohm
    assert rc_bound(PAPER["t_clk"], PAPER["v_lsb"], PAPER["v_k"]) == \
        pytest.approx(22.484e-12, rel=1e-4)
    r = r_max(**PAPER)
    assert r == pytest.approx(1.12e3, rel=0.01)
    assert r == pytest.approx(1124.2, abs=0.1)


def test_worst_case_waveform_changes_sign_at_the_bound():
    r = r_max(**PAPER)
    half = PAPER["t_clk"] / 2
    args = dict(c=PAPER["c"], i1=I1, v_lsb=PAPER["v_lsb"], v_k=PAPER["v_k"])
    inside = worst_case_vout(half, r * 0.999, **args)
    past = worst_case_vout(half, r * 1.001, **args)
    assert inside < 0.0 < past
    # At the bound itself v_out(T_clk/2) is 0 to rounding (I_1 R = 0.337 V).
    assert abs(worst_case_vout(half, r, **args)) < 1e-12
    # eq. (13): v_out(0) = I_1 R
    assert worst_case_vout(0.0, 1e3, **args) == pytest.approx(0.3)


def test_worst_case_waveform_hand_value_and_array():
    # R = 1.1 kOhm (the paper's rounded bound): RC = 22 ps, x = 39/22 = 1.772727,
    # e^-x = 0.169886; a = 15/70 = 0.214286; v = 0.33 V x (1.214286 x 0.169886 - 0.214286)
    # = 0.33 V x (-0.0080163) = -2.645 mV
    args = dict(r=1.1e3, c=20e-15, i1=I1, v_lsb=30e-3, v_k=70e-3)
    assert worst_case_vout(39e-12, **args) == pytest.approx(-2.645e-3, rel=1e-3)
    # t -> infinity: i_C3,4 R = -(15 mV)(300 uA / 70 mV)(1.1 kOhm) = -70.71 mV
    v = worst_case_vout(np.array([0.0, 39e-12, 1e-9]), **args)
    assert v.shape == (3,) and v[0] == pytest.approx(0.33)
    assert v[2] == pytest.approx(-0.0707143, rel=1e-4)
    assert v[0] > v[1] > v[2]


@pytest.mark.parametrize("bad", [0.0, -1e-15, math.nan, math.inf, None, "20f", True])
def test_rc_bound_refuses_bad_inputs(bad):
    with pytest.raises(GobiError):
        r_max(bad, 78e-12, 30e-3, 70e-3)
    with pytest.raises(GobiError):
        rc_bound(78e-12, bad, 70e-3)
    with pytest.raises(GobiError):
        worst_case_vout(39e-12, 1e3, 20e-15, bad, 30e-3, 70e-3)


def test_worst_case_waveform_refuses_negative_or_empty_time():
    args = dict(r=1e3, c=20e-15, i1=I1, v_lsb=30e-3, v_k=70e-3)
    for t in (-1e-12, [0.0, -1e-12], [], math.nan):
        with pytest.raises(GobiError):
            worst_case_vout(t, **args)


# ------------------------------------------------------------------ coherent sampling

def test_coherent_plan():
    # 10 GHz, N = 64, M = 31: f_sig = 31/64 x 10 GHz = 4.84375 GHz, T_sim = 6.4 ns
    p = coherent(10e9, 64, 31)
    assert (p.n, p.m) == (64, 31)
    assert p.f_sig == pytest.approx(4.84375e9)
    assert p.t_sim == pytest.approx(6.4e-9)
    assert p.t_clk == pytest.approx(100e-12)
    assert p.n / p.f_clk == pytest.approx(p.m / p.f_sig)


@pytest.mark.parametrize("n, m", [(64, 32), (64, 2), (15, 9), (16, 16)])
def test_coherent_refuses_not_mutually_prime(n, m):
    with pytest.raises(GobiError, match="mutually prime"):
        coherent(10e9, n, m)


@pytest.mark.parametrize("n, m", [(0, 1), (-8, 3), (8, 0), (8, -3), (8.0, 3), (8, 3.0),
                                  ("8", 3), (True, 1), (None, 3), (1, 1)])
def test_coherent_refuses_not_positive_integers(n, m):
    with pytest.raises(GobiError):
        coherent(10e9, n, m)


@pytest.mark.parametrize("f", [0.0, -10e9, math.nan, math.inf, None])
def test_coherent_refuses_bad_clock(f):
    with pytest.raises(GobiError):
        coherent(f, 16, 7)


# -------------------------------------------------------------------------- storing

# A triangle through (0, 0) (100 ps, 1) (200 ps, 0) (300 ps, -1) (400 ps, 0) (500 ps, 1) V.
TRI_T = np.array([0, 100, 200, 300, 400, 500]) * 1e-12
TRI_V = np.array([0.0, 1.0, 0.0, -1.0, 0.0, 1.0])
T_CLK = 100e-12


def test_storing_times_mid_latch():
    # CK rises at 50 ps: tracks 50 .. 100 ps, latches 100 .. 150 ps (middle 125 ps), ...
    ts = storing_times(T_CLK, 4, 50e-12)
    assert ts == pytest.approx(np.array([125, 225, 325, 425]) * 1e-12)
    # a latch clocked the other way round latches 50 .. 100 ps (middle 75 ps)
    ts = storing_times(T_CLK, 4, 50e-12, latch_on="ck_high")
    assert ts == pytest.approx(np.array([75, 175, 275, 375]) * 1e-12)


@pytest.mark.parametrize("offset, want", [
    (0.0, [0.75, -0.25, -0.75, 0.25]),          # 125 225 325 425 ps
    (+20e-12, [0.55, -0.45, -0.55, 0.45]),      # 145 245 345 445 ps
    (-20e-12, [0.95, -0.05, -0.95, 0.05]),      # 105 205 305 405 ps
    (-25e-12, [1.0, 0.0, -1.0, 0.0]),           # -T_clk/4: 100 200 300 400 ps, the CK fall
])
def test_store_on_a_triangle(offset, want):
    got = store(TRI_T, TRI_V, T_CLK, 4, 50e-12, offset)
    assert got == pytest.approx(want, abs=1e-12)


def test_store_latching_while_ck_high():
    # 75 175 275 375 ps
    got = store(TRI_T, TRI_V, T_CLK, 4, 50e-12, 0.0, latch_on="ck_high")
    assert got == pytest.approx([0.75, 0.25, -0.75, -0.25], abs=1e-12)


def test_store_on_a_sine():
    # v = sin(2 pi t / 400 ps) on a 0.1 ps grid: at 125, 225, 325, 425 ps the phase is
    # 112.5, 202.5, 292.5, 382.5 degrees: sin = 0.92388, -0.38268, -0.92388, 0.38268;
    # +10 ps: 121.5 .. degrees: 0.85264, -0.52250, -0.85264, 0.52250;
    # -10 ps: 103.5 .. degrees: 0.97237, -0.23345, -0.97237, 0.23345.
    t = np.arange(0, 5001) * 0.1e-12
    v = np.sin(2 * np.pi * t / 400e-12)
    for off, want in ((0.0, [0.92388, -0.38268, -0.92388, 0.38268]),
                      (+10e-12, [0.85264, -0.52250, -0.85264, 0.52250]),
                      (-10e-12, [0.97237, -0.23345, -0.97237, 0.23345])):
        assert store(t, v, T_CLK, 4, 50e-12, off) == pytest.approx(want, abs=2e-5)


def test_store_just_inside_and_just_past_the_waveform():
    # N = 4, T_clk = 100 ps: the last store is at t_rise + 375 ps + offset.
    store(TRI_T, TRI_V, T_CLK, 4, 105e-12, 20e-12)              # 500 ps: the last point
    with pytest.raises(GobiError, match="outside the waveform"):
        store(TRI_T, TRI_V, T_CLK, 4, 106e-12, 20e-12)          # 501 ps
    store(TRI_T, TRI_V, T_CLK, 4, -75e-12, 0.0)                 # first store at 0 ps
    with pytest.raises(GobiError, match="outside the waveform"):
        store(TRI_T, TRI_V, T_CLK, 4, -76e-12, 0.0)             # -1 ps
    with pytest.raises(GobiError, match="outside the waveform"):
        store(TRI_T, TRI_V, T_CLK, 4, 130e-12, 0.0)             # 555 ps


def test_store_refuses_offsets_past_a_quarter_period():
    store(TRI_T, TRI_V, T_CLK, 4, 50e-12, 25e-12)               # +T_clk/4: the CK rise
    for off in (25.01e-12, -25.01e-12, 40e-12):
        with pytest.raises(GobiError, match="T_clk/4"):
            store(TRI_T, TRI_V, T_CLK, 4, 50e-12, off)


@pytest.mark.parametrize("time, v", [
    ([], []), (None, TRI_V), (TRI_T, None), (TRI_T, TRI_V[:-1]), (TRI_T[:1], TRI_V[:1]),
    (TRI_T[::-1], TRI_V), (np.where(TRI_T == 2e-10, np.nan, TRI_T), TRI_V),
    (TRI_T, np.where(TRI_V == 1.0, np.inf, TRI_V)), (np.vstack([TRI_T, TRI_T]), TRI_V),
    (["0", "x", "1", "2", "3", "4"], TRI_V),
])
def test_store_refuses_garbled_waveforms(time, v):
    with pytest.raises(GobiError):
        store(time, v, T_CLK, 2, 50e-12)


def test_store_refuses_unknown_latching_phase():
    with pytest.raises(GobiError, match="latch_on"):
        store(TRI_T, TRI_V, T_CLK, 2, 50e-12, latch_on="rising")


# -------------------------------------------------------------------------- reorder

def test_reorder_n7_m3():
    # sample n at phase 3n mod 7: 0 3 6 2 5 1 4 (n = 0 .. 6); phase order j = 0 .. 6
    # takes n = 0 5 3 1 6 4 2
    assert list(phase_order(7, 3)) == [0, 5, 3, 1, 6, 4, 2]
    assert list(reorder([10, 11, 12, 13, 14, 15, 16], 3)) == [10, 15, 13, 11, 16, 14, 12]


def test_reorder_n8_m3():
    # 3n mod 8: 0 3 6 1 4 7 2 5 -> phase order takes n = 0 3 6 1 4 7 2 5
    assert list(phase_order(8, 3)) == [0, 3, 6, 1, 4, 7, 2, 5]


def test_reorder_gives_one_signal_period():
    # coherent samples of a sine: reordered they are one period at phase steps 1/N
    p = coherent(10e9, 16, 7)
    t = 37e-12 + np.arange(p.n) * p.t_clk
    phi0 = p.f_sig * 37e-12
    y = reorder(np.sin(2 * np.pi * p.f_sig * t), p.m)
    assert y == pytest.approx(np.sin(2 * np.pi * (phi0 + np.arange(16) / 16)), abs=1e-12)


@pytest.mark.parametrize("samples, m", [([1, 2, 3, 4], 2), ([], 3), ([1.0, math.nan], 1),
                                        ([1, 2, 3], 0), ([1, 2, 3], 1.5)])
def test_reorder_refuses_bad_inputs(samples, m):
    with pytest.raises(GobiError):
        reorder(samples, m)


# ------------------------------------------------------------------------- correlate

V_S = 0.3


def test_ideal_pattern_returns_one():
    for n in (2, 8, 64):
        c = correlate(V_S * pattern(n), V_S)
        assert c.peak_norm == pytest.approx(1.0)
        assert c.m_peak == n                         # zero rotation: m = N (and 2N)
        assert list(c.lags) == list(range(1, 2 * n + 1))


def test_ideal_pattern_rotated_returns_one_circular():
    # output rotated by k: the pattern meets it again at m = k (and N + k)
    for k in (1, 3, 5):
        c = correlate(np.roll(V_S * pattern(8), k), V_S)
        assert c.peak_norm == pytest.approx(1.0) and c.m_peak == k


@pytest.mark.parametrize("flip", [0, 1, 3, 4, 6, 7])
def test_one_flipped_sign(flip):
    # N = 8: at m = N seven samples agree and one is against: (7 - 1) / 8 = (N - 2)/N = 0.75;
    # every other rotation loses 4 per step and gains at most 2 back: <= 6/8.
    y = V_S * pattern(8)
    y[flip] = -y[flip]
    c = correlate(y, V_S)
    assert c.peak_norm == pytest.approx(0.75)
    c64 = correlate(np.where(np.arange(64) == 20, -1, 1) * V_S * pattern(64), V_S)
    assert c64.peak_norm == pytest.approx(62 / 64)


def test_half_height_and_metastable_samples():
    # all at V_S/2 -> 0.5; two samples at 0 V (metastable) in N = 8 -> (8 - 2)/8 = 0.75
    assert correlate(0.5 * V_S * pattern(8), V_S).peak_norm == pytest.approx(0.5)
    y = V_S * pattern(8)
    y[[2, 6]] = 0.0
    assert correlate(y, V_S).peak_norm == pytest.approx(0.75)


def test_peak_is_the_greatest_in_either_order():
    # y = V_S (a p + b roll(p, N/4)), N = 8: c(m) = V_S (a T(m - N) + b T(m - 2)), T the
    # circular autocorrelation of p (8 at a shift of 0, 4 less per step, period 8), so
    # T(+-2) = 0: c(8) = 8 a V_S and c(2) = 8 b V_S, the two local peaks.
    # a = 1, b = 0.5: greatest at the later lag (8); a = 0.5, b = 1: at the earlier (2).
    p = pattern(8)
    big_late = correlate(V_S * (1.0 * p + 0.5 * np.roll(p, 2)), V_S)
    big_early = correlate(V_S * (0.5 * p + 1.0 * np.roll(p, 2)), V_S)
    assert big_late.m_peak == 8 and big_late.peak_norm == pytest.approx(1.0)
    assert big_late.values[2 - 1] == pytest.approx(0.5 * 8 * V_S)
    assert big_early.m_peak == 2 and big_early.peak_norm == pytest.approx(1.0)
    assert big_early.values[8 - 1] == pytest.approx(0.5 * 8 * V_S)


def test_circular_does_not_see_a_global_inversion_linear_does():
    # An inverted output is the pattern moved by half a period: circular peak 1 at m = N/2;
    # linear: at m = N/2 only N/2 samples overlap, all agreeing: 0.5.
    y = -V_S * pattern(8)
    c = correlate(y, V_S)
    assert c.peak_norm == pytest.approx(1.0) and c.m_peak == 4
    lin = correlate(y, V_S, mode="linear")
    assert lin.peak_norm == pytest.approx(0.5) and lin.m_peak == 4


def test_linear_form():
    # 2N - 1 lags; m = 1: pattern's last (-1) x output's first (+V_S) = -V_S;
    # m = 2N - 1: pattern's first (+1) x output's last (-V_S) = -V_S; m = N: N V_S.
    c = correlate(V_S * pattern(8), V_S, mode="linear")
    assert list(c.lags) == list(range(1, 16))
    assert c.values[0] == pytest.approx(-V_S) and c.values[-1] == pytest.approx(-V_S)
    assert c.m_peak == 8 and c.peak_norm == pytest.approx(1.0)
    # rotated by one sample: the best full-height overlap is N - 1 samples: 7/8 at m = 9
    r = correlate(np.roll(V_S * pattern(8), 1), V_S, mode="linear")
    assert r.peak_norm == pytest.approx(7 / 8) and r.m_peak == 9


def test_circular_is_linear_plus_its_wrapped_part():
    # c(m) = c_lin(m) + c_lin(m + N) for m < N, c(N) = c_lin(N), c(m) = c_lin(m) + c_lin(m - N)
    # for N < m < 2N, c(2N) = c(N)
    rng = np.random.default_rng(1)
    n = 10
    y = rng.normal(size=n)
    c = correlate(y, 1.0).values
    cl = correlate(y, 1.0, mode="linear")
    lin = dict(zip(cl.lags.tolist(), cl.values.tolist()))
    for m in range(1, 2 * n + 1):
        want = lin.get(m, 0.0) + lin.get(m + n, 0.0) + lin.get(m - n, 0.0)
        if m == 2 * n:
            want = lin[n]
        assert c[m - 1] == pytest.approx(want)


@pytest.mark.parametrize("y, v_s, mode", [
    (V_S * np.ones(7), V_S, "circular"),         # N odd: no N/2 ones
    (V_S * np.ones(7), V_S, "linear"),
    ([], V_S, "circular"), (None, V_S, "circular"), ([0.3, math.nan], V_S, "circular"),
    (V_S * pattern(8), 0.0, "circular"), (V_S * pattern(8), -0.3, "circular"),
    (V_S * pattern(8), V_S, "full"), (np.ones((2, 4)), V_S, "circular"),
])
def test_correlate_refuses_bad_inputs(y, v_s, mode):
    with pytest.raises(GobiError):
        correlate(y, v_s, mode)


# ----------------------------------------------------------------- steps 2 to 4 at once

def test_offset_grid():
    assert offset_grid(100e-12, 5) == pytest.approx(np.array([-25, -12.5, 0, 12.5, 25]) * 1e-12)
    assert list(offset_grid(100e-12, 1)) == [0.0]
    with pytest.raises(GobiError):
        offset_grid(100e-12, 0)


def test_assess_refuses_odd_n_before_storing():
    with pytest.raises(GobiError, match="odd"):
        assess(TRI_T, TRI_V, coherent(10e9, 3, 1), 0.0, V_S, [0.0])


def test_assess_refuses_missing_offsets_and_plan():
    p = coherent(10e9, 4, 1)
    with pytest.raises(GobiError):
        assess(TRI_T, TRI_V, p, 0.0, V_S, [])
    with pytest.raises(GobiError):
        assess(TRI_T, TRI_V, (10e9, 4, 1), 0.0, V_S, [0.0])


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    """Run ideal_latch.sp once; returns its raw file."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    work = tmp_path_factory.mktemp("study")
    shutil.copy(CASES / "ideal_latch.sp", work)
    run = subprocess.run(["ngspice", "-b", "ideal_latch.sp"], cwd=work, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0 and (work / "ideal_latch.raw").is_file(), \
        run.stdout + run.stderr
    return work / "ideal_latch.raw"


def test_ideal_latch_through_ngspice(ideal):
    # see the deck: N = 16, M = 7, CK rises at 100 ps; every stored value is +-0.3 V and the
    # reordered samples are the pattern itself (+ for 8, then - for 8): 1 at m = N = 16.
    t, v = read_waveform(ideal, "q", "q_n")
    plan = coherent(10e9, 16, 7)
    res = assess(t, v, plan, 100e-12, V_S, [-25e-12, -20e-12, 0.0, 20e-12])
    for a in res:
        assert a.reordered == pytest.approx(V_S * pattern(16), abs=1e-9)
        assert a.correlation.peak_norm == pytest.approx(1.0)
        assert a.correlation.m_peak == 16
    # the inverted pair: same peak (circular) half a period away; linear halves it
    t, v = read_waveform(ideal, "qi", "qi_n")
    a = assess(t, v, plan, 100e-12, V_S, [0.0])[0]
    assert a.correlation.peak_norm == pytest.approx(1.0) and a.correlation.m_peak == 8
    a = assess(t, v, plan, 100e-12, V_S, [0.0], mode="linear")[0]
    assert a.correlation.peak_norm == pytest.approx(0.5)
    # the run is 1.75 ns long: the last store is at t_rise + 15 x 100 ps + 75 ps + offset;
    # a first counted CK rise at 180 ps puts it at 1.755 ns, past the end
    with pytest.raises(GobiError, match="outside the waveform"):
        assess(t, v, plan, 180e-12, V_S, [0.0])


def test_ideal_latch_command_line(ideal):
    out = cli("assess", "--raw", ideal, "--node", "q", "--node-n", "q_n", "--f-clk", "10g",
              "--n", 16, "--m", 7, "--t-rise", "100p", "--v-s", 0.3, "--offsets-ps", -20, 0, 20)
    assert out.returncode == 0, out.stderr
    assert out.stdout.splitlines()[-1] == "peak_norm_min = 1.00000"


# ------------------------------------------------------------------------ raw files

def test_read_waveform_differential():
    t, v = read_waveform(CASES / "short_tran.raw.txt", "q", "v(q_n)")
    assert list(t) == pytest.approx(list(TRI_T))
    assert list(v) == pytest.approx(list(TRI_V))
    t, v = read_waveform(CASES / "short_tran.raw.txt", "q")
    assert list(v) == pytest.approx([1.0, 1.5, 1.0, 0.5, 1.0, 1.5])


@pytest.mark.parametrize("name, node, match", [
    ("op_only.raw.txt", "q", "no transient plot"),
    ("two_tran.raw.txt", "q", "2 transient plots"),
    ("short_tran.raw.txt", "qx", "no node"),
    ("missing.raw.txt", "q", "cannot read"),
])
def test_read_waveform_refuses(name, node, match):
    with pytest.raises(GobiError, match=match):
        read_waveform(CASES / name, node, "q_n")


# --------------------------------------------------------------------- command line

def cli(*args):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "gobi_slice.study", *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=60)


def test_cli_rc():
    out = cli("rc", "--c", "20f", "--v-lsb", "30m", "--v-k", "70m", "--t-clk", "78p",
              "--i1", "300u", "--r", "1.1k")
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    assert lines[:3] == ["rc_max_ps = 22.4836", "r_max_ohm = 1124.18", "vout_half_mv = -2.6453"]


def test_cli_coherent_and_errors():
    out = cli("coherent", "--f-clk", "10g", "--n", 64, "--m", 31)
    assert out.stdout == "f_sig_ghz = 4.84375\nt_sim_ns = 6.4\n"
    bad = cli("coherent", "--f-clk", "10g", "--n", 64, "--m", 32)
    assert bad.returncode == 1 and bad.stdout == "" and "mutually prime" in bad.stderr
    bad = cli("rc", "--c", "20x", "--v-lsb", "30m", "--v-k", "70m", "--t-clk", "78p")
    assert bad.returncode == 1 and bad.stdout == "" and "study: ERROR" in bad.stderr
    bad = cli("rc", "--c", "0", "--v-lsb", "30m", "--v-k", "70m", "--t-clk", "78p")
    assert bad.returncode == 1 and bad.stdout == ""
