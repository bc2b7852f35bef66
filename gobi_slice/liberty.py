"""Liberty views: one library per corner, with the cells' pins, area, leakage and timing
tables.

write_liberty(out_path, corner, cells) writes library gobi_slice_<corner>. Pin
capacitances, leakage and timing tables are figures that the caller passes in (from the
characteriser's runs, gobi_slice.characterise, gobi_slice.arcs and gobi_slice.latch_arcs);
this module measures nothing and makes up no number.

A cell is a dict (the numbers here only show the form; they are no figures):

    {"name": "gobi_cs_1",
     "area": 72.576,                        # um2, from the LEF SIZE
     "leakage": 3125.0,                     # static power in uW (leakage_power_unit)
     "pins": [
        {"name": "OUT", "direction": "output", "function": "IN"},
        {"name": "IN", "direction": "input", "capacitance": 0.0123},   # pF
        {"name": "VB", "direction": "input", "bias": True, "capacitance": 0.02},
        {"name": "VCC", "pg": "power"},
        {"name": "VEE", "pg": "ground"},
     ]}

- every input, bias pins too, needs "capacitance" (pF); None or a missing one raises
  GobiError (signoff 1.6c's liberty check, run on the trial project's gobi_tail_1,
  failed its pins item on bias pins written without one).
- a bias pin ("bias": True; VB, VB_EF) is written as a pin with `direction : input`
  and no function.
- "pg": "power" or "ground" makes a pg_pin with voltage_name VCC or VEE
  (voltage_map VCC is the corner's vdd, VEE is 0). A cell needs one of each.
- functions use Liberty syntax (! ' & * | + ^, a space for AND, 0, 1, parentheses)
  over the cell's signal inputs. A cell whose outputs have no function (the tail
  current source) has no logic: it is written with dont_use and dont_touch, its pins and
  no function. In a cell with logic every output needs a function.
- "latch": {"enable": "CK", "data_in": "D", "state": ["IQ", "IQN"]} makes a level-
  sensitive latch (transparent while enable is 1): a group
      latch ("IQ","IQN") { enable : "CK" ; data_in : "D" ; }
  before the pins, `clock : true` on every pin that enable reads, and functions that may
  read the state names as well as the inputs (Q: "IQ", Q_N: "IQN"). The second state
  name is optional (Liberty's IQN is the complement of IQ). enable and data_in are
  functions of the signal inputs. Its delays, setup and hold are "timing" entries.
- "flop": {"clocked_on": "CK", "next_state": "D", "state": ["IQ", "IQN"]} makes an
  edge-triggered flip-flop (the state takes next_state on clocked_on rising), in the
  kit's form:
      ff (IQ,IQN) { clocked_on : "CK" ; next_state : "D" ; }
  with `clock : true` on the pins that clocked_on reads and `nextstate_type : data` on
  those that next_state reads. A cell has a latch or a flop, not both.
- "timing": a list of entries of the characteriser's JSON schema (build/char/CORNER/
  CELL.json "timing_arcs"; seconds and farads), checked by check_timing and written as
  timing () groups in the pin named by each entry's "pin": combinational, rising_edge
  and falling_edge entries carry cell_rise, rise_transition, cell_fall and
  fall_transition over index_1 (the related pin's transition) x index_2 (the output
  load); setup_* and hold_* entries carry rise_constraint and / or fall_constraint over
  index_1 (the related pin's transition) only. One lu_table_template per table shape
  (delay_NxM, constraint_N) precedes the cells; every table states its own index
  points. The header lists, per cell, each timing type's arcs and how they were
  measured (the entries' "method").
"""

import math
import re
from decimal import Decimal
from pathlib import Path

from . import GobiError
from .util import atomic_write

LIBRARY = "gobi_slice"

# The specification's corners (signoff/gobi.limits.toml): supply in V, temperature in C.
CORNERS = {
    "tt": {"vdd": 2.5, "temp": 27, "process": 1},
    "ss": {"vdd": 2.375, "temp": 85, "process": 1},
}

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# The header's thresholds in % of each pin's stated swing: delay at 50 % of the input and
# of the output, transition between 20 % and 80 % (gobi_slice.arcs measures by them).
THRESHOLDS = {"input": 50, "output": 50, "slew_lower": 20, "slew_upper": 80}


# --- Liberty functions ------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])\b|([!'&*|+^()]))")


