"""gobi_slice.schematic (cell schematic reader) and gobi_slice.util.atomic_write.

Inputs are in tests/cases/schematic/ (see its README): a file that must be refused marks
the line the error has to name with the words "error here".
"""

import json
import os
import re
from pathlib import Path

import pytest

from gobi_slice import GobiError
from gobi_slice.schematic import (KINDS, check_kit, device_sizes, load_cell, parse_value,
                                  read_schematic)
from gobi_slice.util import atomic_write

CASES = Path(__file__).parent / "cases" / "schematic"
BAD = CASES / "bad"


def marked_line(path):
    for n, text in enumerate(Path(path).read_text().splitlines(), 1):
        if "error here" in text:
            return n
    raise AssertionError(f"{path} has no 'error here' mark")


def refused(path, call, *words):
    """Run call(); it must raise a GobiError naming `path` at its marked line."""
    line = marked_line(path)
    with pytest.raises(GobiError) as e:
        call()
    err = e.value
    assert Path(err.path).name == Path(path).name
    assert err.line == line
    assert f"{Path(path).name}:{line}: " in str(err)
    for w in words:
        assert w in str(err), (w, str(err))
    return err


def refused_file(name, *words):
    path = BAD / f"{name}.spice"
    return refused(path, lambda: read_schematic(path), *words)


# --- a good cell with subcells ----------------------------------------------------------

def test_good_cell_with_subcell():
    root = CASES / "good"
    pair = load_cell("gobi_case_pair", root=root)
    assert pair.name == "gobi_case_pair"
    assert pair.ports == ("OUTP", "OUTN", "INP", "INN", "VB", "VCC", "VEE")
    assert [d.name for d in pair.devices] == [
        "XQ1", "XQ2", "XRL1", "XRL2", "XRB", "XT1", "XT2", "XSUB", "XNW"]

    q1 = pair.device("XQ1")
    assert q1.kind == "npn13G2"            # written npn13g2
    assert q1.nets == {"c": "OUTN", "b": "INP", "e": "TAIL", "bn": "VEE"}
    assert q1.params == {"Nx": 4}          # written NX = 4
    assert q1.line == 4
    q2 = pair.device("XQ2")                # continued over three lines and a comment
    assert (q2.kind, q2.params, q2.line) == ("npn13G2", {"Nx": 4}, 5)

    rl1 = pair.device("XRL1")
    assert rl1.nets == {"1": "VCC", "2": "OUTN", "bn": "VEE"}
    assert rl1.params == {"w": pytest.approx(0.5e-6), "l": pytest.approx(2.5e-6),
                          "b": 0, "m": 1}
    assert pair.device("XRL2").params["m"] == 2
    assert pair.device("XRB").params["b"] == 1
    assert pair.device("XSUB").nets == {"1": "VEE", "2": "VEE"}

    t1, t2 = pair.device("XT1"), pair.device("XT2")
    assert not t1.is_kit_device
    assert t1.nets == {"OUT": "TAIL", "VB": "VB", "VEE": "VEE"}
    assert t1.cell is t2.cell is pair.subcells["gobi_case_tail"]   # read once
    tail = t1.cell
    assert tail.ports == ("OUT", "VB", "VEE")
    assert tail.path.endswith("gobi_case_tail.spice")
    assert tail.device("XRE").params == {"w": pytest.approx(1e-6), "l": pytest.approx(2.9e-6),
                                         "b": 0, "m": 1}


def test_device_sizes():
    pair = load_cell("gobi_case_pair", root=CASES / "good")
    sizes = device_sizes(pair)
    assert list(sizes) == ["XQ1", "XQ2", "XRL1", "XRL2", "XRB", "XSUB", "XNW"]
    assert sizes["XQ1"] == {"Nx": 4}
    assert sizes["XNW"] == {"w": pytest.approx(1e-6), "l": pytest.approx(2e-6)}
    flat = device_sizes(pair, flat=True)
    assert flat["XT2/XQ1"] == {"Nx": 2}
    assert flat["XT1/XRE"]["l"] == pytest.approx(2.9e-6)
    sizes["XQ1"]["Nx"] = 9                 # a copy: the cell is not changed
    assert pair.device("XQ1").params["Nx"] == 4


