"""The figures of bench ef_lp at tt against a hand calculation or a recomputation from its raw file.

The bench runs as sign-off runs it, on the extracted netlists: `signoff sim
signoff/gobi.toml ef_lp --corner tt --out build/ef_lp_figures/pytest`, the tt run at
2.5 V. Its figures are read from run.log and post.log (every `name = number`, in order),
its waveforms from ef_lp.raw (per input set: operating point, then the delay
transient). signoff, ngspice and the kit must be there: without them these tests fail,
they do not skip.

Hand figure of the sinks' rppd (w = 0.5 um, l = 11.2 um, b = 0), from resistors_mod.lib
(res_typ: rsh_rppd 260 Ohm/sq) and r3_cmc: W = 0.5 + 0.006 + 0.006 = 0.512 um,
(1 - df sqrt(dp)) = 0.99684, rc = 35e-6 / 0.5e-6 = 70 Ohm a side;
R = 260 x 11.2 / 0.512 x 0.99684 + 140 = 5809.5 Ohm.
"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gobi_slice.datasheet import read_printed
from gobi_slice.raw import read_raw

REPO = Path(__file__).resolve().parent.parent
WORK = REPO / "build" / "ef_lp_figures" / "pytest"
R_SINK = 260 * 11.2 / 0.512 * (1 - 1e-4 * math.sqrt(1000)) + 2 * 70
SWINGS = (0.16, 0.21)


@pytest.fixture(scope="module")
def run():
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["signoff", "sim", "signoff/gobi.toml", "ef_lp", "--corner", "tt",
                        "--out", str(WORK)], cwd=REPO, capture_output=True, text=True,
                       timeout=1800)
    assert p.returncode == 0, p.stdout + p.stderr
    folder = WORK / "spec" / "ef_lp" / "tt"
    printed = [(n, v) for log in ("run.log", "post.log")
               for n, v, _ in read_printed(folder / log)]
    plots = read_raw(folder / "ef_lp.raw")
    ops = [p for p in plots if not p.name.lower().startswith("trans")]
    trans = [p for p in plots if p.name.lower().startswith("trans")]
    assert len(ops) == len(trans) == 2
    return printed, ops, trans


def values(printed, name):
    return [v for n, v in printed if n == name]


def crossing(t, v, level, t0, t1):
    k = np.nonzero((t >= t0) & (t <= t1))[0]
    above = v[k] > level
    j = np.nonzero(above[:-1] != above[1:])[0]
    assert len(j) == 1, f"{len(j)} crossings of {level:.4f} V in {t0:.3g} .. {t1:.3g} s"
    a, b = k[j[0]], k[j[0]] + 1
    return (t[a] + (level - v[a]) * (t[b] - t[a]) / (v[b] - v[a]),
            "rise" if v[b] > v[a] else "fall")


def test_tail_current_by_hand(run):
    # VEE of the cell carries the two sinks' emitter currents, v(ea) / R + v(eb) / R at
    # each set's operating point; at tt about 0.60 V / 5809.5 Ohm = 103 uA each.
    printed, ops, _ = run
    tail = values(printed, "tail_ua")
    assert len(tail) == 2
    for op, t in zip(ops, tail):
        hand = (op.node("xdut.ea")[0] + op.node("xdut.eb")[0]) / R_SINK * 1e6
        assert t == pytest.approx(hand, rel=0.01), (t, hand)
    err = values(printed, "tail_err_pct")
    assert err == pytest.approx([abs(t - 206) / 206 * 100 for t in tail], abs=0.05)


def test_swing_and_sink_vce_by_hand(run):
    # An EF's gain at DC is about 1, so each set's swing is its input swing within 1 %.
    # The sinks' VCE with the output high is VCC - VBE(EF) - I RE = v(yn) - v(eb) at the
    # operating point (A_N high); the wide set's is the larger, and the post script's
    # vce_max_v is that or a little more on the rising edge's overshoot.
    printed, ops, _ = run
    swing = values(printed, "swing_mv")
    assert swing == pytest.approx([160, 160, 210, 210], rel=0.01)
    vce_sink = max(op.node("yn")[0] - op.node("xdut.eb")[0] for op in ops)
    vce = values(printed, "vce_max_v")
    assert len(vce) == 1
    assert vce_sink <= vce[0] + 1e-4 and vce[0] - vce_sink < 0.02, (vce, vce_sink)


def test_delays_from_raw(run):
    # A rises at 200 .. 220 ps and falls at 600 .. 620 ps. Each output's 50 % level is
    # halfway between its settled levels (590 and 990 ps). The deck prints Y rise, Y_N
    # fall (after 210 ps), Y fall, Y_N rise (after 610 ps), per set. The falls are the
    # slow edges (the sink alone), so a swapped edge or output is caught.
    printed, _, trans = run
    printed_ps = values(printed, "delay_ps")
    assert len(printed_ps) == 8
    for k, tran in enumerate(trans):
        t = tran.scale
        a = tran.node("a")
        mid = (np.interp(100e-12, t, a) + np.interp(500e-12, t, a)) / 2
        edges = [crossing(t, a, mid, t0, t0 + 40e-12) for t0 in (190e-12, 590e-12)]
        assert [s for _, s in edges] == ["rise", "fall"]
        mine = []
        for (edge, _), t0 in zip(edges, (200e-12, 600e-12)):
            for node in ("y", "yn"):
                v = tran.node(node)
                level = (np.interp(590e-12, t, v) + np.interp(990e-12, t, v)) / 2
                tc, sense = crossing(t, v, level, t0, t0 + 300e-12)
                mine.append((node, sense, (tc - edge) * 1e12))
        assert [(n, s) for n, s, _ in mine] == [("y", "rise"), ("yn", "fall"), ("y", "fall"), ("yn", "rise")]
        ps = printed_ps[4 * k:4 * k + 4]
        for (node, sense, d), p in zip(mine, ps):
            assert abs(p - d) < 0.2, (k, node, sense, p, d)
        assert min(ps[1], ps[2]) > max(ps[0], ps[3])


def test_falling_delay_by_hand(run):
    # Once the follower cuts off, the sink alone discharges the output at I / C. With C
    # about 28 fF (20 fF line, the encoder stand-in's base, the sink's collector and the
    # wiring) and I = tail / 2, the wide set's 105 mV half swing takes C dV / I from the
    # input edge's start, less the 10 ps to the input's 50 % point. The follower does not
    # cut off at once, so that is a floor; the measured fall lies within 30 % above it.
    printed, _, _ = run
    i_sink = values(printed, "tail_ua")[1] / 2 * 1e-6
    hand = 28e-15 * SWINGS[1] / 2 / i_sink * 1e12 - 10
    fall = values(printed, "delay_ps")[4:][2]
    assert hand * 0.9 < fall < hand * 1.3, (fall, hand)