def _tokens(text):
    out, pos, text = [], 0, text.rstrip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise GobiError(f"function {text!r}: cannot read it at {text[pos:]!r} "
                            f"(Liberty syntax: names, 0, 1, ! ' & * | + ^ and parentheses)")
        name, const, op = m.groups()
        out.append(("name", name) if name else ("const", const) if const else ("op", op))
        pos = m.end()
    return out


def parse_function(text):
    """Parse a Liberty function into a tree of tuples:
    ("name", X), ("const", "0" | "1"), ("not", t), ("and" | "or" | "xor", a, b).

    Precedence as OpenSTA's reader: ! and ' bind tightest, then ^, then & * or a space,
    then | +.
    """
    if not isinstance(text, str) or not text.strip():
        raise GobiError(f"function {text!r} is empty")
    toks = _tokens(text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def take(op):
        nonlocal pos
        if peek() == ("op", op):
            pos += 1
            return True
        return False

    def fail(what):
        raise GobiError(f"function {text!r}: {what}")

    def primary():
        nonlocal pos
        kind, val = peek()
        if kind in ("name", "const"):
            pos += 1
            node = (kind, val)
        elif take("("):
            node = disj()
            if not take(")"):
                fail("a '(' is not closed")
        else:
            fail("an operand is missing" if kind is None else f"unexpected {val!r}")
        while take("'"):
            node = ("not", node)
        return node

    def unary():
        if take("!"):
            return ("not", unary())
        return primary()

    def xor():
        node = unary()
        while take("^"):
            node = ("xor", node, unary())
        return node

    def conj():
        node = xor()
        while True:
            kind, val = peek()
            if take("&") or take("*"):
                node = ("and", node, xor())
            elif kind in ("name", "const") or (kind == "op" and val in "(!"):
                node = ("and", node, xor())     # juxtaposition is AND
            else:
                return node

    def disj():
        node = conj()
        while take("|") or take("+"):
            node = ("or", node, conj())
        return node

    tree = disj()
    if pos != len(toks):
        fail(f"unexpected {toks[pos][1]!r}")
    return tree


def function_names(tree):
    """The pin names a parsed function reads, sorted."""
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(function_names(t) for t in tree[1:]))


def verilog_expression(tree):
    """A parsed Liberty function as a Verilog expression: ~ & | ^, 1'b0 and 1'b1."""
    def emit(t, top):
        if t[0] == "name":
            return t[1]
        if t[0] == "const":
            return f"1'b{t[1]}"
        if t[0] == "not":
            return "~" + emit(t[1], False)
        op = {"and": "&", "or": "|", "xor": "^"}[t[0]]
        s = f"{emit(t[1], False)} {op} {emit(t[2], False)}"
        return s if top else f"({s})"
    return emit(tree, True)


def evaluate(tree, values):
    """A parsed function's value (0 or 1) for {name: 0 | 1}."""
    kind = tree[0]
    if kind == "name":
        try:
            return int(values[tree[1]])
        except KeyError:
            raise GobiError(f"function: no value for {tree[1]}") from None
    if kind == "const":
        return int(tree[1])
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


# --- latches ----------------------------------------------------------------------------

LATCH_KEYS = ("enable", "data_in", "state")


def check_latch(cell, latch, inputs, ports=()):
    """A recipe's LATCH attribute checked and made plain:
    {"enable": text, "data_in": text, "state": (IQ,) or (IQ, IQN)}, or None for None.

    enable and data_in are Liberty functions of the cell's signal `inputs`; the state
    names are plain identifiers, distinct, and no port of the cell (`ports`)."""
    if latch is None:
        return None
    if not isinstance(latch, dict):
        raise GobiError(f"cell {cell}: LATCH {latch!r} is not a dict with "
                        f"{', '.join(LATCH_KEYS)}")
    unknown = sorted(set(latch) - set(LATCH_KEYS))
    if unknown:
        raise GobiError(f"cell {cell}: LATCH has unknown keys {', '.join(map(str, unknown))}"
                        f" (known: {', '.join(LATCH_KEYS)})")
    missing = [k for k in LATCH_KEYS if latch.get(k) in (None, "", [])]
    if missing:
        raise GobiError(f"cell {cell}: LATCH has no {', '.join(missing)}")
    out = {}
    for key in ("enable", "data_in"):
        text = latch[key]
        if not isinstance(text, str):
            raise GobiError(f"cell {cell}: LATCH {key} {text!r} is not a function text")
        wrong = sorted(function_names(parse_function(text)) - set(inputs))
        if wrong:
            raise GobiError(f"cell {cell}: LATCH {key} ({text!r}) reads "
                            f"{', '.join(wrong)}, which is no signal input of the cell "
                            f"(inputs: {', '.join(inputs) or 'none'})")
        out[key] = " ".join(text.split())
    state = latch["state"]
    if isinstance(state, str) or not isinstance(state, (list, tuple)) \
            or not 1 <= len(state) <= 2:
        raise GobiError(f"cell {cell}: LATCH state {state!r} is not a list of one or two "
                        f"names (IQ, IQN)")
    for name in state:
        if not isinstance(name, str) or not _NAME.match(name):
            raise GobiError(f"cell {cell}: LATCH state name {name!r} is not a plain "
                            f"identifier")
        if name in ports or name in inputs:
            raise GobiError(f"cell {cell}: LATCH state name {name} is a port of the cell")
    if len(set(state)) != len(state):
        raise GobiError(f"cell {cell}: LATCH state names {list(state)} are not distinct")
    out["state"] = tuple(state)
    return out


