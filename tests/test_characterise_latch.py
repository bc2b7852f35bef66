"""gobi_slice.characterise on latches and bias references: per-pin levels from the
configuration, a latch's states reached by a transient, VB_EF from a reference current
into a diode-connected cell named in the fixture.

Inputs in tests/cases/characterise/: hand_rlatch.spice (a hand-made R-latch in the flat
form of build/extracted/*.spice, ideal 1 kOhm loads), hand_ef.spice and hand_sink.spice
(an emitter follower and its sink), their recipes (*_layout.py: PINS, FUNCTIONS, LATCH)
and configurations (latch.toml, ef.toml; the form of signoff/gobi.toml's [[cell]]). The
runs go under build/char/pytest_latch/. They need ngspice, the kit under $PDK_ROOT and
build/extracted/gobi_tail_1.spice (the VB reference's replica); without them the tests
fail, they do not skip.
"""

import os
import re
import shutil
from pathlib import Path

import pytest

from gobi_slice import GobiError
from gobi_slice.characterise import (DEFAULT_LEVELS, cell_config, cell_pins, input_levels,
                                     latch_phases, pin_capacitance, static_power)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"
CHAR = ROOT / "build" / "char" / "pytest_latch"
EXTRACTED = ROOT / "build" / "extracted"
LATCH = dict(root=ROOT, netlist=CASES / "hand_rlatch.spice", config=CASES / "latch.toml",
             recipe=CASES / "hand_rlatch_layout.py")


def need_tools():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        pytest.fail(f"the kit is not at {kit} (set PDK_ROOT)")
    if not (EXTRACTED / "gobi_tail_1.spice").is_file():
        pytest.fail("build/extracted/gobi_tail_1.spice is missing (signoff extract "
                    "signoff/gobi.toml gobi_tail_1)")


def latch_pins():
    return cell_pins("hand_rlatch", ROOT, recipe=CASES / "hand_rlatch_layout.py")


def config(tmp_path, table):
    path = tmp_path / "conf.toml"
    path.write_text("# a test configuration\n[library]\ncells = []\n\n[[cell]]\n"
                    "name = \"gobi_tail_1\"\n\n[[cell]]\nname = \"hand_rlatch\"\n"
                    + table + "\n")
    return path


# --- levels per pin pair (no ngspice) ---------------------------------------------------

def test_levels_per_pair_from_the_configuration():
    """latch.toml: clock pair at vdd - 1.10 / vdd - 0.85, data pair at vdd - 0.20 /
    vdd - 0.03; CK_N and D_N are written high level first and are read low, high."""
    pins = latch_pins()
    conf = cell_config("hand_rlatch", pins, ROOT, CASES / "latch.toml")
    got = input_levels("hand_rlatch", pins, conf)
    assert got == {"D": [-0.2, -0.03], "D_N": [-0.2, -0.03],
                   "CK": [-1.1, -0.85], "CK_N": [-1.1, -0.85]}
    assert "Q" not in got            # output levels are signoff's (swing), not driven


@pytest.mark.parametrize("order", ["clock first", "data first"])
def test_levels_per_pair_in_both_orders(tmp_path, order):
    """The two pairs' levels swapped between them, and written in both orders: each pin
    gets its own pair's levels, low below high."""
    ck = 'CK = ["vdd - 0.03", "vdd - 0.20"], CK_N = ["vdd - 0.20", "vdd - 0.03"]'
    d = 'D = ["vdd - 0.85", "vdd - 1.10"], D_N = ["vdd - 1.10", "vdd - 0.85"]'
    items = [ck, d] if order == "clock first" else [d, ck]
    path = config(tmp_path, f"levels = {{{', '.join(items)}}}")
    pins = latch_pins()
    got = input_levels("hand_rlatch", pins, cell_config("hand_rlatch", pins, ROOT, path))
    assert got == {"CK": [-0.2, -0.03], "CK_N": [-0.2, -0.03],
                   "D": [-1.1, -0.85], "D_N": [-1.1, -0.85]}


