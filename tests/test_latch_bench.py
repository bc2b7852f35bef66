"""The shared latch testbench (benches/latch_control.inc) on the latch schematics and the
stand-ins of tests/cases/rlatch and tests/cases/tislatch, run in ngspice at tt.

Each case gets its own folder under build/h_latch/pytest/ with the kit's .spiceinit, and
the deck is put together as signoff does it (header, cells, the deck with its include
inlined). ngspice and the kit under $PDK_ROOT must be there, or these tests fail.
"""

import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from gobi_slice.raw import read_raw

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
WORK = REPO / "build" / "h_latch" / "pytest"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUM})\s*$", re.M)
SEARCH = re.compile(rf"^\* fmax search: ({NUM}) Hz, least signed \|Q - Q_N\| at the sample "
                    rf"points ({NUM}) V\s*$", re.M)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|aborted|Timestep too small|"
                   r"no such command|Warning from checkvalid|^Too (few|many) parameters|"
                   r"^Undefined parameter|Unable to open", re.M)

HEADER = """* latch bench under test, tt, 2.5 V, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.option seed=1
.temp 27
.param vdd=2.5
.include cells.spice
"""

# test A's opening edges (s) and the direction of Q at each
EDGES = ((3.4e-9, "fall"), (5.8e-9, "rise"))
TSET = 1e-9
PRBS4 = "000100110101111"
RATES = [2.5 * n for n in range(1, 13)]

TAIL = REPO / "cells" / "gobi_tail_1" / "gobi_tail_1.spice"
RUNS = {
    "rlatch": ("rlatch", REPO / "cells" / "gobi_rlatch_1" / "gobi_rlatch_1.spice"),
    "tislatch": ("tislatch", REPO / "cells" / "gobi_tislatch_1" / "gobi_tislatch_1.spice"),
    "rlatch_nofb": ("rlatch", CASES / "rlatch" / "rlatch_nofb.spice"),
    "tislatch_nofb": ("tislatch", CASES / "tislatch" / "tislatch_nofb.spice"),
    "swing_under": ("rlatch", CASES / "rlatch" / "rlatch_swing_under.spice"),
    "swing_over": ("rlatch", CASES / "rlatch" / "rlatch_swing_over.spice"),
    "slow_q": ("rlatch", CASES / "rlatch" / "rlatch_slow_q.spice"),
    "slow_qn": ("rlatch", CASES / "rlatch" / "rlatch_slow_qn.spice"),
    "ideal": ("tislatch", CASES / "tislatch" / "ideal.spice"),
    "garbled": ("rlatch", CASES / "rlatch" / "rlatch_garbled.spice"),
    "missing": ("tislatch", None),
}


@dataclass
class Run:
    bench: str
    folder: Path
    log: str
    values: dict
    errors: list

    def search(self):
        return [(float(f) / 1e9, float(v)) for f, v in SEARCH.findall(self.log)]

    def passes(self):
        """The raw file's plots, one list a pass, each starting at its operating point."""
        out = []
        for plot in read_raw(self.folder / f"{self.bench}.raw"):
            if plot.name.lower().startswith("operating point"):
                out.append([])
            out[-1].append(plot)
        return out


def kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    k = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    if not (k / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        pytest.fail(f"the kit is not at {k} (set PDK_ROOT)")
    return k


def may_fail(bench):
    with open(REPO / "signoff" / "gobi.toml", "rb") as f:
        entries = [b for b in tomllib.load(f)["bench"] if b["name"] == bench]
    assert len(entries) == 1, bench
    return [n.lower() for n in entries[0].get("may_fail", [])]


def deck_text(bench):
    """The bench's deck without its title, latch_control.inc inlined as signoff does."""
    lines = (REPO / "benches" / f"{bench}.sp").read_text().splitlines(True)[1:]
    out = []
    for line in lines:
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        out.append((REPO / "benches" / m.group(1)).read_text() if m else line)
    return "".join(out)


def run_case(name, spiceinit):
    bench, latch = RUNS[name]
    folder = WORK / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder)
    cells = TAIL.read_text() + ("\n" + latch.read_text() if latch else "")
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(HEADER + deck_text(bench))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=1200)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    values = {}
    for m in PRINTED.finditer(done.stdout):
        values.setdefault(m.group(1), []).append(float(m.group(2)))
    allowed = may_fail(bench)
    errors = [line for line in log.splitlines() if ERROR.search(line)
              and not re.match(rf"\s*Error: measure\s+({'|'.join(allowed)})\s", line)]
    if done.returncode != 0:
        errors.append(f"exit code {done.returncode}")
    return Run(bench, folder, log, values, errors)


