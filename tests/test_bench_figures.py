"""The figures of benches tail and cs at tt against a hand calculation or a second simulation.

Each bench runs as sign-off runs it, on the extracted netlists: `signoff sim
signoff/gobi.toml tail --corner tt` and `... cs --corner tt`. Its run folder (deck, run.log,
post.log, raw file) is copied at once to build/bench_figures/pytest/, which the first
fixture empties; the next signoff run empties the original. The figures are read from
run.log and post.log (every `name = number`, in order) and checked against signoff's own
summary line, which for a name printed more than once gives only the least and greatest.

The second simulations are the decks in tests/cases/bench_figures, each run once by ngspice
(one thread) in its own folder under build/bench_figures/pytest/ with the kit's .spiceinit
and build/extracted/*.spice beside it. signoff, ngspice, the kit under $PDK_ROOT and the
extracted netlists must be there: without them these tests fail, they do not skip.

Hand figures of the kit's resistors, from resistors_mod.lib (res_typ: rsh_rppd 260,
rsh_rhigh 1360 Ohm/sq) and the r3_cmc Verilog-A it calls (r0 = rsh (L/W) (1 - df sqrt(dp))
with W = the subckt's weff + the model card's xw, df = dfinf = 1e-4, dp = 1000, plus rc at
each end; tnom 27 C, so no temperature term at 27 C):
- rppd w = 1 um, l = 2.44 um, b = 0 (the loads): weff = w + 0.006 = 1.006 um,
  leff = l = 2.44 um, W = 1.006 + 0.006 = 1.012 um, rc = rzspec/w = 35e-6/1e-6 = 35 Ohm;
  R = 260 x 2.44/1.012 x 0.99684 + 2 x 35 = 624.90 + 70 = 694.90 Ohm.
- rhigh w = 0.5 um, l = 5.7 um, b = 1, ps = 0.18 um (the bleeds): weff = w - 0.04 = 0.46 um,
  leff = (b+1) l + (2/kappa weff + ps) b = 11.4 + 0.4973 + 0.18 = 12.0773 um (kappa 1.85),
  W = 0.46 - 0.04 = 0.42 um, rc = 80e-6/0.5e-6 = 160 Ohm;
  R = 1360 x 12.0773/0.42 x 0.99684 + 2 x 160 = 38983.8 + 320 = 39303.8 Ohm.
"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from gobi_slice.raw import read_raw

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "bench_figures"
WORK = REPO / "build" / "bench_figures" / "pytest"
EXTRACTED = REPO / "build" / "extracted"

_DF = 1e-4 * math.sqrt(1000)  # df sqrt(dp) of rppd's and rhigh's model cards
R_LOAD = 260 * 2.44 / (1.006 + 0.006) * (1 - _DF) + 2 * 35e-6 / 1e-6  # 694.90 Ohm
R_BLEED = (1360 * (2 * 5.7 + 2 / 1.85 * 0.46 + 0.18) / (0.46 - 0.04) * (1 - _DF)
           + 2 * 80e-6 / 0.5e-6)  # 39303.8 Ohm
I_REF = 250e-6  # the stated reference current of both benches

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUM})\s*$", re.M)


def need_tools():
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        pytest.fail(f"the kit is not at {kit} (set PDK_ROOT)")
    for cell in ("gobi_tail_1", "gobi_cs_1"):
        if not (EXTRACTED / f"{cell}.spice").is_file():
            pytest.fail(f"build/extracted/{cell}.spice is missing (make)")
    return kit


@dataclass
class Run:
    folder: Path
    printed: list  # (name, value) in the order the deck and its post script printed them

    def values(self, name):
        return [v for n, v in self.printed if n == name]

    def one(self, name):
        vals = self.values(name)
        assert len(vals) == 1, (name, vals)
        return vals[0]


def printed(text):
    return [(m.group(1), float(m.group(2))) for m in _PRINTED.finditer(text)]


@pytest.fixture(scope="module")
def work():
    need_tools()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    return WORK


def signoff_sim(work, bench):
    """`signoff sim` of one bench at tt; its tt run folder copied to work/signoff_BENCH."""
    run = subprocess.run(["signoff", "sim", "signoff/gobi.toml", bench, "--corner", "tt"],
                         cwd=REPO, capture_output=True, text=True, timeout=1800)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    where = re.search(r"runs in (\S+)\s*$", run.stdout, re.M)
    assert where, out
    dest = work / f"signoff_{bench}"
    shutil.copytree(REPO / where.group(1) / bench / "tt", dest)
    res = Run(dest, printed((dest / "run.log").read_text()
                            + (dest / "post.log").read_text()))
    # signoff's summary line for the tt run: name=value, or name=least..greatest
    line = re.search(rf"^{bench} tt: (.*)$", run.stdout, re.M)
    assert line, out
    for item in line.group(1).split(", "):
        name, _, text = item.partition("=")
        lo, _, hi = text.partition("..")
        vals = res.values(name)
        assert vals, (name, out)
        assert min(vals) == pytest.approx(float(lo), rel=1e-4, abs=1e-9), (name, vals, text)
        assert max(vals) == pytest.approx(float(hi or lo), rel=1e-4, abs=1e-9), (name, vals, text)
    return res


def run_deck(work, kit, name):
    """One deck of tests/cases/bench_figures in work/NAME; returns its printed figures."""
    folder = work / name
    folder.mkdir()
    shutil.copy(CASES / f"{name}.sp", folder)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
    for cell in ("gobi_tail_1", "gobi_cs_1"):
        shutil.copy(EXTRACTED / f"{cell}.spice", folder)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                         text=True, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    out = run.stdout + run.stderr
    (folder / "run.log").write_text(out)
    assert run.returncode == 0, out
    assert not re.search(r"\berror\b", out, re.I), out
    return Run(folder, printed(run.stdout))


@pytest.fixture(scope="module")
def tail(work):
    return signoff_sim(work, "tail")


@pytest.fixture(scope="module")
def cs(work):
    return signoff_sim(work, "cs")


@pytest.fixture(scope="module")
def tail_step(work):
    return run_deck(work, need_tools(), "tail_step")


@pytest.fixture(scope="module")
def cs_cout(work):
    return run_deck(work, need_tools(), "cs_cout")


# --- bench tail -------------------------------------------------------------------------

def test_tail_current_by_hand(tail, tail_step):
    # The replica carries the reference less both base currents; the copy at VCE = 1.0 V
    # carries that plus g_out times its larger VCE. From tail_step.sp: Ib = 0.3195 uA
    # (the copy's; the replica's taken equal),
    # the replica's VCE = v(vb) - v(xref.e1) = 0.8189 V, g_out = 3.216 uS at VCE 0.85 V:
    #   I = 250 - 2 x 0.3195 + 3.216 x (1.0 - 0.8189) = 250 - 0.639 + 0.582 = 249.94 uA
    # (the bench printed 249.967 uA). Against the stated 250 uA within 5%, and against the
    # corrected figure within 0.25% (0.62 uA, the size of either correction).
    ib, g, vce_ref = tail_step.one("ib_dut"), tail_step.one("g_out"), tail_step.one("vce_ref")
    hand_ua = (I_REF - 2 * ib + g * (1.0 - vce_ref)) * 1e6
    got = tail.one("tail_ua")
    assert abs(got - 250) / 250 < 0.05, got
    assert abs(got - hand_ua) / hand_ua < 0.0025, (got, hand_ua)


def test_tail_err_pct_against_second_run(tail, tail_step):
    # tail_step.sp sweeps VOUT 1.10 .. 1.25 V in 5 mV steps; its current at the copy's
    # VCE = v(out) - v(xdut.e1) = 1.0 V (linear between points, in numpy) gives
    #   err = |I - 250 uA| / 250 uA x 100 (ngspice gave I = 249.967 uA: 0.0130%).
    # Within 0.002 percentage points (5 nA): a factor of 2 would be 0.013 points apart.
    dc = read_raw(tail_step.folder / "tail_step.raw")[0]
    vce = dc.node("out") - dc.node("xdut.e1")
    i = -dc.vector("i(vout)")
    assert vce[0] < 1.0 < vce[-1]
    i_nom = float(np.interp(1.0, vce, i))
    assert tail.one("tail_ua") == pytest.approx(i_nom * 1e6, abs=0.005)
    hand_pct = abs(i_nom - I_REF) / I_REF * 100
    assert abs(tail.one("tail_err_pct") - hand_pct) < 0.002, (tail.one("tail_err_pct"), hand_pct)


def test_compliance_against_step(tail, tail_step):
    # g_out from a 20 mV DC step of VOUT at VCE = 0.85 V (tail_step.sp): 3.216 uS. Hand:
    #   Delta I over VCE 0.5 .. 1.2 V ~ g_out x 0.7 V = 2.25 uA; / 249.97 uA = 0.90%
    # (the bench printed 0.941%). g_out changes over the range (a DC sweep of the same
    # circuit, VOUT 1.0 .. 1.3 V, had slopes of 3.16 .. 3.42 uS), so the two need only agree
    # within a factor of 1.5 either way; a factor of 2 fails. A step, not AC: an AC run of the same
    # circuit (VOUT 1.013 V, ac lin 1 1k 1k) printed Re(-i(vout)) = -3.00 uS, against the
    # step's +3.22 uS (ngspice 45's AC of the kit's VBIC with self-heating, selft = 1).
    g = tail_step.one("g_out")
    assert 0.84 < tail_step.one("vce_step") < 0.86
    hand_pct = g * 0.7 / (tail.one("tail_ua") * 1e-6) * 100
    ratio = tail.one("compliance_pct") / hand_pct
    assert 1 / 1.5 < ratio < 1.5, (tail.one("compliance_pct"), hand_pct)


# --- bench cs ---------------------------------------------------------------------------

def test_cs_swing_by_hand(cs):
    # swing = I_tail x R_load = 250 uA x 694.90 Ohm = 173.7 mV (the bench printed 168.15 and
    # 168.155 mV at each tap: the off side's pair keeps ~2 uA and the on side's alpha < 1).
    # Each printed swing within 10% of it.
    hand_mv = I_REF * R_LOAD * 1e3
    swings = cs.values("swing_mv")
    assert len(swings) == 4, swings  # OUT and OUT_N, at tap 1 and tap 15
    for s in swings:
        assert abs(s - hand_mv) / hand_mv < 0.10, (s, hand_mv)


def transients(cs):
    plots = [p for p in read_raw(cs.folder / "cs.raw") if p.name.lower().startswith("trans")]
    assert len(plots) == 2, [p.name for p in read_raw(cs.folder / "cs.raw")]  # tap 1, 15
    return plots


def test_cs_tail_current_by_hand(cs):
    # VEE of the cell carries the tail and both bleeds. At the operating point (the first
    # point of each run's transient: IN 4 LSB below its trip, xa's side off) ngspice gave
    # v(xdut.xa) = 1.73175 V, v(xdut.xb) = 1.67552 V:
    #   I = 250 + (1.73175 + 1.67552) V / 39.3038 kOhm = 250 + 44.06 + 42.63 = 336.69 uA
    # (the bench printed 335.35 uA). Within 10%; and the bench's tail_err_pct equals
    # |tail_ua - 335| / 335 x 100 from its own tail_ua.
    tails, errs = cs.values("tail_ua"), cs.values("tail_err_pct")
    plots = transients(cs)
    assert len(tails) == len(errs) == len(plots)
    for got, err, tran in zip(tails, errs, plots):
        hand_ua = (I_REF + (tran.node("xdut.xa")[0] + tran.node("xdut.xb")[0]) / R_BLEED) * 1e6
        assert abs(got - hand_ua) / hand_ua < 0.10, (got, hand_ua)
        assert err == pytest.approx(abs(got - 335) / 335 * 100, rel=1e-6)


def crossing(t, v, level, t0, t1):
    """The one crossing of level by v in [t0, t1] (linear between points), and its sense."""
    k = np.nonzero((t >= t0) & (t <= t1))[0]
    above = v[k] > level
    j = np.nonzero(above[:-1] != above[1:])[0]
    assert len(j) == 1, f"{len(j)} crossings of {level:.4f} V in {t0:.3g} .. {t1:.3g} s"
    a, b = k[j[0]], k[j[0]] + 1
    return t[a] + (level - v[a]) * (t[b] - t[a]) / (v[b] - v[a]), ("rise" if v[b] > v[a]
                                                                   else "fall")


def test_cs_delays_from_raw(cs):
    # The four delays of each run recomputed from cs.raw: the input edge's time is where
    # v(inp) - v(inn) crosses 0 (its pwl ramps 200 .. 210 and 700 .. 710 ps: 205 and
    # 705 ps); each output's 50% level lies halfway between its own settled levels (mean
    # over 600 .. 700 ps and 1100 .. 1200 ps); its crossing is the only one within 400 ps
    # after the edge starts. OUT = IN: at the first edge IN rises past IN_N, so OUT rises and
    # OUT_N falls; at the second, the reverse. The deck prints, per run, OUT's rise and
    # OUT_N's fall after 205 ps, then OUT's fall and OUT_N's rise after 705 ps; each must
    # equal the recomputed one within 0.5 ps. At tt they were 14.57, 12.81, 12.49, 14.77 ps:
    # OUT and OUT_N differ by 1.8 and 2.3 ps at each edge, so pairing a delay with the
    # other output, or with the other edge (about 500 ps off), fails.
    printed_ps = cs.values("delay_ps")
    plots = transients(cs)
    assert len(printed_ps) == 4 * len(plots), printed_ps
    for r, tran in enumerate(plots):
        t = tran.scale
        edges = [crossing(t, tran.node("inp") - tran.node("inn"), 0.0, t0, t0 + 10e-12)
                 for t0 in (200e-12, 700e-12)]
        assert [s for _, s in edges] == ["rise", "fall"]
        assert [round(e * 1e12, 1) for e, _ in edges] == [205.0, 705.0]
        mine = []
        for (edge, _), t0 in zip(edges, (200e-12, 700e-12)):
            for node in ("out", "outn"):
                v = tran.node(node)
                level = (v[(t >= 600e-12) & (t <= 700e-12)].mean()
                         + v[(t >= 1100e-12) & (t <= 1200e-12)].mean()) / 2
                tc, sense = crossing(t, v, level, t0, t0 + 400e-12)
                mine.append((node, sense, (tc - edge) * 1e12))
        assert [(n, s) for n, s, _ in mine] == [("out", "rise"), ("outn", "fall"),
                                                ("out", "fall"), ("outn", "rise")]
        for (node, sense, d), p in zip(mine, printed_ps[4 * r:4 * r + 4]):
            assert abs(p - d) < 0.5, (r, node, sense, p, d)


# A listed miss (signoff/pending, plan:miss:cs_delay_single_pole): the single output pole
# is not what sets gobi_cs_1's delay; the cascode emitters xa, xb recover slowly, and the
# measured delays are 3.1 to 3.7 times this hand figure. The case stays as written; it
# does not fail CI, and strict=True makes it fail if it starts to pass.
@pytest.mark.xfail(strict=True, reason="listed miss: the single-pole hand figure leaves out the xa/xb recovery")
def test_cs_delay_hand_bound(cs, cs_cout):
    # Hand bound, loose on purpose: each delay within 0.3 .. 3 x ln 2 x R_load x C_out, a
    # single pole at OUT. C_out from cs_cout.sp (AC into OUT at 1 GHz, the bench's circuit
    # with its latch stand-in, inputs held 4 LSB either side of the trip): 9.636 fF with
    # OUT low, 6.882 fF with OUT high; their mean 8.259 fF gives
    #   ln 2 x 694.90 Ohm x 8.259 fF = 3.978 ps, so 1.19 .. 11.93 ps.
    # The same runs' Re(1/v(out)), 1.435 mS = 1/696.9 Ohm, is R_load's in parallel with the
    # cascode's output. The bench printed 12.49 .. 14.77 ps, 3.1 .. 3.7 x the single pole.
    c_out = (cs_cout.one("cout_lo") + cs_cout.one("cout_hi")) / 2
    assert cs_cout.one("vout_lo") < cs_cout.one("vout_hi") - 0.1
    pole_ps = math.log(2) * R_LOAD * c_out * 1e12
    delays = cs.values("delay_ps")
    assert len(delays) == 8, delays
    for d in delays:
        assert 0.3 * pole_ps < d < 3 * pole_ps, (d, pole_ps, delays)


def test_cs_out_high_drop_by_hand(cs):
    # The high output sits below VCC by the off side's bleed current through its load:
    #   drop = v(x_off) / R_bleed x R_load, with x_off the off cascode's emitter
    #   (xa when IN is high: the A side carries no tail current) read from the same run.
    # At tt: 1.73 V / 39.30 kOhm x 694.9 Ohm = 30.6 mV; the bench printed 32.4 mV (the
    # cascode's base current and the bleed's share of it). Within 20%: a factor of 2, or
    # the low level taken for the high one (about 200 mV), fails.
    drops = cs.values("out_high_drop_mv")
    plots = transients(cs)
    assert len(drops) == 2 * len(plots), drops
    for r, tran in enumerate(plots):
        v_off = max(tran.node("xdut.xa")[0], tran.node("xdut.xb")[0])
        hand_mv = v_off / R_BLEED * R_LOAD * 1e3
        for got in drops[2 * r:2 * r + 2]:
            assert abs(got - hand_mv) / hand_mv < 0.20, (got, hand_mv)