def test_caller_levels_go_over_the_configuration():
    pins = latch_pins()
    conf = cell_config("hand_rlatch", pins, ROOT, CASES / "latch.toml")
    got = input_levels("hand_rlatch", pins, conf, {"CK": (-0.9, -1.0),
                                                   "CK_N": [-1.0, -0.9]})
    assert got["CK"] == got["CK_N"] == [-1.0, -0.9] and got["D"] == [-0.2, -0.03]
    got = input_levels("hand_rlatch", pins, conf, {"in_low": -0.95})
    assert got["CK"] == [-0.95, -0.85] and got["D"] == [-0.95, -0.03]
    with pytest.raises(GobiError, match="CK: low level -0.5 is not below the high"):
        input_levels("hand_rlatch", pins, conf, {"in_low": -0.5})


def test_cell_without_levels_takes_the_defaults():
    """gobi_cs_1's table in signoff/gobi.toml; a cell with no table and no latch (the
    defaults, as before the per-pin levels)."""
    pins = cell_pins("gobi_cs_1", ROOT)
    conf = cell_config("gobi_cs_1", pins, ROOT)
    assert input_levels("gobi_cs_1", pins, conf) == {"IN": [-1.05, -0.85],
                                                     "IN_N": [-1.05, -0.85]}
    empty = dict(conf, table=False, lines={}, levels={})
    d = [DEFAULT_LEVELS["in_low"], DEFAULT_LEVELS["in_high"]]
    assert input_levels("gobi_cs_1", pins, empty) == {"IN": d, "IN_N": d}


@pytest.mark.parametrize("table, pattern", [
    ('levels = {D = ["vdd - 0.20", "vdd - 0.03"], D_N = ["vdd - 0.20", "vdd - 0.03"], '
     'CK = ["vdd - 1.10", "vdd - 0.85"]}', r"no levels for CK_N in its levels"),
    ('levels = {D = ["vdd * 0.20", "vdd - 0.03"]}', r"level 'vdd \* 0.20' of D is not"),
    ('levels = {D = [0.9, 1.2]}', r"level 0.9 of D is not `vdd - X`"),
    ('levels = {D = ["vdd - 0.20"]}', r"levels of D: \['vdd - 0.20'\] is not two levels"),
    ('levels = {D = ["vdd - 0.2", "vdd - 0.2"]}', r"a low and a high level must differ"),
    ('levels = "vdd - 0.2"', r"is not a table of pins"),
    ('levels = {D = ["vdd - 0.20", "vdd - 0.03"], D_N = ["vdd - 0.25", "vdd - 0.03"], '
     'CK = ["vdd - 1.10", "vdd - 0.85"], CK_N = ["vdd - 1.10", "vdd - 0.85"]}',
     r"the pair D/D_N has levels"),
])
def test_garbled_or_missing_levels_fail_with_file_and_line(tmp_path, table, pattern):
    path = config(tmp_path, "legal = \"(D ^ D_N) & (CK ^ CK_N)\"\n" + table)
    pins = latch_pins()
    with pytest.raises(GobiError, match=pattern) as e:
        input_levels("hand_rlatch", pins, cell_config("hand_rlatch", pins, ROOT, path))
    assert e.value.path == str(path), str(e.value)
    assert path.read_text().splitlines()[e.value.line - 1].startswith("levels = "), \
        str(e.value)


def test_latch_without_a_table_fails(tmp_path):
    path = tmp_path / "conf.toml"
    path.write_text('[[cell]]\nname = "gobi_cs_1"\n')
    pins = latch_pins()
    with pytest.raises(GobiError, match="no levels for D, D_N, CK, CK_N in no \\[\\[cell\\]\\] "
                                        "table for it; a latch must state"):
        input_levels("hand_rlatch", pins, cell_config("hand_rlatch", pins, ROOT, path))


def test_missing_configuration_given_by_the_caller_fails(tmp_path):
    with pytest.raises(GobiError, match="no such configuration file"):
        cell_config("hand_rlatch", latch_pins(), ROOT, tmp_path / "gone.toml")


def test_latch_phases():
    """Six states: tracking D high, held storing 1 with D high then low, tracking D low,
    held storing 0 with D low then high; each held one follows the phase that set it."""
    got = [(st["CK"], st["D"], s, o) for st, s, o in latch_phases(latch_pins())]
    assert got == [("high", "high", 1, True), ("low", "high", 1, False),
                   ("low", "low", 1, False), ("high", "low", 0, True),
                   ("low", "low", 0, False), ("low", "high", 0, False)]


# --- the hand latch in ngspice ----------------------------------------------------------

@pytest.fixture(scope="module")
def latch_power():
    need_tools()
    if CHAR.exists():
        shutil.rmtree(CHAR)
    return static_power("hand_rlatch", "tt", char_dir=CHAR / "latch", **LATCH)


