"""Flip-flop views: Liberty's ff group and the Verilog model with its specify lines."""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gobi_slice import GobiError
from gobi_slice.characterise import cell_pins, flop_phases, legal_states
from gobi_slice.liberty import check_flop, write_liberty
from gobi_slice.verilog import liberty_timing, verilog, write_verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"
RECIPE = CASES / "hand_msr_layout.py"


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


MOD = load(RECIPE)
SLEWS = [5e-12, 15e-12, 30e-12]
LOADS = [5e-15, 15e-15, 40e-15]


def run(args, cwd):
    if shutil.which(args[0]) is None:
        pytest.fail(f"{args[0]} is not on PATH")
    p = subprocess.run(args, cwd=cwd, capture_output=True, text=True, timeout=300)
    return p.returncode, p.stdout + p.stderr


def delay_entry(pin, base):
    """Made-up test tables: base + 1 ps per load step + 0.1 ps per slew step."""
    rows = [[base + j * 1e-12 + i * 0.1e-12 for j in range(3)] for i in range(3)]
    tables = {"cell_rise": rows, "cell_fall": [[x + 3e-12 for x in r] for r in rows],
              "rise_transition": rows, "fall_transition": rows}
    return {"pin": pin, "related_pin": "CK", "timing_type": "rising_edge",
            "timing_sense": "non_unate", "index_1": SLEWS, "index_2": LOADS,
            "tables": tables, "method": "made up"}


def constraint_entry(kind, rise, fall):
    return {"pin": "D", "related_pin": "CK", "timing_type": f"{kind}_rising",
            "index_1": SLEWS, "tables": {"rise_constraint": rise, "fall_constraint": fall},
            "method": "made up"}


def lib_cell(**change):
    caps = {"D": 0.0077, "D_N": 0.0078, "CK": 0.0118, "CK_N": 0.0119, "VB": 0.0061,
            "VB_EF": 0.001}          # made-up test inputs, not figures of any run
    pins = []
    for name, p in MOD.PINS.items():
        use, d = p["use"], p["direction"].lower()
        if use in ("POWER", "GROUND"):
            pins.append({"name": name, "pg": use.lower()})
        elif d == "output":
            pins.append({"name": name, "direction": "output",
                         "function": MOD.FUNCTIONS[name]})
        else:
            pins.append({"name": name, "direction": "input", "capacitance": caps[name],
                         **({"bias": True} if use == "BIAS" else {})})
    timing = [delay_entry("Q", 20e-12), delay_entry("Q_N", 21e-12),
              constraint_entry("setup", [11e-12, 12e-12, 13e-12], [14e-12, 15e-12, 16e-12]),
              constraint_entry("hold", [-9e-12, -8e-12, -7e-12], [-6e-12, -5e-12, -4e-12])]
    cell = {"name": "hand_msr", "area": 100.0, "leakage": 1241.2, "pins": pins,
            "flop": dict(MOD.FLOP), "timing": timing}
    cell.update(change)
    return cell


def write_model(folder, **kw):
    return write_verilog(folder / "hand_msr.v", "hand_msr", MOD.PINS, MOD.FUNCTIONS,
                         source=RECIPE, flop=MOD.FLOP, **kw)


# --- Liberty ----------------------------------------------------------------------------

def test_flop_liberty_content(tmp_path):
    text = write_liberty(tmp_path / "tt.lib", "tt", [lib_cell()]).read_text()
    assert ('    cell_leakage_power : 1241.2 ;\n    ff (IQ,IQN) {\n'
            '      clocked_on : "CK" ;\n      next_state : "D" ;\n    }\n') in text
    assert re.search(r"pin \(CK\) \{\s*direction : input ;\s*clock : true ;", text)
    assert re.search(r"pin \(D\) \{\s*direction : input ;\s*nextstate_type : data ;", text)
    assert text.count("clock : true") == 1 and text.count("nextstate_type") == 1
    assert text.count("timing_type : rising_edge ;") == 2
    assert text.count("timing_type : setup_rising ;") == 1
    assert text.count("timing_type : hold_rising ;") == 1
    assert "latch (" not in text


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_flop_liberty_read_by_opensta_and_yosys(tmp_path, corner):
    """OpenSTA: no warning, a register arc CK -> Q and Q_N, setup and hold on D."""
    lib = write_liberty(tmp_path / f"{corner}.lib", corner, [lib_cell()])
    (tmp_path / "read.tcl").write_text(f"read_liberty {lib.name}\n"
                                       f"report_lib_cell gobi_slice_{corner}/hand_msr\n")
    rc, out = run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], tmp_path)
    assert rc == 0, out
    assert not re.search(r"warning|error", out, re.I), out
    assert out.count("Reg Clk to Q") == 2, out
    assert re.search(r"CK -> D\s+setup", out) and re.search(r"CK -> D\s+hold", out), out
    rc, out = run(["yosys", "-p", f"read_liberty {lib.name}; stat"], tmp_path)
    assert rc == 0, out
    assert not re.search(r"warning|error", out, re.I), out


