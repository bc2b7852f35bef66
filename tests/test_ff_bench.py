"""The shared latch control block as a flip-flop's bench (benches/msr.sp, `set flipflop`),
on gobi_msr_1's schematic and the stand-ins of tests/cases/flipflop, in ngspice at tt."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from gobi_slice.raw import read_raw
from test_latch_bench import (ERROR, HEADER, PRINTED, REPO, SEARCH, TAIL, TSET, Run,
                              crossing, deck_text, edge_delays, kit, may_fail)

CASES = REPO / "tests" / "cases" / "flipflop"
WORK = REPO / "build" / "h_ff" / "pytest"
PRBS4 = "000100110101111"
RATES = [2.5 * n for n in range(1, 13)]
EDGES = ((3.4e-9, "fall"), (5.8e-9, "rise"))
SCHEMATIC = (REPO / "cells" / "gobi_msr_1" / "gobi_msr_1.spice",
             REPO / "cells" / "gobi_rlatch_lp1" / "gobi_rlatch_lp1.spice")
RUNS = {name: (CASES / f"{name}.spice",) for name in
        ("ideal", "falling", "latch", "slow_master", "slow_q", "slow_qn", "swing_under",
         "swing_over", "garbled")}
RUNS["schematic"] = SCHEMATIC
RUNS["missing"] = ()


def run_case(name, spiceinit):
    folder = WORK / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder)
    cells = "\n".join(p.read_text() for p in (TAIL,) + RUNS[name])
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(HEADER + deck_text("msr"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=1200)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    values = {}
    for m in PRINTED.finditer(done.stdout):
        values.setdefault(m.group(1), []).append(float(m.group(2)))
    allowed = may_fail("msr")
    errors = [line for line in log.splitlines() if ERROR.search(line)
              and not re.match(rf"\s*Error: measure\s+({'|'.join(allowed)})\s", line)]
    if done.returncode != 0:
        errors.append(f"exit code {done.returncode}")
    return Run("msr", folder, log, values, errors)


@pytest.fixture(scope="module")
def runs():
    spiceinit = kit() / "libs.tech" / "ngspice" / ".spiceinit"
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_case, name, spiceinit) for name in RUNS}
        return {name: f.result() for name, f in futures.items()}


def ff_samples(tran, rate):
    """Per checked cycle: (D - D_N in the window the capturing edge takes, Q - Q_N just
    before the edge after it)."""
    t, tp = tran.scale, 1e-9 / rate
    dd = tran.node("d") - tran.node("dn")
    dq = tran.node("q") - tran.node("qn")
    return [(np.interp(TSET + (k + 0.75) * tp, t, dd), np.interp(TSET + (k + 1.95) * tp, t, dq))
            for k in range(2, 17)]


def check_search(r):
    """Every rate's samples recomputed from the raw file; returns fmax per pass."""
    search = iter(r.search())
    out = []
    for plots in r.passes():
        got = 0
        trans = plots[2:]
        for n, tran in enumerate(trans):
            rate = RATES[n]
            samples = ff_samples(tran, rate)
            bits = "".join("1" if d > 0 else "0" for d, _ in samples)
            # the capturing edge of cycle k takes the bit a latch would track in cycle k + 1
            assert bits == (PRBS4 * 2)[3:18], bits
            least = min(q if d > 0 else -q for d, q in samples)
            f, echoed = next(search)
            assert f == pytest.approx(rate)
            assert echoed == pytest.approx(least, abs=1e-4)
            if least >= 0.15:
                got = rate
            else:
                assert n == len(trans) - 1, "the search went on past a failing rate"
        out.append(got)
    assert next(search, None) is None
    return out


# ------------------------------------------------------------------ sound flip-flops

@pytest.mark.parametrize("name", ["ideal", "schematic"])
def test_flipflop_stores(runs, name):
    r = runs[name]
    assert not r.errors, r.errors[:3]
    v = r.values
    assert v["holdok"] == [1, 1]
    assert len(v["fmax_ghz"]) == 2 and min(v["fmax_ghz"]) >= 10
    assert len(v["clk_q_ps"]) == 4 and all(0 < x < 50 for x in v["clk_q_ps"])
    assert check_search(r) == v["fmax_ghz"]


