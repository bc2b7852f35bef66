"""gobi_slice.ff_arcs on the hand flop (two hand R-latches) and the flops' stand-ins.

Needs ngspice, the kit under $PDK_ROOT and build/extracted/gobi_tail_1.spice; without
them the tests fail. Runs go under build/char/pytest_ff/.
"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gobi_slice import GobiError
from gobi_slice import ff_arcs
from gobi_slice.arcs import LOADS, SLEWS
from gobi_slice.characterise import corner_setup, pin_capacitance, static_power

from ff_standin import standin

ROOT = Path(__file__).resolve().parent.parent
HAND = Path(__file__).parent / "cases" / "characterise"
CASES = Path(__file__).parent / "cases" / "ff_arcs"
CHAR = ROOT / "build" / "char" / "pytest_ff"
EXTRACTED = ROOT / "build" / "extracted"
FLOP = dict(netlist=HAND / "hand_msr.spice", recipe=HAND / "hand_msr_layout.py")
CONF = HAND / "ff.toml"


def need_tools():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        pytest.fail(f"the kit is not at {kit} (set PDK_ROOT)")
    if not (EXTRACTED / "gobi_tail_1.spice").is_file():
        pytest.fail("build/extracted/gobi_tail_1.spice is missing (signoff extract "
                    "signoff/gobi.toml gobi_tail_1)")
    return kit


def run(param, sub, timing=None, **kw):
    need_tools()
    args = dict(FLOP, **kw)
    return ff_arcs.run_task("hand_msr", param, "tt", ROOT, None, timing, CHAR / sub, CONF,
                            **args)


def second(name, ck, d, meas, t_end):
    """A plain deck of the hand flop, apart from the module's bench: its own sources
    (pwl lists of (time, volts)), 15 fF on Q and on Q_N, and `meas` lines whose
    results are printed; returns {name: value}."""
    kit = need_tools()
    corner = corner_setup("tt", ROOT)
    vdd = corner["vdd"]
    pwl = lambda pts: " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
    inv = lambda pts, lo, hi: [(t, lo + hi - v) for t, v in pts]
    ck_lo, ck_hi, d_lo, d_hi = vdd - 1.10, vdd - 0.85, vdd - 0.20, vdd - 0.03
    deck = "\n".join(
        ["* second simulation of tests/test_ff_arcs.py"] + corner["models"]
        + [f".temp {corner['temp']}",
           f".include {(EXTRACTED / 'gobi_tail_1.spice').resolve()}",
           f".include {(HAND / 'hand_msr.spice').resolve()}",
           f"Vcc vcc 0 {vdd}", f"Vref ref 0 {vdd}", "Iref ref vb 250u",
           "Xref vb vb 0 ref 0 gobi_tail_1",
           "Xdut q qn d dn ck ckn vb 0 vcc 0 hand_msr",
           f"Vck ck 0 pwl({pwl(ck)})", f"Vckn ckn 0 pwl({pwl(inv(ck, ck_lo, ck_hi))})",
           f"Vd d 0 pwl({pwl(d)})", f"Vdn dn 0 pwl({pwl(inv(d, d_lo, d_hi))})",
           "Cq q 0 15f", "Cqn qn 0 15f",
           ".control", "set num_threads=1", f"tran 0.1p {t_end:.6g} 0 0.5p",
           "let dq = v(q) - v(qn)"] + meas
        + [".endc", ".end", ""])
    folder = CHAR / "second" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "deck.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    (folder / "ngspice.log").write_text(out.stdout + out.stderr)
    got = dict(re.findall(r"^(m_\w+)\s*=\s*(\S+)", out.stdout, re.M))
    assert got, out.stdout[-2000:] + out.stderr[-2000:]
    return {k: float(v) for k, v in got.items()}


def levels():
    vdd = corner_setup("tt", ROOT)["vdd"]
    return vdd - 1.10, vdd - 0.85, vdd - 0.20, vdd - 0.03


def ramp(t50, slew, a, z):
    full = slew / 0.6
    return [(t50 - full / 2, a), (t50 + full / 2, z)]


# --- no ngspice -------------------------------------------------------------------------

def test_tasks_of_a_flop():
    assert ff_arcs.tasks("gobi_msr_1") == [("ckq", 0), ("ckq", 1), ("ckq", 2),
                                           ("setup", "rise"), ("setup", "fall"),
                                           ("hold", "rise"), ("hold", "fall")]


def _delay(pin, slew, value):
    rows = {k: [[value + i * 1e-12 for i in range(3)]]
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    return {"pin": pin, "related_pin": "CK", "timing_type": "rising_edge",
            "timing_sense": "non_unate", "index_1": [slew], "index_2": list(LOADS),
            "tables": rows, "method": "m", "runs": 3, "cpu_s": 1.0}


def _cons(kind, table, values):
    return {"pin": "D", "related_pin": "CK", "timing_type": f"{kind}_rising",
            "index_1": list(SLEWS), "tables": {table: values}, "method": kind,
            "runs": 23, "cpu_s": 2.0}


def _results():
    res = [{"entries": [_delay("Q", s, 20e-12 + k * 1e-12),
                        _delay("Q_N", s, 30e-12 + k * 1e-12)]} for k, s in enumerate(SLEWS)]
    for kind in ("setup", "hold"):
        res += [{"entries": [_cons(kind, "rise_constraint", [1e-12, 2e-12, 3e-12])]},
                {"entries": [_cons(kind, "fall_constraint", [6e-12, 5e-12, 4e-12])]}]
    return res


def test_collect_in_either_order():
    """Results in both orders give the same entries: CK -> Q, CK -> Q_N, setup, hold,
    each table's rows in slew order."""
    a = ff_arcs.collect("hand_msr", _results())
    b = ff_arcs.collect("hand_msr", list(reversed(_results())))
    assert a == b
    assert [(e["timing_type"], e["pin"]) for e in a] == [
        ("rising_edge", "Q"), ("rising_edge", "Q_N"), ("setup_rising", "D"),
        ("hold_rising", "D")]
    assert [r[0] for r in a[0]["tables"]["cell_rise"]] == pytest.approx([20e-12, 21e-12,
                                                                        22e-12])
    assert a[3]["tables"]["fall_constraint"] == [6e-12, 5e-12, 4e-12]