@pytest.mark.parametrize("change, words", [
    ({"flop": {"clocked_on": "VB", "next_state": "D", "state": ["IQ", "IQN"]}},
     r"FLOP clocked_on \('VB'\) reads VB, which is no signal input"),
    ({"flop": {"clocked_on": "CK", "next_state": "D", "state": "IQ"}},
     r"FLOP state 'IQ' is not a list"),
    ({"flop": {"clocked_on": "CK", "next_state": "D", "state": ["IQ"], "clear": "D"}},
     r"FLOP has unknown keys clear"),
    ({"flop": {"clocked_on": "CK", "state": ["IQ"]}}, r"FLOP has no next_state"),
    ({"latch": {"enable": "CK", "data_in": "D", "state": ["IQ", "IQN"]}},
     r"both a latch and a flop"),
])
def test_flop_refused(tmp_path, change, words):
    with pytest.raises(GobiError, match=words):
        write_liberty(tmp_path / "tt.lib", "tt", [lib_cell(**change)])
    assert not (tmp_path / "tt.lib").exists()


def test_garbled_constraint_table_refused(tmp_path):
    """A setup_rising table of two values for three clock slews."""
    cell = lib_cell()
    cell["timing"][2]["tables"]["rise_constraint"] = [11e-12, 12e-12]
    with pytest.raises(GobiError, match=r"timing CK -> D \(setup_rising\): table "
                                        r"rise_constraint is not 3"):
        write_liberty(tmp_path / "tt.lib", "tt", [cell])


def test_flop_recipe_read_by_the_characteriser():
    pins = cell_pins("hand_msr", ROOT, recipe=RECIPE)
    assert pins["flop"] == {"clocked_on": "CK", "next_state": "D", "state": ("IQ", "IQN")}
    assert pins["latch"] is None


def test_flop_phases_reach_every_state_once():
    """Eight measured phases, one per clock x data x stored value; each phase moves one
    pair, and the stored value changes only on a clock rise, to the data."""
    pins = cell_pins("hand_msr", ROOT, recipe=RECIPE)
    phases = flop_phases(pins)
    lv = lambda st, p: int(st[p] == "high")
    seen = [(lv(st, "CK"), lv(st, "D"), q) for st, q, high, m in phases if m]
    assert sorted(seen) == sorted((c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1))
    assert all(st in legal_states(pins) for st, *_ in phases)
    for (a, qa, _, _), (b, qb, _, _) in zip(phases, phases[1:]):
        moved = [p for p in ("CK", "D") if a[p] != b[p]]
        assert len(moved) == 1, (a, b)
        if moved == ["CK"] and lv(b, "CK") == 1:
            assert qb == lv(b, "D")
        elif qa is not None:
            assert qb == qa


# --- Verilog ----------------------------------------------------------------------------

def test_flop_verilog_simulates_rising_edge(tmp_path):
    """Icarus: x before the first rising edge; Q takes D on CK rising only, whatever D
    does at the other times; Q_N = ~Q."""
    write_model(tmp_path)
    steps = [(0, 1, "x"), (1, 1, 1), (1, 0, 1), (0, 0, 1), (1, 0, 0), (0, 1, 0),
             (1, 1, 1), (0, 0, 1)]
    body = "\n".join(f"    ck = {c}; ck_n = {1 - c}; d = {d}; d_n = {1 - d}; #1 "
                     f"$display(\"CK=%b D=%b Q=%b Q_N=%b\", ck, d, q, q_n);"
                     for c, d, _ in steps)
    (tmp_path / "tb.v").write_text(f"""\
module tb;
  reg ck, ck_n, d, d_n;
  wire q, q_n, vb, vb_ef, vcc, vee;
  hand_msr dut (.Q(q), .Q_N(q_n), .D(d), .D_N(d_n), .CK(ck), .CK_N(ck_n), .VB(vb),
                .VB_EF(vb_ef), .VCC(vcc), .VEE(vee));
  initial begin
{body}
    $finish;
  end
endmodule
""")
    rc, out = run(["iverilog", "-g2012", "-Wall", "-o", "tb.vvp", "tb.v", "hand_msr.v"],
                  tmp_path)
    assert rc == 0 and out == "", out
    rc, out = run(["vvp", "-n", "tb.vvp"], tmp_path)
    assert rc == 0, out
    got = re.findall(r"^CK=(\S) D=(\S) Q=(\S) Q_N=(\S)$", out, re.M)
    want = [(str(c), str(d), str(q), "x" if q == "x" else str(1 - q)) for c, d, q in steps]
    assert got == want, out