FLOP_KEYS = ("clocked_on", "next_state", "state")


def check_flop(cell, flop, inputs, ports=()):
    """A recipe's FLOP attribute checked and made plain:
    {"clocked_on": text, "next_state": text, "state": (IQ,) or (IQ, IQN)}, or None for
    None. The rules are check_latch's, with clocked_on and next_state for enable and
    data_in."""
    if flop is None:
        return None
    if not isinstance(flop, dict):
        raise GobiError(f"cell {cell}: FLOP {flop!r} is not a dict with "
                        f"{', '.join(FLOP_KEYS)}")
    unknown = sorted(set(flop) - set(FLOP_KEYS))
    if unknown:
        raise GobiError(f"cell {cell}: FLOP has unknown keys {', '.join(map(str, unknown))}"
                        f" (known: {', '.join(FLOP_KEYS)})")
    missing = [k for k in FLOP_KEYS if flop.get(k) in (None, "", [])]
    if missing:
        raise GobiError(f"cell {cell}: FLOP has no {', '.join(missing)}")
    try:
        got = check_latch(cell, {"enable": flop["clocked_on"], "data_in": flop["next_state"],
                                 "state": flop["state"]}, inputs, ports)
    except GobiError as e:
        text = str(e).replace("LATCH enable", "FLOP clocked_on")
        raise GobiError(text.replace("LATCH data_in", "FLOP next_state")
                        .replace("LATCH", "FLOP")) from None
    return {"clocked_on": got["enable"], "next_state": got["data_in"],
            "state": got["state"]}


def latch_values(latch, stored):
    """{state name: level} of a latch storing `stored` (0 or 1): IQ and its complement."""
    names = latch["state"]
    out = {names[0]: int(stored)}
    if len(names) > 1:
        out[names[1]] = 1 - int(stored)
    return out