def test_characteriser_collects_ff_tasks():
    """characterise.timing_entries takes the ff tasks' results through ff_arcs.collect."""
    from gobi_slice.characterise import timing_entries
    got = timing_entries("hand_msr", [("ff", r) for r in _results()], ROOT)
    assert got == ff_arcs.collect("hand_msr", _results())


def test_collect_without_hold_fails():
    res = [r for r in _results() if not any(e.get("method") == "hold" for e in r["entries"])]
    with pytest.raises(GobiError, match=r"a flop's entries are .* these are "
                                        r"\['rising_edge', 'rising_edge', 'setup_rising'\]"):
        ff_arcs.collect("hand_msr", res)


def test_latch_recipe_refused():
    need_tools()
    with pytest.raises(GobiError, match=r"no FLOP in its recipe: gobi_slice.ff_arcs "
                                        r"measures flip-flops only"):
        ff_arcs.run_task("hand_rlatch", ("ckq", 0), "tt", ROOT, None, None, CHAR / "latch",
                         HAND / "latch.toml", netlist=HAND / "hand_rlatch.spice",
                         recipe=HAND / "hand_rlatch_layout.py")


# --- CK -> Q ----------------------------------------------------------------------------

def test_ck_to_q_rows():
    """At the 5 ps slew: every delay and transition positive and growing with the load,
    Q and Q_N non_unate from CK; three runs, the load on both outputs."""
    res = run(("ckq", 0), "ckq")
    assert res["runs"] == 3
    q, qn = res["entries"]
    assert (q["pin"], q["related_pin"], q["timing_type"], q["timing_sense"]) == \
        ("Q", "CK", "rising_edge", "non_unate")
    assert qn["pin"] == "Q_N"
    for e in (q, qn):
        for name, rows in e["tables"].items():
            assert 0 < rows[0][0] < rows[0][1] < rows[0][2] < 200e-12, (name, rows)
    deck = (Path(q["run_dirs"][2]) / "deck.sp").read_text()
    assert re.search(r"^Cload_q p_q 0 4e-14$", deck, re.M), deck
    assert re.search(r"^Cload_q_n p_q_n 0 4e-14$", deck, re.M), deck