def test_device_sizes_flat_needs_load_cell():
    path = CASES / "good" / "cells" / "gobi_case_pair" / "gobi_case_pair.spice"
    pair = read_schematic(path)
    assert pair.device("XT1").nets == {} and pair.device("XT1").cell is None
    with pytest.raises(GobiError, match="use load_cell"):
        device_sizes(pair, flat=True)


def test_parse_value():
    assert parse_value("1u") == pytest.approx(1e-6)
    assert parse_value("2.9u") == pytest.approx(2.9e-6)
    assert parse_value("0.5e-6") == pytest.approx(0.5e-6)
    assert parse_value("1M") == pytest.approx(1e-3)     # SPICE: M is milli
    assert parse_value("1meg") == pytest.approx(1e6)
    assert parse_value(".5u") == pytest.approx(0.5e-6)
    for bad in ("1x", "u", "", "1e", "{w}", "1uu"):
        assert parse_value(bad) is None, bad


# --- refusals, one per error ------------------------------------------------------------

def test_unknown_kind():
    refused_file("kind_unknown", "npn13G3", "unknown device kind")


def test_missing_size():
    refused_file("size_missing", "XR2", "l=")
    refused_file("nx_missing", "Nx=")


def test_unparsable_size():
    refused_file("size_unparsable", "not a SPICE number")   # on the + line
    refused_file("size_expression", "expression")


def test_off_grid_size():
    refused_file("size_off_grid", "grid")


def test_nx_range():
    refused_file("nx_0", "Nx=0", "minimum 1")
    refused_file("nx_11", "Nx=11", "maximum 10")
    refused_file("nx_fraction", "integer")
    ok = read_schematic(BAD / "ok_limits.spice")
    assert ok.device("XQ1").params["Nx"] == 1
    assert ok.device("XQ10").params["Nx"] == 10


def test_emitter_fixed():
    refused_file("le_differs", "le=0.96u", "omit le")
    ok = read_schematic(BAD / "ok_limits.spice")
    assert ok.device("XQLE").params["le"] == pytest.approx(0.9e-6)


def test_unknown_parameter():
    refused_file("param_unknown", "ww")


def test_resistor_minimums():
    refused_file("rppd_w_under", "rppd w=0.495u", "minimum 0.5u", "rppd_minW")
    refused_file("rsil_w_under", "rsil w=0.495u", "minimum 0.5u", "rsil_minW")
    refused_file("rhigh_l_under", "rhigh l=0.955u", "minimum 0.96u", "rhigh_minL")
    refused_file("bends_negative", "b=-1")
    refused_file("bends_over", "b=101", "rppd_maxB")
    ok = read_schematic(BAD / "ok_limits.spice")
    assert ok.device("XRP").params["w"] == pytest.approx(0.5e-6)
    assert ok.device("XRS").params["w"] == pytest.approx(0.5e-6)
    assert ok.device("XRH").params["l"] == pytest.approx(0.96e-6)
    assert ok.device("XRH").params["b"] == 100
    assert ok.device("XPT").params["w"] == pytest.approx(0.78e-6)


def test_terminal_count():
    refused_file("terminals", "3 terminals", "2 nets")
    refused_file("npn_terminals", "4 terminals", "3 nets")


def test_element_not_x():
    refused_file("element_r", "R2", "ideal")
    refused_file("element_q", "Q1", "ideal")


def test_no_subckt():
    refused_file("no_subckt", "no .subckt no_subckt")
    refused_file("no_subckt_empty", "no .subckt no_subckt_empty")


def test_subckt_name_differs():
    refused_file("name_differs", "gobi_other", "name_differs")


def test_missing_ends():
    refused_file("no_ends", "no .ends")


def test_duplicate_instance():
    refused_file("dup_instance", "XR1", "line 3")
    refused_file("dup_instance_case", "xr1", "line 3")


def test_duplicate_port():
    refused_file("dup_port", "VEE", "listed twice")