def source_line(path, attribute):
    """The line of `ATTRIBUTE =` at the start of a line in a recipe file, or None."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return None
    pattern = re.compile(rf"^{re.escape(attribute)}\s*(?::[^=]*)?=")
    return next((no for no, text in enumerate(lines, 1) if pattern.match(text)), None)


# --- numbers ----------------------------------------------------------------------------

def _num(value, what, minimum=None):
    """A number as Liberty text, with its shortest exact digits and no exponent."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise GobiError(f"{what}: {value!r} is not a number")
    if not math.isfinite(value):
        raise GobiError(f"{what}: {value!r} is not a finite number")
    if minimum is not None and value < minimum:
        raise GobiError(f"{what}: {value!r} is below {minimum}")
    text = format(Decimal(repr(value)), "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def corner_values(corner):
    """(name, vdd, temp, process) of a corner name in CORNERS or of a dict with name,
    vdd, temp and (optional, default 1) process."""
    if isinstance(corner, str):
        if corner not in CORNERS:
            raise GobiError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
        name, c = corner, CORNERS[corner]
    else:
        try:
            name, c = corner["name"], corner
        except (KeyError, TypeError):
            raise GobiError(f"corner {corner!r} is neither a name nor a dict with a "
                            f"'name'") from None
    if not isinstance(name, str) or not _NAME.match(name):
        raise GobiError(f"corner name {name!r} is not a plain identifier")
    try:
        vdd, temp = c["vdd"], c["temp"]
    except KeyError as e:
        raise GobiError(f"corner {name}: no {e.args[0]!r}") from None
    return name, vdd, temp, c.get("process", 1)


# --- timing tables ----------------------------------------------------------------------

DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def _index(values, what, unit):
    """An index in SI units, checked (positive, strictly increasing), in Liberty units."""
    if not isinstance(values, (list, tuple)) or not values:
        raise GobiError(f"{what}: {values!r} is not a list of points")
    out = []
    for v in values:
        _num(v, what, 0)
        if v <= 0:
            raise GobiError(f"{what}: {v!r} is not positive")
        out.append(round(v * unit, 6))
    if any(b <= a for a, b in zip(out, out[1:])):
        raise GobiError(f"{what}: {values!r} is not strictly increasing")
    return out


def check_timing(cell, e, inputs, outputs, k=0):
    """One timing entry of the characteriser's JSON schema (build/char/CORNER/CELL.json
    "timing_arcs", SI units) checked and put in Liberty units (ps, pF):
    {"pin", "related_pin", "timing_type", "timing_sense" (delays), "when" (optional),
     "index_1": [ps], "index_2": [pF] (delays), "tables": {name: rows in ps},
     "method"}. A wrong pin, type, sense, shape or value raises GobiError."""
    what = f"cell {cell}: timing entry {k}"
    if not isinstance(e, dict):
        raise GobiError(f"{what}: {e!r} is not a table")
    pin, rel, ttype = e.get("pin"), e.get("related_pin"), e.get("timing_type")
    what = f"cell {cell}: timing {rel} -> {pin} ({ttype})"
    if ttype in DELAY_TYPES:
        if pin not in outputs:
            raise GobiError(f"{what}: {pin!r} is no output of the cell")
        if e.get("timing_sense") not in SENSES:
            raise GobiError(f"{what}: timing_sense {e.get('timing_sense')!r} is not one of "
                            f"{', '.join(SENSES)}")
        names = DELAY_TABLES
    elif ttype in CONSTRAINT_TYPES:
        if pin not in inputs:
            raise GobiError(f"{what}: {pin!r} is no signal input of the cell")
        names = CONSTRAINT_TABLES
    else:
        raise GobiError(f"{what}: timing_type {ttype!r} is not one of "
                        f"{', '.join(DELAY_TYPES + CONSTRAINT_TYPES)}")
    if rel not in inputs:
        raise GobiError(f"{what}: related_pin {rel!r} is no signal input of the cell")
    out = {"pin": pin, "related_pin": rel, "timing_type": ttype,
           "method": str(e.get("method", ""))}
    if ttype in DELAY_TYPES:
        out["timing_sense"] = e["timing_sense"]
    if e.get("when") is not None:
        wrong = sorted(function_names(parse_function(e["when"])) - set(inputs))
        if wrong:
            raise GobiError(f"{what}: when {e['when']!r} reads {', '.join(wrong)}, which "
                            f"is no signal input")
        out["when"] = " ".join(e["when"].split())
    out["index_1"] = _index(e.get("index_1"), f"{what}: index_1 (s)", 1e12)
    shape = (len(out["index_1"]),)
    if ttype in DELAY_TYPES:
        out["index_2"] = _index(e.get("index_2"), f"{what}: index_2 (F)", 1e12)
        shape = (len(out["index_1"]), len(out["index_2"]))
    tables = e.get("tables") or {}
    unknown = sorted(set(tables) - set(names))
    if unknown:
        raise GobiError(f"{what}: tables {', '.join(unknown)} do not belong to "
                        f"{ttype} (it takes {', '.join(names)})")
    need = names if ttype in DELAY_TYPES else [n for n in names if n in tables]
    if not need or any(n not in tables for n in need):
        raise GobiError(f"{what}: needs tables {', '.join(names)}; has "
                        f"{', '.join(sorted(tables)) or 'none'}")
    out["tables"] = {}
    for n in need:
        rows = tables[n]
        if len(shape) == 1:
            rows = [rows]
        if not isinstance(rows, list) or len(rows) != (shape[0] if len(shape) == 2 else 1) \
                or any(not isinstance(r, list) or len(r) != shape[-1] for r in rows):
            raise GobiError(f"{what}: table {n} is not {' x '.join(map(str, shape))}")
        vals = []
        for r in rows:
            row = []
            for v in r:
                _num(v, f"{what}: {n}")
                if n.endswith("_transition") and v <= 0:
                    raise GobiError(f"{what}: {n}: a transition of {v!r} s is not "
                                    f"positive")
                row.append(round(v * 1e12, 4))
            vals.append(row)
        out["tables"][n] = vals
    out["shape"] = shape
    return out


def template_name(shape):
    """The lu_table_template of a table's shape: delay_3x3 (input transition x output
    load) or constraint_3 (the related pin's transition)."""
    return (f"delay_{shape[0]}x{shape[1]}" if len(shape) == 2
            else f"constraint_{shape[0]}")


def _list(values):
    return '"' + ", ".join(_num(v, "index") for v in values) + '"'


def _timing_lines(e):
    t = template_name(e["shape"])
    lines = ["      timing () {", f'        related_pin : "{e["related_pin"]}" ;',
             f"        timing_type : {e['timing_type']} ;"]
    if "timing_sense" in e:
        lines.append(f"        timing_sense : {e['timing_sense']} ;")
    if "when" in e:
        lines.append(f'        when : "{e["when"]}" ;')
    for n, rows in e["tables"].items():
        lines += [f"        {n} ({t}) {{", f"          index_1 ({_list(e['index_1'])}) ;"]
        if "index_2" in e:
            lines.append(f"          index_2 ({_list(e['index_2'])}) ;")
        vals = ", ".join(_list(r) for r in rows)
        lines += [f"          values ({vals}) ;", "        }"]
    lines.append("      }")
    return lines


def _templates(cells):
    """lu_table_template groups, one per table shape used, with the first table's index
    points as the template's own."""
    seen = {}
    for cell in cells:
        inputs = [p["name"] for p in cell.get("pins", []) if p.get("direction") == "input"
                  and not p.get("bias") and p.get("pg") is None]
        outputs = [p["name"] for p in cell.get("pins", [])
                   if p.get("direction") == "output" and p.get("pg") is None]
        for k, e in enumerate(cell.get("timing") or []):
            e = check_timing(cell.get("name"), e, inputs, outputs, k)
            seen.setdefault(e["shape"], e)
    lines = []
    for shape in sorted(seen, key=lambda s: (len(s), s)):
        e = seen[shape]
        lines += [f"  lu_table_template ({template_name(shape)}) {{"]
        if len(shape) == 2:
            lines += ["    variable_1 : input_net_transition ;",
                      "    variable_2 : total_output_net_capacitance ;",
                      f"    index_1 ({_list(e['index_1'])}) ;",
                      f"    index_2 ({_list(e['index_2'])}) ;"]
        else:
            lines += ["    variable_1 : related_pin_transition ;",
                      f"    index_1 ({_list(e['index_1'])}) ;"]
        lines.append("  }")
    return lines


def _measured(cells):
    """The header's lines on what tables the library holds and how they were measured."""
    out = []
    for cell in cells:
        timing = cell.get("timing") or []
        if not timing:
            continue
        kinds = {}
        for e in timing:
            key = (e.get("timing_type"), e.get("method", ""))
            kinds.setdefault(key, []).append(f"{e.get('related_pin')}->{e.get('pin')}")
        for (ttype, method), arcs in kinds.items():
            out.append(f"   {cell['name']} {ttype} {' '.join(arcs)}: {method}")
    return out


# --- cells ------------------------------------------------------------------------------

def _cell_lines(cell):
    try:
        name = cell["name"]
    except (KeyError, TypeError):
        raise GobiError(f"a cell without a 'name': {cell!r}") from None
    if not isinstance(name, str) or not _NAME.match(name):
        raise GobiError(f"cell name {name!r} is not a plain identifier")
    area = _num(cell.get("area"), f"cell {name}: area (um2)", 0)
    if cell.get("leakage") is None:
        raise GobiError(f"cell {name}: no leakage (static power in uW from the run that "
                        f"measured it)")
    leakage = _num(cell["leakage"], f"cell {name}: leakage (uW)", 0)
    pins = cell.get("pins") or []
    if not pins:
        raise GobiError(f"cell {name}: no pins")

    seen, pg, inputs, outputs, bias = set(), {}, [], [], []
    for pin in pins:
        pname = pin.get("name")
        if not isinstance(pname, str) or not _NAME.match(pname):
            raise GobiError(f"cell {name}: pin name {pname!r} is not a plain identifier")
        if pname in seen:
            raise GobiError(f"cell {name}: pin {pname} is listed twice")
        seen.add(pname)
        if pin.get("pg") is not None:
            if pin["pg"] not in ("power", "ground"):
                raise GobiError(f"cell {name}: pin {pname}: pg is {pin['pg']!r}, not "
                                f"'power' or 'ground'")
            if pin["pg"] in pg.values():
                raise GobiError(f"cell {name}: a second {pin['pg']} pin, {pname}")
            pg[pname] = pin["pg"]
            continue
        direction = pin.get("direction")
        if direction not in ("input", "output"):
            raise GobiError(f"cell {name}: pin {pname}: direction {direction!r} is not "
                            f"'input' or 'output'")
        if pin.get("bias"):
            if direction != "input":
                raise GobiError(f"cell {name}: bias pin {pname} must be an input")
            if pin.get("function") is not None:
                raise GobiError(f"cell {name}: bias pin {pname} has a function")
            bias.append(pname)
        elif direction == "input":
            if pin.get("function") is not None:
                raise GobiError(f"cell {name}: input {pname} has a function")
            inputs.append(pname)
        else:
            outputs.append(pname)
        if direction == "input" and pin.get("capacitance") is None:
            raise GobiError(f"cell {name}: input {pname} has no capacitance (pF, a "
                            f"figure from the characteriser)")
    if "power" not in pg.values() or "ground" not in pg.values():
        raise GobiError(f"cell {name}: needs one pg pin of each, power (VCC) and ground "
                        f"(VEE)")
    power = next(p for p, k in pg.items() if k == "power")
    ground = next(p for p, k in pg.items() if k == "ground")

    latch = check_latch(name, cell.get("latch"), inputs, seen)
    flop = check_flop(name, cell.get("flop"), inputs, seen)
    if latch and flop:
        raise GobiError(f"cell {name}: both a latch and a flop")
    seq = latch or flop
    states = set(seq["state"]) if seq else set()
    clocks = function_names(parse_function(latch["enable"] if latch else flop["clocked_on"])) \
        if seq else set()
    data_pins = function_names(parse_function(flop["next_state"])) if flop else set()
    functions = {}
    for pin in pins:
        f = pin.get("function")
        if f is None or pin.get("pg") is not None:
            continue
        tree = parse_function(f)
        wrong = sorted(function_names(tree) - set(inputs) - states)
        if wrong:
            what = ("signal input or latch state" if latch else
                    "signal input or flop state" if flop else "signal input")
            raise GobiError(f"cell {name}: function of {pin['name']} ({f!r}) reads "
                            f"{', '.join(wrong)}, which is no {what} of the cell")
        functions[pin["name"]] = " ".join(f.split())
    logic = bool(functions)
    if logic:
        missing = [p for p in outputs if p not in functions]
        if missing:
            raise GobiError(f"cell {name}: output {', '.join(missing)} has no function, "
                            f"while other outputs have one")
    if seq and not logic:
        raise GobiError(f"cell {name}: a {'latch' if latch else 'flop'} whose outputs "
                        f"have no function")
    timing = {}
    for k, e in enumerate(cell.get("timing") or []):
        e = check_timing(name, e, inputs, outputs, k)
        timing.setdefault(e["pin"], []).append(e)

    lines = [f"  cell ({name}) {{", f"    area : {area} ;"]
    if not logic:
        lines += ["    /* no logic: not for synthesis or sizing */",
                  "    dont_use : true ;", "    dont_touch : true ;"]
    lines.append(f"    cell_leakage_power : {leakage} ;")
    if latch:
        names = ",".join(f'"{n}"' for n in latch["state"])
        lines += [f"    latch ({names}) {{",
                  f'      enable : "{latch["enable"]}" ;',
                  f'      data_in : "{latch["data_in"]}" ;',
                  "    }"]
    if flop:
        lines += [f"    ff ({','.join(flop['state'])}) {{",
                  f'      clocked_on : "{flop["clocked_on"]}" ;',
                  f'      next_state : "{flop["next_state"]}" ;',
                  "    }"]
    for pin in pins:
        pname = pin["name"]
        if pname in pg:
            kind = pg[pname]
            lines += [f"    pg_pin ({pname}) {{",
                      f"      voltage_name : {'VCC' if kind == 'power' else 'VEE'} ;",
                      f"      pg_type : primary_{kind} ;",
                      "    }"]
            continue
        lines += [f"    pin ({pname}) {{", f"      direction : {pin['direction']} ;"]
        if pname in clocks:
            lines.append("      clock : true ;")
        if pname in data_pins:
            lines.append("      nextstate_type : data ;")
        if pin["direction"] == "input":
            cap = _num(pin["capacitance"], f"cell {name}: pin {pname}: capacitance", 0)
            lines.append(f"      capacitance : {cap} ;")
        if pname in bias:
            lines.append("      /* bias: no logic level */")
        else:
            if pname in functions:
                lines.append(f'      function : "{functions[pname]}" ;')
            lines += [f"      related_power_pin : {power} ;",
                      f"      related_ground_pin : {ground} ;"]
            for e in timing.get(pname, []):
                lines += _timing_lines(e)
        lines.append("    }")
    lines.append("  }")
    return name, lines


def liberty(corner, cells, source=None):
    """The text of the library of one corner (see write_liberty)."""
    cname, vdd, temp, process = corner_values(corner)
    vdd_s = _num(vdd, f"corner {cname}: vdd", 0)
    temp_s = _num(temp, f"corner {cname}: temp")
    process_s = _num(process, f"corner {cname}: process", 0)
    if not cells:
        raise GobiError(f"library {LIBRARY}_{cname}: no cells")
    body, names = [], set()
    for cell in cells:
        name, lines = _cell_lines(cell)
        if name in names:
            raise GobiError(f"library {LIBRARY}_{cname}: cell {name} is listed twice")
        names.add(name)
        body += lines
    where = f", from {source}" if source else ""
    measured = _measured(cells)
    no_timing = [c["name"] for c in cells if not c.get("timing")]
    said = (["   Measured timing tables (delays and transitions at 50 % and 20-80 % of each",
             "   pin's swing, ps; loads pF; constraints ps):"] + measured
            if measured else ["   No timing tables."])
    if measured and no_timing:
        said.append(f"   No timing tables: {', '.join(no_timing)}.")
    head = [
        f"/* Generated by gobi_slice.liberty: corner {cname}, {vdd_s} V, {temp_s} C.",
        f"   Pin capacitances, leakage and tables are the figures passed to "
        f"write_liberty{where}."] + said + [
        "   Rebuild it, do not edit. */",
        f"library ({LIBRARY}_{cname}) {{",
        "  delay_model : table_lookup ;",
        '  time_unit : "1ps" ;',
        '  voltage_unit : "1V" ;',
        '  current_unit : "1uA" ;',
        "  capacitive_load_unit (1, pf) ;",
        '  leakage_power_unit : "1uW" ;',
        f"  nom_process : {process_s} ;",
        f"  nom_voltage : {vdd_s} ;",
        f"  nom_temperature : {temp_s} ;",
        f"  operating_conditions ({cname}) {{",
        f"    process : {process_s} ;",
        f"    voltage : {vdd_s} ;",
        f"    temperature : {temp_s} ;",
        "  }",
        f"  default_operating_conditions : {cname} ;",
        f"  voltage_map (VCC, {vdd_s}) ;",
        "  voltage_map (VEE, 0) ;",
        f"  input_threshold_pct_rise : {THRESHOLDS['input']} ;",
        f"  input_threshold_pct_fall : {THRESHOLDS['input']} ;",
        f"  output_threshold_pct_rise : {THRESHOLDS['output']} ;",
        f"  output_threshold_pct_fall : {THRESHOLDS['output']} ;",
        f"  slew_lower_threshold_pct_rise : {THRESHOLDS['slew_lower']} ;",
        f"  slew_lower_threshold_pct_fall : {THRESHOLDS['slew_lower']} ;",
        f"  slew_upper_threshold_pct_rise : {THRESHOLDS['slew_upper']} ;",
        f"  slew_upper_threshold_pct_fall : {THRESHOLDS['slew_upper']} ;",
    ] + _templates(cells)
    return "\n".join(head + body + ["}"]) + "\n"


def write_liberty(out_path, corner, cells, source=None):
    """Write the Liberty library gobi_slice_<corner> with `cells` to `out_path`.

    `corner` is a name of CORNERS ("tt", "ss") or a dict {name, vdd, temp[, process]}.
    `cells` is a list of cell dicts (see the module's doc). `source`, if given, names
    where the capacitances and leakage come from, for the header. Returns `out_path` as
    a Path; on any error nothing is written.
    """
    return atomic_write(out_path, liberty(corner, cells, source))