def test_latch_static_power_by_hand(latch_power):
    """hand_rlatch at tt: its VCC pin carries the tail current through one load: the
    reference's 250 uA mirrored 1:1 by the tail (the same npn13G2 and rppd as the
    replica gobi_tail_1) less the base currents that come from CK and D (under 1 uA
    each at a current gain of some hundreds). Hand figure: 2.5 V x 250 uA = 625 uW;
    each state within 2% (a factor of 2 either way, or a lost or doubled tail, is far
    outside)."""
    states = latch_power["states"]
    assert len(states) == 6
    for st in states:
        assert abs(st["power_uw"] - 625.0) / 625.0 < 0.02, st
    assert latch_power["leakage_uw"] == pytest.approx(
        sum(s["power_uw"] for s in states) / 6, rel=1e-12)


def test_latch_states_hold_what_tracking_set(latch_power):
    """Every state shows its stored value: Q - Q_N = +-I R = +-250 mV (ideal 1 kOhm
    loads) within 10%, its sign that of the value stored by the preceding tracking
    phase, also in the held states whose D is the other way. An operating point left to
    itself in hold would give the same sign in both held halves (or 0 at the balance)."""
    for st in latch_power["states"]:
        v = st["outputs_v"]
        diff = v["Q"] - v["Q_N"]
        want = 0.25 if st["stored"] == 1 else -0.25
        assert abs(diff - want) < 0.025, st
        assert max(v.values()) == pytest.approx(2.5, abs=0.005), st
    held = [s for s in latch_power["states"] if s["phase"] == "holding"]
    assert sorted((s["inputs"]["D"], s["stored"]) for s in held) == [
        ("high", 0), ("high", 1), ("low", 0), ("low", 1)]


def test_latch_states_take_each_pairs_levels(latch_power):
    """CK at vdd - 0.85 / vdd - 1.10 and D at vdd - 0.03 / vdd - 0.20 (2.5 V)."""
    for st in latch_power["states"]:
        v, ins = st["pin_v"], st["inputs"]
        for pin, (lo, hi) in (("CK", (1.40, 1.65)), ("CK_N", (1.40, 1.65)),
                              ("D", (2.30, 2.47)), ("D_N", (2.30, 2.47))):
            assert v[pin] == pytest.approx(hi if ins[pin] == "high" else lo, abs=1e-6), st


def test_latch_pin_capacitance_in_tracking():
    """D and CK with the latch tracking (CK high in the base state); VB_EF against the
    hand netlist's only capacitance on it, Cw0 = 1 fF, within 2%."""
    need_tools()
    d = pin_capacitance("hand_rlatch", "D", "tt", char_dir=CHAR / "latch", **LATCH)
    deck = (CHAR / "latch" / "tt" / "runs" / "hand_rlatch" / "pin_D" / "deck.sp").read_text()
    assert re.search(r"^\.param s_ck=1\.65$", deck, re.M), deck      # CK high: tracking
    assert d["D"]["from_v"] == pytest.approx(2.30) and d["D"]["to_v"] == pytest.approx(2.47)
    ck = pin_capacitance("hand_rlatch", "CK", "tt", char_dir=CHAR / "latch", **LATCH)
    assert ck["CK"]["from_v"] == pytest.approx(1.40) and ck["CK"]["to_v"] == pytest.approx(1.65)
    for rec in (d["D"], d["D_N"], ck["CK"], ck["CK_N"]):
        assert 1.0 < rec["capacitance_ff"] < 50.0, rec
    vbef = pin_capacitance("hand_rlatch", "VB_EF", "tt", char_dir=CHAR / "latch", **LATCH)
    assert vbef["VB_EF"]["capacitance_ff"] == pytest.approx(1.0, rel=0.02)


def test_latch_that_does_not_hold_fails(tmp_path):
    """The feedback cut: the latching pair's bases on their own collectors (diodes), so
    that nothing holds the value while CK is low. The run must fail, not give a figure."""
    need_tools()
    text = (CASES / "hand_rlatch.spice").read_text()
    text, n = re.subn(r"^XQ5 Q_N Q tl", "XQ5 Q_N Q_N tl", text, flags=re.M)
    text, m = re.subn(r"^XQ6 Q Q_N tl", "XQ6 Q Q tl", text, flags=re.M)
    assert n == m == 1
    cut = tmp_path / "hand_rlatch.spice"
    cut.write_text(text)
    with pytest.raises(GobiError, match=r"it did not hold"):
        static_power("hand_rlatch", "tt", char_dir=CHAR / "cut",
                     **dict(LATCH, netlist=cut))