def test_ck_to_q_against_a_second_simulation():
    """Q rising at 15 ps and 15 fF: delay and 20-80 % transition from a deck written
    here, with other phase lengths, within 0.3 ps and 0.5 ps."""
    res = run(("ckq", 1), "ckq_second")
    q = res["entries"][0]
    delay, trans = q["tables"]["cell_rise"][0][1], q["tables"]["rise_transition"][0][1]
    ck_lo, ck_hi, d_lo, d_hi = levels()
    ck = ([(0, ck_lo)] + ramp(100e-12, 15e-12, ck_lo, ck_hi)
          + ramp(600e-12, 15e-12, ck_hi, ck_lo) + ramp(1100e-12, 15e-12, ck_lo, ck_hi))
    d = [(0, d_lo)] + ramp(800e-12, 15e-12, d_lo, d_hi)
    ck_mid = (ck_lo + ck_hi) / 2
    meas = ["meas tran m_lo find v(q) at=1080p", "meas tran m_hi find v(q) at=1580p",
            "let q50 = m_lo + 0.5 * (m_hi - m_lo)", "let q20 = m_lo + 0.2 * (m_hi - m_lo)",
            "let q80 = m_lo + 0.8 * (m_hi - m_lo)",
            f"meas tran m_delay trig v(ck) val={ck_mid:.6g} rise=2 targ v(q) val=$&q50 "
            f"rise=1 td=1000p",
            "meas tran m_t20 when v(q)=$&q20 rise=1 td=1000p",
            "meas tran m_t80 when v(q)=$&q80 rise=1 td=1000p",
            "let m_trans = m_t80 - m_t20", "print m_lo m_hi m_delay m_trans"]
    got = second("ckq", ck, d, meas, 1600e-12)
    assert got["m_hi"] - got["m_lo"] > 0.2, got
    assert delay == pytest.approx(got["m_delay"], abs=0.3e-12), (delay, got)
    assert trans == pytest.approx(got["m_trans"], abs=0.5e-12), (trans, got)


# --- setup and hold ---------------------------------------------------------------------

def _store_deck(name, x, kind, d_up):
    """The flop stores the old value on a first rising edge at 100 ps, CK falls at
    400 ps and rises again at 800 ps; D goes to the new value at 800 ps - x (setup) or
    800 ps + x (hold); s (Q - Q_N) for the new value, least from 900 to 1100 ps and at
    1100 ps."""
    ck_lo, ck_hi, d_lo, d_hi = levels()
    ck = ([(0, ck_lo)] + ramp(100e-12, 5e-12, ck_lo, ck_hi)
          + ramp(400e-12, 5e-12, ck_hi, ck_lo) + ramp(800e-12, 5e-12, ck_lo, ck_hi))
    t_d = 800e-12 - x if kind == "setup" else 800e-12 + x
    a, z = (d_lo, d_hi) if d_up else (d_hi, d_lo)
    d = [(0, a)] + ramp(t_d, 5e-12, a, z)
    sign = "" if d_up else "-"
    meas = [f"let s = {sign}dq", "meas tran m_least min s from=900p to=1100p",
            "meas tran m_end find s at=1100p", "print m_least m_end"]
    return second(name, ck, d, meas, 1110e-12)