@pytest.fixture(scope="module")
def runs():
    spiceinit = kit() / "libs.tech" / "ngspice" / ".spiceinit"
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {name: pool.submit(run_case, name, spiceinit) for name in RUNS}
        return {name: f.result() for name, f in futures.items()}


# ------------------------------------------------------------------ waveforms

def crossing(t, v, level, t0, t1, sense):
    """The first crossing of `level` in [t0, t1] in the direction `sense`, linear between points."""
    k = np.nonzero((t >= t0) & (t <= t1))[0]
    a, b = v[k[:-1]] - level, v[k[1:]] - level
    hit = np.nonzero((a < 0) & (b >= 0) if sense == "rise" else (a > 0) & (b <= 0))[0]
    assert len(hit), f"no {sense} through {level:.4f} V in {t0:.4g} .. {t1:.4g} s"
    i, j = k[hit[0]], k[hit[0]] + 1
    return t[i] + (level - v[i]) * (t[j] - t[i]) / (v[j] - v[i])


def edge_delays(tran, tedge, qdir):
    """(Q, Q_N, Q - Q_N) from the clock crossing to each output's 50 % of its own swing, s."""
    t = tran.scale
    before, late = tedge - 10e-12, tedge + 390e-12
    tck = crossing(t, tran.node("ck") - tran.node("ckn"), 0.0, before, late, "rise")
    out = []
    for node, sense in (("q", qdir), ("qn", "rise" if qdir == "fall" else "fall")):
        v = tran.node(node)
        mid = (np.interp(before, t, v) + np.interp(late, t, v)) / 2
        out.append(crossing(t, v, mid, before, late, sense) - tck)
    out.append(crossing(t, tran.node("q") - tran.node("qn"), 0.0, before, late, qdir) - tck)
    return out


def sample_signs(tran, rate):
    """Per checked cycle: (D - D_N while tracking, Q - Q_N just before the next opening edge)."""
    t, tp = tran.scale, 1e-9 / rate
    dd = tran.node("d") - tran.node("dn")
    dq = tran.node("q") - tran.node("qn")
    return [(np.interp(TSET + (k + 0.25) * tp, t, dd), np.interp(TSET + (k + 0.95) * tp, t, dq))
            for k in range(2, 17)]


# ------------------------------------------------------------------ sound latches

@pytest.mark.parametrize("name", ["rlatch", "tislatch"])
def test_sound_latch_stores(runs, name):
    r = runs[name]
    assert not r.errors, r.errors[:3]
    v = r.values
    assert v["fmax_step_ghz"] == [2.5]
    assert v["holdok"] == [1, 1]
    assert len(v["fmax_ghz"]) == 2 and min(v["fmax_ghz"]) >= 10
    assert len(v["swing_mv"]) == 4 and min(v["swing_mv"]) >= 150
    assert len(v["clk_q_ps"]) == 4 and all(0 < x < 50 for x in v["clk_q_ps"])
    assert len(v["clk_q_diff_ps"]) == 4
    assert len(v["tail_ua"]) == len(v["tail_err_pct"]) == len(v["power_mw"]) == 2
    stated = {"rlatch": 335, "tislatch": 975}[name]
    for ua, pct in zip(v["tail_ua"], v["tail_err_pct"]):
        # tail_ua is printed to 7 digits, tail_err_pct from the unrounded current
        assert pct == pytest.approx(abs(ua - stated) / stated * 100, abs=5e-5)