def test_latch_unsettled_fails():
    """A 5 ps window after each 20 ps ramp: I(VCC) is still moving."""
    need_tools()
    with pytest.raises(GobiError, match="not settled"):
        static_power("hand_rlatch", "tt", char_dir=CHAR / "short",
                     timing={"static_window": 5e-12}, **LATCH)


# --- VB_EF from a reference current (the EF) -------------------------------------------

@pytest.fixture
def ef(tmp_path):
    need_tools()
    ext = tmp_path / "extracted"
    ext.mkdir()
    shutil.copy(EXTRACTED / "gobi_tail_1.spice", ext)
    shutil.copy(CASES / "hand_sink.spice", ext)
    return dict(root=ROOT, netlist=CASES / "hand_ef.spice", config=CASES / "ef.toml",
                recipe=CASES / "hand_ef_layout.py", extracted=ext)


def test_ef_vb_ef_from_the_reference(ef):
    """hand_ef at tt, VB_EF from 220 uA into a diode-connected hand_sink (ef.toml's
    fixture): each sink is the same npn13G2 and rppd, so it mirrors 220 uA; the VCC pin
    carries both followers' collector currents, 2 x 220 uA less their base currents
    (from A, A_N, under 1 uA each). Hand figure: 2.5 V x 440 uA = 1100 uW, within 3%
    (the sinks' VCE is some 0.6 V above the reference's, their Early effect a percent or
    two). With VB_EF on a fixed 0 V instead (the caller's vb_ef), the sinks are off."""
    rec = static_power("hand_ef", "tt", char_dir=CHAR / "ef", **ef)
    for st in rec["states"]:
        assert abs(st["power_uw"] - 1100.0) / 1100.0 < 0.03, st
        # VB_EF's own current: the two sinks' base currents, into the pin
        assert 0 < st["pin_current_ua"]["VB_EF"] < 5, st
    deck = Path(rec["runs"][0]["run_dir"], "deck.sp").read_text()
    assert "Iref_vb_ef ccref r_vb_ef 0.00022" in deck
    assert "Xref_vb_ef r_vb_ef vbref r_vb_ef ccref 0 hand_sink" in deck
    off = static_power("hand_ef", "tt", char_dir=CHAR / "ef_off", levels={"vb_ef": 0.0},
                       **ef)
    for st in off["states"]:
        assert st["power_uw"] < 5, st


def test_ef_bias_pins_capacitance(ef):
    """VB passes through hand_ef with only Cw0 = 1 fF on it: 1 fF within 2%. VB_EF is
    stepped around the reference's operating value."""
    vb = pin_capacitance("hand_ef", "VB", "tt", char_dir=CHAR / "ef", **ef)["VB"]
    assert vb["capacitance_ff"] == pytest.approx(1.0, rel=0.02)
    vbef = pin_capacitance("hand_ef", "VB_EF", "tt", char_dir=CHAR / "ef", **ef)["VB_EF"]
    assert 0.8 < vbef["operating_v"] < 2.0 and "bias reference" in vbef["method"]
    assert vbef["capacitance_ff"] > 0


@pytest.mark.parametrize("fixture, pattern", [
    ("Iref VCC VB 250u", r"holds 0 and 0"),
    ("Iref_ef VCC VB_EF 220u", r"holds 1 and 0"),
    ("Iref_ef VCC VB_EF 22x0u\\nXref_ef VB_EF VB VB_EF VCC VEE hand_sink",
     r"'22x0u' is no positive current"),
    ("Iref_ef VEE VB_EF 220u\\nXref_ef VB_EF VB VB_EF VCC VEE hand_sink",
     r"comes from VEE, which is neither VCC nor a supply of the fixture's own"),
    ("Iref_ef REF VB_EF 220u\\nXref_ef VB_EF VB VB_EF REF VEE hand_sink",
     r"comes from REF, which is neither VCC nor a supply of the fixture's own"),
    ("Iref_ef VCC VB_EF 220u\\nXref_ef VB_EF VB_EF VCC VEE hand_sink", r"4 nodes, but"),
    ("Iref_ef VCC VB_EF 220u\\nXref_ef VB_EF VB VB_EF VCC VEE nosuch",
     r"no extracted netlist of nosuch"),
])
def test_ef_reference_garbled_fails(ef, tmp_path, fixture, pattern):
    path = tmp_path / "ef.toml"
    path.write_text('[[cell]]\nname = "hand_ef"\n'
                    'levels = {A = ["vdd - 0.20", "vdd - 0.03"], '
                    'A_N = ["vdd - 0.20", "vdd - 0.03"]}\n'
                    'bias = {VB = "open", VB_EF = "open"}\n'
                    f'fixture = "{fixture}"\n')
    with pytest.raises(GobiError, match=pattern):
        static_power("hand_ef", "tt", char_dir=CHAR / "ef_bad", **dict(ef, config=path))