def test_ideal_figures_by_hand(runs):
    # 200 mV either side, 500 uA from VEE, every rate of the list stored
    v = runs["ideal"].values
    assert v["swing_mv"] == pytest.approx([200] * 4, abs=0.5)
    assert v["tail_ua"] == pytest.approx([500] * 2, abs=2)
    assert v["fmax_ghz"] == [30, 30]


def test_slow_master_stops_at_the_hand_rate(runs):
    # a flipped bit needs 50 ps x ln 2 = 34.7 ps of the master's half period: 14.4 GHz
    r = runs["slow_master"]
    assert not r.errors, r.errors[:3]
    assert r.values["fmax_ghz"] == [12.5, 12.5]
    assert check_search(r) == [12.5, 12.5]


@pytest.mark.parametrize("name", ["schematic", "slow_q", "slow_qn"])
def test_clk_q_from_the_raw_file(runs, name):
    r = runs[name]
    assert not r.errors, r.errors[:3]
    printed = r.values["clk_q_ps"]
    for p, plots in enumerate(r.passes()):
        tran = plots[1]
        for e, (tedge, qdir) in enumerate(EDGES):
            to_q, to_qn, _ = edge_delays(tran, tedge, qdir)
            assert printed[2 * p + e] == pytest.approx(max(to_q, to_qn) * 1e12, abs=0.05)
            if name == "slow_q":
                assert to_q > to_qn + 20e-12, (to_q, to_qn)
            if name == "slow_qn":
                assert to_qn > to_q + 20e-12, (to_q, to_qn)


@pytest.mark.parametrize("name", ["slow_q", "slow_qn"])
def test_slow_output_by_hand(runs, name):
    # 500 Ohm x 100 fF to 50 %: 34.7 ps, plus a few ps of the stores and the bench's load
    assert all(34 < x < 42 for x in runs[name].values["clk_q_ps"]), runs[name].values["clk_q_ps"]


def test_clk_q_against_a_second_simulation(runs):
    # The schematic flip-flop in a deck of its own (tests/cases/flipflop/second.sp): the
    # rising edge with D high against the bench's pass-1 figure for that edge.
    spiceinit = kit() / "libs.tech" / "ngspice" / ".spiceinit"
    folder = WORK / "second"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder)
    (folder / "cells.spice").write_text("\n".join(p.read_text() for p in (TAIL,) + SCHEMATIC))
    (folder / "run.sp").write_text(HEADER + (CASES / "second.sp").read_text().split("\n", 1)[1])
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    tran = [p for p in read_raw(folder / "second.raw") if p.name.lower().startswith("transient")][0]
    to_q, to_qn, _ = edge_delays(tran, 2.0e-9, "rise")
    bench = runs["schematic"].values["clk_q_ps"][1]
    assert max(to_q, to_qn) * 1e12 == pytest.approx(bench, abs=1.0)


# ------------------------------------------------------------------ cells that fail

@pytest.mark.parametrize("name", ["falling", "latch"])
def test_wrong_edge_or_a_latch_prints_zero(runs, name):
    # both hold the hold test's bits but store the wrong bit of the pattern
    r = runs[name]
    assert not r.errors, r.errors[:3]
    assert r.values["holdok"] == [1, 1]
    assert r.values["fmax_ghz"] == [0, 0]
    assert len(r.search()) == 2 and all(least < 0 for _, least in r.search())


def test_swing_just_under_threshold_fails_hold(runs):
    r = runs["swing_under"]
    assert not r.errors, r.errors[:3]
    held = r.values["hold1"] + r.values["hold0"]
    assert all(0.145 < abs(x) < 0.15 for x in held), held
    assert r.values["holdok"] == [0, 0]
    assert r.values["fmax_ghz"] == [0, 0]


def test_swing_just_over_threshold_holds(runs):
    r = runs["swing_over"]
    assert not r.errors, r.errors[:3]
    held = r.values["hold1"] + r.values["hold0"]
    assert all(0.15 < abs(x) < 0.155 for x in held), held
    assert r.values["holdok"] == [1, 1]
    assert r.values["fmax_ghz"] == [30, 30]


@pytest.mark.parametrize("name", ["garbled", "missing"])
def test_broken_cell_file_fails(runs, name):
    r = runs[name]
    assert r.errors
    for figure in ("tail_ua", "swing_mv", "clk_q_ps", "fmax_ghz"):
        assert figure not in r.values, (figure, r.values[figure])