def test_setup_against_a_second_simulation():
    """Setup of D rising at the 5 ps clock slew: the flop stores 1 with D at the figure
    and not with D 1 ps later, in a deck written here."""
    res = run(("setup", "rise"), "setup_rise")
    e = res["entries"][0]
    assert (e["timing_type"], e["pin"], e["related_pin"]) == ("setup_rising", "D", "CK")
    s = e["tables"]["rise_constraint"]
    assert len(s) == 3 and all(-30e-12 < x < 30e-12 for x in s), s
    assert res["runs"] == (2 + 7) + 2 * (2 + 5)
    at = _store_deck("setup_at", s[0], "setup", True)
    late = _store_deck("setup_late", s[0] - 1e-12, "setup", True)
    assert at["m_least"] >= 0.150, (s[0], at)
    assert late["m_least"] < 0.150, (s[0], late)


def test_hold_against_a_second_simulation():
    """Hold of D falling at the 5 ps clock slew: with D falling at CK + the figure the
    flop keeps 1 (s (Q - Q_N) for 0 stays below -150 mV at the end), with D 3 ps
    earlier it stores 0."""
    res = run(("hold", "fall"), "hold_fall")
    e = res["entries"][0]
    assert (e["timing_type"], e["pin"]) == ("hold_rising", "D")
    h = e["tables"]["fall_constraint"]
    assert res["runs"] == 3 + (2 + 7) + 2 * (2 + 5)
    at = _store_deck("hold_at", h[0], "hold", False)
    early = _store_deck("hold_early", h[0] - 3e-12, "hold", False)
    assert at["m_end"] <= -0.150, (h[0], at)
    assert early["m_end"] >= 0.150, (h[0], early)


def test_bracket_just_short_of_the_boundary_fails():
    """The setup of D rising at 5 ps is 11 ps on this flop (its boundary above 10.5 ps):
    a first bracket ending at 10.5 ps fails at its passing end, one ending at 11 ps
    holds the boundary."""
    with pytest.raises(GobiError, match=r"setup of D rising, clock slew 5 ps: the bracket "
                                        r"-32 \.\. 10\.5 ps does not hold the pass/fail "
                                        r"boundary: it fails at its passing end"):
        run(("setup", "rise"), "bracket", timing={"bracket": (-32e-12, 10.5e-12)})
    res = run(("setup", "rise"), "bracket_held", timing={"bracket": (-32e-12, 11e-12)})
    assert 10.5e-12 < res["entries"][0]["tables"]["rise_constraint"][0] <= 11e-12


def test_step_count_one_short_fails():
    """64 ps to 0.5 ps takes 7 steps; 6 leave 1 ps."""
    with pytest.raises(GobiError, match=r"step count reached: after 6 steps the bracket "
                                        r"is .* wider than the resolution 0\.5 ps"):
        run(("hold", "rise"), "steps", timing={"first_steps": 6})


def test_latch_in_place_of_a_flop_fails(tmp_path):
    """uncrossed.sed gives the master the slave's clock: D taken after the edge still
    reaches Q, so the setup search passes at the bracket's failing end."""
    need_tools()
    line = (CASES / "uncrossed.sed").read_text().strip()
    m = re.fullmatch(r"s/(.*)/(.*)/", line)
    new, n = re.subn(m.group(1), m.group(2), (HAND / "hand_msr.spice").read_text(),
                     count=1, flags=re.M)
    assert n == 1
    bad = tmp_path / "hand_msr.spice"
    bad.write_text(new)
    with pytest.raises(GobiError, match=r"passes at its failing end"):
        run(("setup", "fall"), "uncrossed", netlist=bad)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GobiError, match=r"no extracted netlist of hand_msr"):
        run(("ckq", 0), "missing", netlist=tmp_path / "hand_msr.spice")