def test_ef_reference_on_its_own_supply(ef, tmp_path):
    """The reference fed from a supply of the fixture's own (Vref on REF, as signoff/gobi.toml
    gives every fixture, so that the reference is not counted in the cell's VCC draw):
    accepted, and the cell's static power is the same hand figure, 2.5 V x 440 uA."""
    path = tmp_path / "ef.toml"
    path.write_text('[[cell]]\nname = "hand_ef"\n'
                    'levels = {A = ["vdd - 0.20", "vdd - 0.03"], '
                    'A_N = ["vdd - 0.20", "vdd - 0.03"]}\n'
                    'bias = {VB = "open", VB_EF = "open"}\n'
                    'fixture = "Vref REF 0 2.5\\nIref_ef REF VB_EF 220u\\n'
                    'Xref_ef VB_EF VB VB_EF REF VEE hand_sink"\n')
    rec = static_power("hand_ef", "tt", char_dir=CHAR / "ef_ref", **dict(ef, config=path))
    for st in rec["states"]:
        assert abs(st["power_uw"] - 1100.0) / 1100.0 < 0.03, st
    # the reference cell's supply port is the reference's own supply, ccref, not a new node
    deck = Path(rec["runs"][0]["run_dir"], "deck.sp").read_text()
    assert "Xref_vb_ef r_vb_ef vbref r_vb_ef ccref 0 hand_sink" in deck
    assert "r_ref" not in deck


def test_ef_bias_that_is_no_voltage_fails(ef, tmp_path):
    path = tmp_path / "ef.toml"
    path.write_text('[[cell]]\nname = "hand_ef"\nbias = {VB = "open", VB_EF = "half"}\n')
    with pytest.raises(GobiError, match=r"bias VB_EF = 'half' is neither a voltage") as e:
        static_power("hand_ef", "tt", char_dir=CHAR / "ef_bad", **dict(ef, config=path))
    assert e.value.path == str(path) and e.value.line == 3


# --- a recipe's own TIMING --------------------------------------------------------------

def test_recipe_timing_reaches_both_benches():
    from gobi_slice.characterise import _Bench, DEFAULT_TIMING
    from gobi_slice.latch_arcs import LatchBench, LATCH_TIMING
    need_tools()
    timed = dict(LATCH, recipe=CASES / "timed_layout.py")
    b = _Bench("hand_rlatch", "tt", **timed)
    assert b.timing["settle"] == 300e-12 and b.timing["ramp"] == DEFAULT_TIMING["ramp"]
    lb = LatchBench("hand_rlatch", "tt", **timed)
    assert lb.t["bracket"] == (-40e-12, 80e-12) and lb.t["settle"] == 300e-12
    assert lb.t["first_steps"] == LATCH_TIMING["first_steps"]
    # the caller's timing goes over the recipe's
    lb = LatchBench("hand_rlatch", "tt", timing={"bracket": (-8e-12, 8e-12)}, **timed)
    assert lb.t["bracket"] == (-8e-12, 8e-12)
    # a recipe without TIMING keeps the tables' own
    assert _Bench("hand_rlatch", "tt", **LATCH).timing["settle"] == DEFAULT_TIMING["settle"]


@pytest.mark.parametrize("case, words", [("unknown_timing", r"unknown keys \['setle'\]"),
                                         ("list_timing", "is a list, not a dict")])
def test_garbled_recipe_timing_fails(case, words):
    from gobi_slice.characterise import recipe_timing
    with pytest.raises(GobiError, match=words):
        recipe_timing("hand_rlatch", ROOT, CASES / f"{case}_layout.py")