def test_cell_without_schematic():
    root = CASES / "good"
    missing = root / "cells" / "gobi_case_none" / "gobi_case_none.spice"
    with pytest.raises(GobiError) as e:
        load_cell("gobi_case_none", root=root)
    assert str(missing) in str(e.value)
    assert Path(e.value.path) == missing


def test_instantiated_cell_without_schematic():
    root = CASES / "missing_sub"
    path = root / "cells" / "gobi_case_msub" / "gobi_case_msub.spice"
    missing = root / "cells" / "gobi_case_nosuch" / "gobi_case_nosuch.spice"
    refused(path, lambda: load_cell("gobi_case_msub", root=root), "XN", str(missing))


def test_loop_refused():
    root = CASES / "loop"
    path = root / "cells" / "gobi_case_lb" / "gobi_case_lb.spice"
    refused(path, lambda: load_cell("gobi_case_la", root=root),
            "loop gobi_case_la -> gobi_case_lb -> gobi_case_la")


def test_subcell_port_count():
    root = CASES / "ports"
    path = root / "cells" / "gobi_case_pmis" / "gobi_case_pmis.spice"
    refused(path, lambda: load_cell("gobi_case_pmis", root=root), "3 ports", "2 nets")


def test_check_kit():
    assert check_kit("ihp-sg13g2") == "ihp-sg13g2"
    with pytest.raises(GobiError, match="nokit"):
        check_kit("nokit")


# --- the limits above against the kit's own table ---------------------------------------

def _kit_json():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "/nonexistent") / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" \
        / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    # no kit, no comparison: that is a failure, not a skip
    assert path.is_file(), f"no kit JSON at {path}"
    return json.loads(path.read_text())


def test_limits_match_kit_json():
    t = _kit_json()["techParams"]

    def num(key):
        return parse_value(str(t[key]).strip())

    for kind in ("rsil", "rppd", "rhigh"):
        p = {q.name: q for q in KINDS[kind].required + KINDS[kind].optional}
        assert p["w"].lo == pytest.approx(num(f"{kind}_minW")), kind
        assert p["l"].lo == pytest.approx(num(f"{kind}_minL")), kind
        assert p["w"].hi == pytest.approx(num(f"{kind}_maxW")), kind
        assert p["l"].hi == pytest.approx(num(f"{kind}_maxL")), kind
        assert p["b"].lo == num(f"{kind}_minB") and p["b"].hi == num(f"{kind}_maxB"), kind
    for kind in ("ptap1", "ntap1"):
        for q in KINDS[kind].required:
            assert q.lo == pytest.approx(num(f"{kind}_minLW")), kind
            assert q.hi == pytest.approx(num(f"{kind}_maxLW")), kind
    nx = KINDS["npn13G2"].required[0]
    assert (nx.lo, nx.hi) == (num("npn13G2_minNX"), num("npn13G2_maxNX"))
    assert float(t["grid"]) * 1e-6 == pytest.approx(5e-9)


# --- atomic_write -----------------------------------------------------------------------

def test_atomic_write_replaces(tmp_path):
    path = tmp_path / "cell.lef"
    atomic_write(path, "old\n")
    atomic_write(path, b"new\n")
    assert path.read_bytes() == b"new\n"
    atomic_write(path, (c for c in ["a", b"b", "c\n"]))
    assert path.read_text() == "abc\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["cell.lef"]


def test_atomic_write_keeps_old_file_when_writer_raises(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text("library (old) { }\n")

    def writer():
        yield "library (new) {\n"
        yield "  cell (half"
        raise RuntimeError("writer failed midway")

    with pytest.raises(RuntimeError, match="midway"):
        atomic_write(path, writer())
    assert path.read_text() == "library (old) { }\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["cell.lib"]   # no temp left


def test_atomic_write_new_file_when_writer_raises(tmp_path):
    path = tmp_path / "cell.v"

    def writer():
        yield "module"
        raise RuntimeError("writer failed")

    with pytest.raises(RuntimeError):
        atomic_write(path, writer())
    assert list(tmp_path.iterdir()) == []