def test_unknown_task_fails():
    with pytest.raises(GobiError, match=r"unknown kind"):
        run(("width", 0), "unknown")


# --- static power and pin capacitance against the latch ---------------------------------

def test_static_power_and_d_capacitance_against_the_latch():
    """The hand flop is two hand latches: its static power is twice the latch's (within
    1 %), and D with the clock low drives the master as the latch's D does while it
    tracks (within 5 %)."""
    need_tools()
    flop = dict(root=ROOT, config=CONF, char_dir=CHAR / "power", **FLOP)
    latch = dict(root=ROOT, config=HAND / "latch.toml", char_dir=CHAR / "power",
                 netlist=HAND / "hand_rlatch.spice", recipe=HAND / "hand_rlatch_layout.py")
    pf = static_power("hand_msr", "tt", **flop)
    pl = static_power("hand_rlatch", "tt", **latch)
    assert len(pf["states"]) == 8
    assert pf["leakage_uw"] == pytest.approx(2 * pl["leakage_uw"], rel=0.01), (pf, pl)
    cf = pin_capacitance("hand_msr", "D", "tt", **flop)["D"]["capacitance_ff"]
    cl = pin_capacitance("hand_rlatch", "D", "tt", **latch)["D"]["capacitance_ff"]
    assert cf == pytest.approx(cl, rel=0.05), (cf, cl)


# --- the stand-in of gobi_msr_1 ---------------------------------------------------------

def test_standin_ck_to_q():
    """gobi_msr_1's schematic over the extracted gobi_rlatch_lp1: CK -> Q at 15 ps is
    some tens of ps, both edges."""
    need_tools()
    net = standin("gobi_msr_1", CHAR / "standin")
    res = ff_arcs.run_task("gobi_msr_1", ("ckq", 1), "tt", ROOT, None, None,
                           CHAR / "standin", CONF, netlist=net,
                           recipe=CASES / "gobi_msr_1_layout.py")
    q = res["entries"][0]
    for name in ("cell_rise", "cell_fall"):
        assert all(10e-12 < x < 60e-12 for x in q["tables"][name][0]), q["tables"]


# --- the characteriser's pool -----------------------------------------------------------

def test_characterise_runs_a_flop(tmp_path, monkeypatch):
    """characterise() on hand_msr as a library cell, in a root of its own (the recipe
    under cells/, the netlists under build/extracted/): static power, the four signal
    pins and the bias pins, and the four timing entries of the flop."""
    need_tools()
    from gobi_slice import build
    from gobi_slice.characterise import characterise
    (tmp_path / "cells" / "hand_msr").mkdir(parents=True)
    shutil.copy(HAND / "hand_msr_layout.py", tmp_path / "cells" / "hand_msr" / "layout.py")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(HAND / "hand_msr.spice", tmp_path / "build" / "extracted")
    shutil.copy(EXTRACTED / "gobi_tail_1.spice", tmp_path / "build" / "extracted")
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "gobi.limits.toml", tmp_path / "signoff")
    monkeypatch.setattr(build, "CELLS", ["hand_msr"])
    res = characterise("tt", ["hand_msr"], tmp_path, jobs=2, config=CONF)["hand_msr"]
    assert res["timing_arcs"] == 4
    assert res["timing_runs"] == 3 * 3 + 2 * 23 + 2 * 26
    # static power, the two signal pairs, VB (its op and its step), VB_EF
    assert res["runs"] == res["timing_runs"] + 1 + 2 + 2 + 1
    data = json.loads((tmp_path / "build" / "char" / "tt" / "hand_msr.json").read_text())
    assert [e["timing_type"] for e in data["timing_arcs"]] == \
        ["rising_edge", "rising_edge", "setup_rising", "hold_rising"]
    assert set(data["pins"]) == {"D", "D_N", "CK", "CK_N", "VB", "VB_EF"}
    assert len(data["static_power"]["states"]) == 8