def test_flop_specify_lines(tmp_path):
    """The delays are the 15 ps, 15 fF entries and the checks the 15 ps ones, with the
    clock's posedge on both the edge path and $setuphold."""
    lib = write_liberty(tmp_path / "tt.lib", "tt", [lib_cell()])
    text = write_model(tmp_path, liberty=lib).read_text()
    assert "  always @(posedge CK)\n    IQ <= D;\n" in text
    assert "(posedge CK => (Q : D)) = (21.1, 24.1);" in text
    assert "(posedge CK => (Q_N : D)) = (22.1, 25.1);" in text
    assert "$setuphold(posedge CK, posedge D, 12, -8);" in text
    assert "$setuphold(posedge CK, negedge D, 15, -5);" in text


def test_flop_specify_read_by_yosys_and_icarus(tmp_path):
    """Yosys reads the model with no message and makes one flip-flop; Icarus -gspecify
    gives Q 21.1 ps after CK rises with D high and 24.1 ps after it with D low."""
    lib = write_liberty(tmp_path / "tt.lib", "tt", [lib_cell()])
    write_model(tmp_path, liberty=lib)
    rc, out = run(["yosys", "-p", "read_verilog -noblackbox hand_msr.v; "
                   "hierarchy -check; proc; opt_clean; stat"], tmp_path)
    assert rc == 0, out
    assert not re.findall(r"^Warning: .*$", out, re.M), out
    assert re.search(r"\b1\s+\$dff\b", out), out
    (tmp_path / "tb.v").write_text("""\
`timescale 1ps / 1fs
module tb;
  reg ck, ck_n, d, d_n;
  wire q, q_n, vb, vb_ef, vcc, vee;
  hand_msr dut (.Q(q), .Q_N(q_n), .D(d), .D_N(d_n), .CK(ck), .CK_N(ck_n), .VB(vb),
                .VB_EF(vb_ef), .VCC(vcc), .VEE(vee));
  always @(q) $display("Q=%b at %0.3f", q, $realtime);
  initial begin
    ck = 0; ck_n = 1; d = 1; d_n = 0;
    #1000 ck = 1; ck_n = 0;
    #1000 ck = 0; ck_n = 1; d = 0; d_n = 1;
    #1000 ck = 1; ck_n = 0;
    #1000 $finish;
  end
endmodule
""")
    rc, out = run(["iverilog", "-g2012", "-Wall", "-gspecify", "-o", "tb.vvp", "tb.v",
                   "hand_msr.v"], tmp_path)
    assert rc == 0, out
    rc, out = run(["vvp", "-n", "tb.vvp"], tmp_path)
    assert rc == 0, out
    got = re.findall(r"^Q=(\S) at (\S+)$", out, re.M)
    assert got == [("1", "1021.100"), ("0", "3024.100")], out


def test_flop_specify_refused_without_the_flop(tmp_path):
    """A rising_edge arc in a model written without FLOP has no data source (and the
    state functions no state)."""
    lib = write_liberty(tmp_path / "tt.lib", "tt", [lib_cell()])
    timing = liberty_timing(lib, "hand_msr")
    with pytest.raises(GobiError, match=r"without a LATCH or FLOP"):
        verilog("hand_msr", MOD.PINS, {"Q": "D", "Q_N": "!D"}, liberty=timing)
    with pytest.raises(GobiError, match=r"reads IQ, which is no input port"):
        verilog("hand_msr", MOD.PINS, MOD.FUNCTIONS, liberty=timing)


def test_flop_and_latch_refused_in_the_model():
    with pytest.raises(GobiError, match=r"both a LATCH and a FLOP"):
        verilog("hand_msr", MOD.PINS, MOD.FUNCTIONS,
                latch={"enable": "CK", "data_in": "D", "state": ["IQ", "IQN"]},
                flop=MOD.FLOP)


def test_check_flop_plain():
    got = check_flop("c", {"clocked_on": " CK ", "next_state": "D", "state": ["IQ"]},
                     ["D", "CK"])
    assert got == {"clocked_on": "CK", "next_state": "D", "state": ("IQ",)}