@pytest.mark.parametrize("name", ["rlatch", "tislatch", "slow_q", "slow_qn"])
def test_clk_q_from_the_raw_file(runs, name):
    # Both delays of each edge recomputed in numpy. At tt the schematic R-latch (with its
    # former 2.8 um loads) gave 15.44 ps to the later output and 11.90 ps to Q - Q_N = 0,
    # so a factor of 2, the earlier output or the other edge (2.4 ns off) fails the
    # 0.05 ps tolerance.
    r = runs[name]
    assert not r.errors, r.errors[:3]
    printed, diff = r.values["clk_q_ps"], r.values["clk_q_diff_ps"]
    passes = r.passes()
    assert len(passes) == 2 and len(printed) == len(diff) == 4
    for p, plots in enumerate(passes):
        tran = plots[1]
        assert tran.name.lower().startswith("transient")
        for e, (tedge, qdir) in enumerate(EDGES):
            to_q, to_qn, to_diff = edge_delays(tran, tedge, qdir)
            assert printed[2 * p + e] == pytest.approx(max(to_q, to_qn) * 1e12, abs=0.05)
            assert diff[2 * p + e] == pytest.approx(to_diff * 1e12, abs=0.05)
            if name == "slow_q":
                assert to_q > to_qn + 2e-12, (to_q, to_qn)
            if name == "slow_qn":
                assert to_qn > to_q + 2e-12, (to_q, to_qn)


@pytest.mark.parametrize("name", ["rlatch", "tislatch", "ideal"])
def test_fmax_samples_from_the_raw_file(runs, name):
    # Each rate's samples recomputed in numpy: D carries PRBS4 in the checked cycles, the
    # least signed Q - Q_N equals the deck's search line, and fmax_ghz is the last rate
    # before the first below 150 mV.
    r = runs[name]
    assert not r.errors, r.errors[:3]
    search = r.search()
    fmax = r.values["fmax_ghz"]
    passes = r.passes()
    assert len(passes) == 2 and len(fmax) == 2
    rates = [plots[2:] for plots in passes]
    assert len(search) == sum(len(x) for x in rates)
    lines = iter(search)
    for p, trans in enumerate(rates):
        got = 0
        for n, tran in enumerate(trans):
            rate = RATES[n]
            assert TSET <= tran.scale[0] < TSET + 0.25e-9 / rate
            samples = sample_signs(tran, rate)
            bits = "".join("1" if d > 0 else "0" for d, _ in samples)
            assert bits == (PRBS4 * 2)[2:17], bits
            least = min(q if d > 0 else -q for d, q in samples)
            f, echoed = next(lines)
            assert f == pytest.approx(rate)
            assert echoed == pytest.approx(least, abs=1e-4)
            if least >= 0.15:
                got = rate
            else:
                assert n == len(trans) - 1, "the search went on past a failing rate"
        assert fmax[p] == got
    if name == "ideal":
        assert fmax == [RATES[-1], RATES[-1]]


# ------------------------------------------------------------------ latches that fail

@pytest.mark.parametrize("name", ["rlatch_nofb", "tislatch_nofb"])
def test_cut_feedback_prints_zero_not_an_error(runs, name):
    r = runs[name]
    assert not r.errors, r.errors[:3]
    assert r.values["holdok"] == [0, 0]
    assert r.values["fmax_ghz"] == [0, 0]
    assert r.search() == []


def test_held_swing_just_under_threshold_fails_hold(runs):
    r = runs["swing_under"]
    assert not r.errors, r.errors[:3]
    held = r.values["hold1"] + r.values["hold0"]
    assert all(0.13 < abs(x) < 0.15 for x in held), held
    assert r.values["holdok"] == [0, 0]
    assert r.values["fmax_ghz"] == [0, 0]


def test_held_swing_just_over_threshold_holds(runs):
    r = runs["swing_over"]
    assert not r.errors, r.errors[:3]
    held = r.values["hold1"] + r.values["hold0"]
    assert all(0.15 < abs(x) < 0.17 for x in held), held
    assert r.values["holdok"] == [1, 1]
    assert min(r.values["fmax_ghz"]) > 0


@pytest.mark.parametrize("name", ["garbled", "missing"])
def test_broken_cell_file_fails(runs, name):
    r = runs[name]
    assert r.errors
    for figure in ("tail_ua", "swing_mv", "clk_q_ps", "fmax_ghz"):
        assert figure not in r.values, (figure, r.values[figure])
