"""The figures of bench ckbuf at tt against a hand calculation or a recomputation from its raw files.

The bench runs as sign-off runs it, on the extracted netlists: `signoff sim
signoff/gobi.toml ckbuf --corner tt --out build/ckbuf_figures/pytest`, the tt run at
2.5 V. Its figures are read from run.log and post.log (every `name = number`, in order),
its waveforms from ckbuf.raw (operating point, delay transient) and ckbuf_fmax.raw (one
transient a rate). signoff, ngspice and the kit must be there: without them these tests
fail, they do not skip.

Hand figure of the sinks' rppd (w = 1 um, l = 9.5 um, b = 0), from resistors_mod.lib
(res_typ: rsh_rppd 260 Ohm/sq) and r3_cmc: W = 1 + 0.006 + 0.006 = 1.012 um,
(1 - df sqrt(dp)) = 0.99684, rc = 35e-6 / 1e-6 = 35 Ohm a side;
R = 260 x 9.5 / 1.012 x 0.99684 + 70 = 2503.0 Ohm.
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
WORK = REPO / "build" / "ckbuf_figures" / "pytest"
R_SINK = 260 * 9.5 / 1.012 * (1 - 1e-4 * math.sqrt(1000)) + 2 * 35
RATES = [5 + 2.5 * k for k in range(9)]


@pytest.fixture(scope="module")
def run():
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["signoff", "sim", "signoff/gobi.toml", "ckbuf", "--corner", "tt",
                        "--out", str(WORK)], cwd=REPO, capture_output=True, text=True,
                       timeout=1800)
    # exit 1 on a missed row is kept, as make keeps it, when the log is whole (simlog)
    if p.returncode == 1:
        log = WORK.parent / "pytest.log"
        log.write_text(p.stdout)
        q = subprocess.run(["python3", "-m", "gobi_slice.simlog", str(log)], cwd=REPO,
                           capture_output=True, text=True)
        assert q.returncode == 0, p.stdout + p.stderr + q.stdout + q.stderr
    else:
        assert p.returncode == 0, p.stdout + p.stderr
    folder = WORK / "spec" / "ckbuf" / "tt"
    printed = [(n, v) for log in ("run.log", "post.log")
               for n, v, _ in read_printed(folder / log)]
    return folder, printed


def values(printed, name):
    return [v for n, v in printed if n == name]


def plots(folder, name):
    return read_raw(folder / name)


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
    # the operating point; at tt about 0.59 V / 2503 Ohm = 236 uA each.
    folder, printed = run
    op = plots(folder, "ckbuf.raw")[0]
    tail = values(printed, "tail_ua")
    assert len(tail) == 2
    for dut, ua, err in zip(("xdutt", "xdutr"), tail, values(printed, "tail_err_pct")):
        hand = (op.node(f"{dut}.ea")[0] + op.node(f"{dut}.eb")[0]) / R_SINK * 1e6
        assert ua == pytest.approx(hand, rel=0.01), (dut, ua, hand)
        assert err == pytest.approx(abs(ua - 460) / 460 * 100, abs=0.05)


def test_swing_and_sink_vce_by_hand(run):
    # An EF's gain at DC is about 1: the 200 mV input gives 200 mV less the change of VBE
    # with the base current, under 1 %. The sinks' VCE with the output high is
    # VCC - VBE(EF) - I RE = v(yn) - v(eb) at the operating point (A_N high); the post
    # script's vce_max_v is that or a little more on the rising edge's overshoot.
    folder, printed = run
    op = plots(folder, "ckbuf.raw")[0]
    swing = values(printed, "swing_mv")
    assert swing == pytest.approx([200] * 4, rel=0.01)
    vce_sink = max(op.node(f"yn{s}")[0] - op.node(f"xdut{s}.eb")[0] for s in "tr")
    vce = values(printed, "vce_max_v")
    assert len(vce) == 1
    assert vce_sink <= vce[0] + 1e-4 and vce[0] - vce_sink < 0.02, (vce, vce_sink)


def test_delays_from_raw(run):
    # A rises at 200 .. 220 ps and falls at 600 .. 620 ps (50 % at 210 and 610 ps). Each
    # output's 50 % level is halfway between its settled levels (590 and 990 ps). The deck
    # prints Y rise, Y_N fall (after 210 ps), Y fall, Y_N rise (after 610 ps). The falls
    # are the slow edges (the sink alone), so a swapped edge or output is caught.
    folder, printed = run
    tran = [p for p in plots(folder, "ckbuf.raw") if p.name.lower().startswith("trans")]
    assert len(tran) == 1
    t = tran[0].scale
    a = tran[0].node("a")
    mid = (np.interp(100e-12, t, a) + np.interp(500e-12, t, a)) / 2
    edges = [crossing(t, a, mid, t0, t0 + 40e-12) for t0 in (190e-12, 590e-12)]
    assert [s for _, s in edges] == ["rise", "fall"]
    mine = []
    for slice_ in "tr":
        for (edge, _), t0 in zip(edges, (200e-12, 600e-12)):
            for node in (f"y{slice_}", f"yn{slice_}"):
                v = tran[0].node(node)
                level = (np.interp(590e-12, t, v) + np.interp(990e-12, t, v)) / 2
                tc, sense = crossing(t, v, level, t0, t0 + 300e-12)
                mine.append((node, sense, (tc - edge) * 1e12))
    assert [(n, s) for n, s, _ in mine] == [
        (f"{n}{k}", s) for k in "tr"
        for n, s in (("y", "rise"), ("yn", "fall"), ("y", "fall"), ("yn", "rise"))]
    printed_ps = values(printed, "delay_ps")
    assert len(printed_ps) == 8
    for (node, sense, d), p in zip(mine, printed_ps):
        assert abs(p - d) < 0.2, (node, sense, p, d)
    for k in (0, 4):
        each = printed_ps[k:k + 4]
        assert min(each[1], each[2]) > max(each[0], each[3])


def test_fmax_from_raw(run):
    # Each rate's least peak-to-peak over cycles 2 to 9, both outputs of each slice, from
    # its own transient in ckbuf_fmax.raw; a slice's fmax is the last rate before its
    # first under 150 mV, and the list stops once both have missed.
    folder, printed = run
    rates = values(printed, "rate_ghz")
    swings = values(printed, "rate_swing_mv")
    tran = plots(folder, "ckbuf_fmax.raw")
    assert len(tran) == len(rates) and 2 * len(rates) == len(swings)
    assert rates == RATES[:len(rates)]
    best = {"t": 0, "r": 0}
    going = {"t": True, "r": True}
    for j, (f, p) in enumerate(zip(rates, tran)):
        assert any(going.values()), f"rate {f} GHz ran after both slices missed"
        per = 1e-9 / f
        t = p.scale
        for k, slice_ in enumerate("tr"):
            least = min(np.ptp(p.node(n)[(t >= 200e-12 + c * per) & (t <= 200e-12 + (c + 1) * per)])
                        for n in (f"y{slice_}", f"yn{slice_}") for c in range(2, 10))
            s = swings[2 * j + k]
            assert s == pytest.approx(least * 1e3, abs=0.5), (f, slice_, s, least)
            if going[slice_]:
                if least < 0.15:
                    going[slice_] = False
                else:
                    best[slice_] = f
    assert values(printed, "fmax_ghz") == [best["t"], best["r"]]
