"""Verilog views: a behavioural model of one cell, for logic simulation and synthesis.

write_verilog(out_path, cell, ports, functions) writes one module with the cell's ports
in the order given (the schematic's .subckt order), each an `input`, `output` or `inout`
wire, and one continuous assignment for each output:

    module gobi_cs_1 (OUT, OUT_N, IN, IN_N, VB, VB_EF, VCC, VEE) ...
      assign OUT = IN;
      assign OUT_N = ~IN;

`ports` is an ordered mapping {port: direction}, the direction 'input', 'output' or
'inout' (any case), or the LEF writer's {port: {"direction": ..., ...}}; supply ports
(VCC, VEE) are given as inout and bias ports (VB, VB_EF) as input. `functions` maps each
output to its Liberty function (the same text as in the Liberty view: ! ' & * | + ^);
it is written as a Verilog expression. A cell with no functions has no logic: its module
declares the ports, drives none of them and says so in a comment.

A latch (the recipe's LATCH, passed as `latch`: {"enable": "CK", "data_in": "D",
"state": ["IQ", "IQN"]}, transparent while enable is 1) gets its state as a reg, set by a
level-sensitive always block, and the complement state as a wire; the outputs'
functions read the state names:

    reg IQ;
    wire IQN;
    always @*
      if (CK) IQ <= D;
    assign IQN = ~IQ;
    assign Q = IQ;
    assign Q_N = IQN;

IQ has no initial value (x until the latch is first open), as the cell after power-up.
A flip-flop (the recipe's FLOP, passed as `flop`: {"clocked_on": "CK", "next_state":
"D", "state": ["IQ", "IQN"]}) gets the same, with `always @(posedge CK) IQ <= D;`, and
its edge paths and checks name next_state as their data.
enable and data_in may read signal inputs only (not a pin whose `use` in the recipe's
pin table is BIAS, POWER or GROUND). Yosys reads the model with one message, that it
infers a latch for IQ (it is meant to).
Inputs that no function reads (the complements D_N, CK_N of a differential pair) are
still declared as inputs, in the schematic's order.

Delays (`liberty`, a Liberty file such as build/lib/gobi_slice_tt.lib): a `specify` block
built from the cell's timing groups in that file, one line per timing group (or per group
of `when` states of one arc), in the form the kit's own Verilog models use and Icarus
Verilog and Yosys (plain read_verilog) both read:

    `timescale 1ps / 1fs                      the Liberty's time_unit; values as its text
    (IN => OUT) = (RISE, FALL);               combinational (sense in the comment: Yosys's
                                              plain reader refuses +=> and -=>)
    (posedge CK => (Q : D)) = (RISE, FALL);   rising_edge (falling_edge: negedge); D is the
                                              latch's data_in
    $setuphold(negedge CK, posedge D, SETUP, HOLD);   setup_falling with hold_falling:
                                              rise_constraint is D's posedge, fall_constraint
                                              its negedge ($setup / $hold where only one of
                                              the two is in the file)

RISE is cell_rise and FALL cell_fall at one index point of their table, chosen by value:
the input transition `slew` (default 15 ps) and the output load `load` (default 15 fF)
for delay tables, the clock's transition `slew` for constraint tables. A table without
that exact point is refused. Where several timing groups of one arc differ only in their
`when`, the line takes the greatest entry (the slowest side state) and says so. Every
value is its table entry's own number (its digits, in the Liberty's time unit, which is
also the module's `timescale unit; only an exponent or a bare '.5' is rewritten into
plain digits), so it is an entry of its table and lies within the table's range. A comment above each line names the corner, the tables and the index
point of every value. A cell that the Liberty lists without timing groups gets no
specify block and says so; a cell missing from the file, a timing group without one of
its tables (cell_rise, cell_fall, rise_transition, fall_transition; rise_constraint,
fall_constraint), a table whose values do not fit its indices, a number that is no
number, an unknown timing_type or a pin that is no port of the module: each raises
GobiError with the file and line, and nothing is written.

    python3 -m gobi_slice.verilog CELL [CELL ...] --liberty build/lib/gobi_slice_tt.lib

writes build/verilog/CELL.v from the cell's schematic, recipe (PINS, FUNCTIONS, LATCH)
and that Liberty (the Makefile builds the Verilog after the Liberty; `python3 -m
gobi_slice.build verilog CELL` does the same with build/lib/gobi_slice_tt.lib). Without
a Liberty (write_verilog's `liberty=None`) the model has no delays and says so.

`source` (the recipe's file, optional) puts the file and the line of the attribute at
fault into the error of a bad LATCH or FUNCTIONS.
"""

import argparse
import math
import re
import sys
from decimal import Decimal
from pathlib import Path

from . import GobiError
from .liberty import (check_flop, check_latch, function_names, parse_function,
                      source_line, verilog_expression)
from .util import atomic_write

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
# Verilog-2005 and SystemVerilog words a port or module may not be called.
_KEYWORDS = set("""
always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config
deassign default defparam design disable edge else end endcase endconfig endfunction
endgenerate endmodule endprimitive endspecify endtable endtask event for force forever
fork function generate genvar highz0 highz1 if ifnone incdir include initial inout input
instance integer join large liblist library localparam macromodule medium module nand
negedge nmos nor noshowcancelled not notif0 notif1 or output parameter pmos posedge
primitive pull0 pull1 pulldown pullup pulsestyle_onevent pulsestyle_ondetect rcmos real
realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled
signed small specify specparam strong0 strong1 supply0 supply1 table task time tran
tranif0 tranif1 tri tri0 tri1 triand trior trireg unsigned use uwire vectored wait wand
weak0 weak1 while wire wor xnor xor
alias always_comb always_ff always_latch assert assume bind bit break byte chandle class
clocking const constraint context continue cover covergroup coverpoint cross dist do
endclass endclocking endgroup endinterface endpackage endprogram endproperty endsequence
enum expect export extends extern final first_match foreach forkjoin iff ignore_bins
illegal_bins import inside int interface intersect join_any join_none local logic
longint matches modport new null package packed priority program property protected
pure rand randc randcase randsequence ref return sequence shortint shortreal solve
static string struct super tagged this throughout timeprecision timeunit type typedef
union unique var virtual void wait_order wildcard with within
""".split())

DIRECTIONS = ("input", "output", "inout")

SLEW = 15e-12        # s: the index point of every Verilog value (input or clock transition)
LOAD = 15e-15        # F: and of the output load (delay tables)


def _ident(name, what):
    if not isinstance(name, str) or not _NAME.match(name) or name in _KEYWORDS:
        raise GobiError(f"{what} {name!r} is not a plain Verilog identifier")
    return name


def _ports(cell, ports):
    items = ports.items() if hasattr(ports, "items") else ports
    out = {}
    for item in items:
        try:
            name, d = item
        except (TypeError, ValueError):
            raise GobiError(f"module {cell}: port entry {item!r} is not (name, "
                            f"direction)") from None
        _ident(name, f"module {cell}: port")
        if isinstance(d, dict):
            d = d.get("direction")
        direction = str(d).lower()
        if direction not in DIRECTIONS:
            raise GobiError(f"module {cell}: port {name}: direction {d!r} is not one of "
                            f"{', '.join(DIRECTIONS)}")
        if name in out:
            raise GobiError(f"module {cell}: port {name} is listed twice")
        out[name] = direction
    if not out:
        raise GobiError(f"module {cell}: no ports")
    return out


def _located(source, attribute, err):
    """`err` again with the recipe's file and the attribute's line, if known."""
    if source is None or err.path is not None:
        return err
    return GobiError(str(err), path=str(source), line=source_line(source, attribute))


def verilog(cell, ports, functions, latch=None, source=None, liberty=None, slew=SLEW,
            load=LOAD, flop=None):
    """The text of the model (see write_verilog)."""
    _ident(cell, "module name")
    ports_in, ports = ports, _ports(cell, ports)
    functions = dict(functions or {})
    inputs = {p for p, d in ports.items() if d == "input"}
    outputs = [p for p, d in ports.items() if d == "output"]
    # a latch's enable and data read signal inputs only: not the bias pins (use BIAS
    # in the recipe's pin table)
    items = ports_in.items() if hasattr(ports_in, "items") else ()
    bias = {n for n, p in items if isinstance(p, dict)
            and str(p.get("use", "")).upper() in ("BIAS", "POWER", "GROUND")}
    try:
        latch = check_latch(cell, latch, sorted(inputs - bias), ports)
        if latch:
            for name in latch["state"]:
                _ident(name, f"module {cell}: latch state")
    except GobiError as e:
        raise _located(source, "LATCH", e) from None
    try:
        flop = check_flop(cell, flop, sorted(inputs - bias), ports)
        if flop:
            if latch:
                raise GobiError(f"module {cell}: both a LATCH and a FLOP")
            for name in flop["state"]:
                _ident(name, f"module {cell}: flop state")
    except GobiError as e:
        raise _located(source, "FLOP", e) from None
    seq = latch or flop
    states = set(seq["state"]) if seq else set()

    assigns = []
    try:
        for out, f in functions.items():
            if ports.get(out) != "output":
                raise GobiError(f"module {cell}: function given for {out!r}, which is no "
                                f"output port")
            tree = parse_function(f)
            wrong = sorted(function_names(tree) - inputs - states)
            if wrong:
                what = ("input port or latch state" if latch else
                        "input port or flop state" if flop else "input port")
                raise GobiError(f"module {cell}: function of {out} ({f!r}) reads "
                                f"{', '.join(wrong)}, which is no {what}")
        if functions:
            missing = [p for p in outputs if p not in functions]
            if missing:
                raise GobiError(f"module {cell}: output {', '.join(missing)} has no "
                                f"function")
        elif seq:
            raise GobiError(f"module {cell}: a {'latch' if latch else 'flop'} whose "
                            f"outputs have no function")
    except GobiError as e:
        raise _located(source, "FUNCTIONS", e) from None
    for out in outputs if functions else []:
        assigns.append(f"  assign {out} = "
                       f"{verilog_expression(parse_function(functions[out]))};")

    specify = None
    if liberty is not None:
        timing = liberty if isinstance(liberty, LibertyTiming) else liberty_timing(liberty, cell)
        specify = specify_block(timing, ports, latch, slew, load, flop)
    lines = [f"// Generated by gobi_slice.verilog: behavioural model of {cell}."]
    if specify is None:
        lines += ["// Delays: none (written without a Liberty file; `python3 -m gobi_slice.verilog",
                  "// CELL --liberty LIB` adds `specify` delays from its tables). Rebuild it, "
                  "do not edit."]
    elif timing.entries:
        lines += [f"// Delays: the `specify` block below, from {timing.path} (corner "
                  f"{timing.corner}). Rebuild it, do not edit."]
    else:
        lines += [f"// Delays: none; {timing.path} has no timing group for {cell}. Rebuild "
                  f"it, do not edit."]
    if not functions:
        lines.append(f"// {cell} has no logic: the module declares its ports and drives "
                     f"none of them.")
    body = []
    if latch:
        iq = latch["state"][0]
        enable = verilog_expression(parse_function(latch["enable"]))
        data = verilog_expression(parse_function(latch["data_in"]))
        lines.append(f"// Latch: transparent while {enable} is 1 ({iq} follows {data}), "
                     f"holding while it is 0; {iq} is x until the latch is first open.")
        body.append(f"  reg {iq};")
        if len(latch["state"]) > 1:
            body.append(f"  wire {latch['state'][1]};")
        body += ["  always @*", f"    if ({enable}) {iq} <= {data};"]
        if len(latch["state"]) > 1:
            body.append(f"  assign {latch['state'][1]} = ~{iq};")
    if flop:
        iq = flop["state"][0]
        clock = _ident_of(flop["clocked_on"], f"cell {cell}: FLOP clocked_on")
        data = verilog_expression(parse_function(flop["next_state"]))
        lines.append(f"// Flip-flop: {iq} takes {data} on {clock} rising; {iq} is x until "
                     f"the first edge.")
        body.append(f"  reg {iq};")
        if len(flop["state"]) > 1:
            body.append(f"  wire {flop['state'][1]};")
        body += [f"  always @(posedge {clock})", f"    {iq} <= {data};"]
        if len(flop["state"]) > 1:
            body.append(f"  assign {flop['state'][1]} = ~{iq};")
    names = list(ports)
    if specify is not None:
        lines.append(f"`timescale {timing.time_text} / 1fs")
    lines.append(f"module {cell} (")
    for i, name in enumerate(names):
        sep = "," if i < len(names) - 1 else ""
        lines.append(f"  {ports[name]} wire {name}{sep}")
    lines.append(");")
    lines += body + assigns + (specify or [])
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_verilog(out_path, cell, ports, functions, latch=None, source=None, liberty=None,
                  slew=SLEW, load=LOAD, flop=None):
    """Write the behavioural model of `cell` to `out_path` (see the module's doc).

    `latch` is the recipe's LATCH (or None), `source` the recipe's file for error
    messages, `liberty` the Liberty file whose timing groups give the `specify` block
    (None: no delays), `slew` (s) and `load` (F) the index point of its values. Returns
    `out_path` as a Path; on any error nothing is written.
    """
    return atomic_write(out_path, verilog(cell, ports, functions, latch, source, liberty,
                                          slew, load, flop))


# --- Liberty timing groups ---------------------------------------------------------------
# A small reader of Liberty's group / attribute syntax, enough for the library's own files
# (gobi_slice.liberty writes them) and hand-written cases: groups `name (args) { ... }`,
# simple attributes `name : value ;`, complex attributes `name (args) ;`, /* comments */
# and backslash-newline continuations.

_TOK = re.compile(r'''
    (?P<ws>[ \t\r\f]+|\\\r?\n) |
    (?P<nl>\n) |
    (?P<comment>/\*.*?\*/) |
    (?P<string>"(?:[^"\\\n]|\\.)*") |
    (?P<punct>[(){};:,]) |
    (?P<word>[^\s(){};:,"]+)
''', re.S | re.X)


class LibGroup:
    """One Liberty group: `kind (args) { attrs and subgroups }`, with its line."""

    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attrs = []          # (name, value or [values], line); complex ones as lists
        self.groups = []

    def attr(self, name, default=None):
        got = [v for n, v, _ in self.attrs if n == name]
        return got[-1] if got else default

    def attr_line(self, name):
        got = [ln for n, _, ln in self.attrs if n == name]
        return got[-1] if got else self.line

    def subgroups(self, kind):
        return [g for g in self.groups if g.kind == kind]


def _lex(text, path):
    out, line, pos = [], 1, 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise GobiError(f"Liberty: cannot read {text[pos:pos + 20]!r}", path=path,
                            line=line)
        kind = m.lastgroup
        tok = m.group(kind)
        if kind == "string":
            out.append(("word", tok[1:-1], line))
        elif kind in ("punct", "word"):
            out.append((tok if kind == "punct" else "word", tok, line))
        line += tok.count("\n")
        pos = m.end()
    return out


def parse_liberty(text, path=None):
    """The top group (`library`) of a Liberty text, as a LibGroup tree."""
    toks = _lex(text, path)
    pos = 0

    def fail(what, line):
        raise GobiError(f"Liberty: {what}", path=path, line=line)

    def peek():
        return toks[pos] if pos < len(toks) else ("eof", None, toks[-1][2] if toks else 1)

    def take(kind):
        nonlocal pos
        tok = peek()
        if tok[0] != kind:
            shown = "the end of the file" if tok[0] == "eof" else repr(tok[1])
            fail(f"expected {kind!r}, found {shown}", tok[2])
        pos += 1
        return tok

    def args():
        take("(")
        vals = []
        while peek()[0] != ")":
            tok = peek()
            if tok[0] == "word":
                vals.append(tok[1])
                take("word")
            elif tok[0] == ",":
                take(",")
            else:
                fail(f"unexpected {tok[1]!r} in a list", tok[2])
        take(")")
        return vals

    def body(group):
        while True:
            tok = peek()
            if tok[0] == "}":
                take("}")
                return group
            if tok[0] != "word":
                fail("expected an attribute or a group, found "
                     + ("the end of the file" if tok[0] == "eof" else repr(tok[1])), tok[2])
            name, line = take("word")[1], tok[2]
            nxt = peek()
            if nxt[0] == ":":
                take(":")
                words = []
                while peek()[0] == "word":
                    words.append(take("word")[1])
                if not words:
                    fail(f"attribute {name} has no value", line)
                if peek()[0] != ";":
                    fail(f"attribute {name}: expected ';' after {' '.join(words)!r}",
                         peek()[2])
                take(";")
                group.attrs.append((name, " ".join(words), line))
            elif nxt[0] == "(":
                vals = args()
                if peek()[0] == "{":
                    take("{")
                    group.groups.append(body(LibGroup(name, vals, line)))
                else:
                    if peek()[0] != ";":
                        fail(f"{name} (...): expected ';' or '{{'", peek()[2])
                    take(";")
                    group.attrs.append((name, vals, line))
            else:
                fail(f"{name}: expected ':' or '('", nxt[2])

    tok = peek()
    if tok[0] != "word" or tok[1] != "library":
        fail("the file does not start with a library group", tok[2])
    take("word")
    lib = LibGroup("library", args(), tok[2])
    take("{")
    body(lib)
    if pos != len(toks):
        fail("text after the library group's end", toks[pos][2])
    return lib


_TIME_UNITS = {"1ps": 1e-12, "1ns": 1e-9, "10ps": 1e-11, "100ps": 1e-10, "1fs": 1e-15}
_CAP_UNITS = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
_SLEW_VARS = ("input_net_transition", "related_pin_transition", "constrained_pin_transition")
_LOAD_VARS = ("total_output_net_capacitance",)


def _number_text(text, what, path, line):
    t = text.strip()
    try:
        v = float(t)
    except ValueError:
        raise GobiError(f"{what}: {t!r} is not a number", path=path, line=line) from None
    if not math.isfinite(v):
        raise GobiError(f"{what}: {t!r} is not a finite number", path=path, line=line)
    return t, v


def _numbers(vals, what, path, line):
    """A Liberty list of quoted, comma-separated numbers, as [(text, value)]."""
    out = []
    for v in vals:
        for part in v.split(","):
            if part.strip() == "":
                raise GobiError(f"{what}: an empty entry in {v!r}", path=path, line=line)
            out.append(_number_text(part, what, path, line))
    if not out:
        raise GobiError(f"{what}: no numbers", path=path, line=line)
    return out


class Table:
    """One lookup table of a timing group: its variables, indices (in seconds and farads)
    and entries (time-unit text and seconds), row-major over index_1 then index_2."""

    def __init__(self, kind, template, variables, indices, entries, line):
        self.kind, self.template, self.variables = kind, template, variables
        self.indices, self.entries, self.line = indices, entries, line

    def at(self, point):
        """The entry at index positions `point` (one per index): (text, seconds)."""
        k = 0
        for i, n in zip(point, (len(ix) for ix in self.indices)):
            k = k * n + i
        return self.entries[k]

    def range(self):
        vals = [v for _, v in self.entries]
        return min(vals), max(vals)


class LibertyTiming:
    """The timing groups of one cell in a Liberty file (liberty_timing)."""

    def __init__(self, path, library, corner, voltage, temperature, time_unit, time_text,
                 cell, entries):
        self.path, self.library, self.corner = path, library, corner
        self.voltage, self.temperature = voltage, temperature
        self.time_unit, self.time_text = time_unit, time_text
        self.cell, self.entries = cell, entries


def _table(group, kind, templates, scale, path):
    line = group.line
    name = group.args[0] if group.args else None
    if name is None:
        raise GobiError(f"{kind}: no template name", path=path, line=line)
    if name == "scalar":
        variables, base = [], {}
    else:
        tmpl = templates.get(name)
        if tmpl is None:
            raise GobiError(f"{kind} ({name}): no lu_table_template {name} in the library",
                            path=path, line=line)
        variables = [tmpl.attr(f"variable_{k}") for k in (1, 2, 3)]
        variables = [v for v in variables if v is not None]
        base = {f"index_{k}": tmpl.attr(f"index_{k}") for k in (1, 2, 3)}
    indices = []
    for k, var in enumerate(variables, 1):
        vals = group.attr(f"index_{k}", base.get(f"index_{k}"))
        if vals is None:
            raise GobiError(f"{kind} ({name}): no index_{k}", path=path, line=line)
        if isinstance(vals, str):
            raise GobiError(f"{kind}: index_{k} is not a list", path=path,
                            line=group.attr_line(f"index_{k}"))
        nums = [v for _, v in _numbers(vals, f"{kind} index_{k}", path,
                                       group.attr_line(f"index_{k}"))]
        if any(b <= a for a, b in zip(nums, nums[1:])):
            raise GobiError(f"{kind} index_{k} {nums} does not rise", path=path,
                            line=group.attr_line(f"index_{k}"))
        unit = scale["time"] if var in _SLEW_VARS else scale["cap"] if var in _LOAD_VARS \
            else None
        if unit is None:
            raise GobiError(f"{kind} ({name}): variable {var!r} is not one this reader "
                            f"knows ({', '.join(_SLEW_VARS + _LOAD_VARS)})", path=path,
                            line=line)
        indices.append([v * unit for v in nums])
    vals = group.attr("values")
    if vals is None:
        raise GobiError(f"{kind}: no values", path=path, line=line)
    if isinstance(vals, str):
        raise GobiError(f"{kind}: values is not a list", path=path,
                        line=group.attr_line("values"))
    vline = group.attr_line("values")
    rows = [_numbers([v], f"{kind} values", path, vline) for v in vals]
    want_rows = len(indices[0]) if indices else 1
    want_cols = len(indices[1]) if len(indices) > 1 else None
    if len(indices) > 2:
        raise GobiError(f"{kind}: a table of {len(indices)} indices", path=path, line=line)
    if want_cols is None:
        flat = [x for r in rows for x in r]
        if len(flat) != want_rows:
            raise GobiError(f"{kind}: {len(flat)} values for an index of {want_rows}",
                            path=path, line=vline)
    else:
        if len(rows) != want_rows or any(len(r) != want_cols for r in rows):
            shape = " x ".join(str(len(r)) for r in rows)
            raise GobiError(f"{kind}: values of rows {shape} do not fit index_1 x index_2 = "
                            f"{want_rows} x {want_cols}", path=path, line=vline)
        flat = [x for r in rows for x in r]
    entries = [(t, v * scale["time"]) for t, v in flat]
    return Table(kind, name, variables, indices, entries, line)


def liberty_timing(path, cell):
    """The timing groups of `cell` in the Liberty file `path`: a LibertyTiming whose
    entries are dicts {pin, related_pin, timing_type, timing_sense, when, tables {kind:
    Table}, line}. Raises GobiError (file and line) for anything it cannot read."""
    path = str(path)
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise GobiError(f"cannot read the Liberty file: {e.strerror}", path=path) from None
    lib = parse_liberty(text, path)
    name = lib.args[0] if lib.args else "?"
    tu = lib.attr("time_unit")
    if tu not in _TIME_UNITS:
        raise GobiError(f"time_unit {tu!r} is not one this reader knows "
                        f"({', '.join(_TIME_UNITS)})", path=path, line=lib.attr_line("time_unit"))
    cu = lib.attr("capacitive_load_unit")
    try:
        cap = float(cu[0]) * _CAP_UNITS[cu[1].strip().lower()]
    except (TypeError, ValueError, IndexError, KeyError):
        raise GobiError(f"capacitive_load_unit {cu!r} is not one this reader knows",
                        path=path, line=lib.attr_line("capacitive_load_unit")) from None
    scale = {"time": _TIME_UNITS[tu], "cap": cap}
    templates = {}
    for kind in ("lu_table_template",):
        for g in lib.subgroups(kind):
            if g.args:
                templates[g.args[0]] = g
    corner = lib.attr("default_operating_conditions")
    try:
        voltage = float(lib.attr("nom_voltage"))
        temperature = float(lib.attr("nom_temperature"))
    except (TypeError, ValueError):
        raise GobiError("nom_voltage or nom_temperature is missing or no number",
                        path=path, line=lib.line) from None
    cells = [g for g in lib.subgroups("cell") if g.args and g.args[0] == cell]
    if len(cells) != 1:
        raise GobiError(f"{len(cells)} cells named {cell} in library {name}", path=path)
    entries = []
    for pin in cells[0].subgroups("pin"):
        pname = pin.args[0] if pin.args else None
        for t in pin.subgroups("timing"):
            where = f"cell {cell}: pin {pname}: timing"
            rel = t.attr("related_pin")
            ttype = t.attr("timing_type", "combinational")
            if rel is None:
                raise GobiError(f"{where}: no related_pin", path=path, line=t.line)
            if ttype not in DELAY_TYPES + CONSTRAINT_TYPES:
                raise GobiError(f"{where} from {rel}: timing_type {ttype!r} is not one this "
                                f"writer knows ({', '.join(DELAY_TYPES + CONSTRAINT_TYPES)})",
                                path=path, line=t.attr_line("timing_type"))
            kinds = DELAY_TABLES if ttype in DELAY_TYPES else CONSTRAINT_TABLES
            tables = {}
            for kind in kinds:
                got = t.subgroups(kind)
                if len(got) != 1:
                    raise GobiError(f"{where} from {rel} ({ttype}): {len(got)} {kind} "
                                    f"tables, not 1", path=path, line=t.line)
                tables[kind] = _table(got[0], kind, templates, scale, path)
            extra = sorted({g.kind for g in t.groups} - set(kinds))
            if extra:
                raise GobiError(f"{where} from {rel} ({ttype}): tables {', '.join(extra)} "
                                f"do not belong to a {ttype} group", path=path, line=t.line)
            entries.append({"pin": pname, "related_pin": rel, "timing_type": ttype,
                            "timing_sense": t.attr("timing_sense"), "when": t.attr("when"),
                            "tables": tables, "line": t.line})
    return LibertyTiming(path, name, corner, voltage, temperature, scale["time"], tu, cell,
                         entries)


# --- specify ----------------------------------------------------------------------------



def _position(index, target, what, path, line):
    for k, v in enumerate(index):
        if math.isclose(v, target, rel_tol=1e-9):
            return k
    shown = ", ".join(f"{x:g}" for x in index)
    raise GobiError(f"{what}: no index point at {target:g} (index {shown})", path=path,
                    line=line)


def pick(table, slew=SLEW, load=LOAD, path=None):
    """(text, seconds, positions) of a table's entry at transition `slew` and load `load`."""
    pos = []
    for k, (var, index) in enumerate(zip(table.variables, table.indices), 1):
        target = load if var in _LOAD_VARS else slew
        pos.append(_position(index, target, f"{table.kind} index_{k} ({var})", path,
                             table.line))
    text, value = table.at(pos)
    # the entry's own digits in a form Verilog reads (no '.5', '5.' or exponent)
    text = format(Decimal(text), "f")
    return text, value, tuple(pos)


def _ps(x):
    return f"{x * 1e12:g} ps"


def _ff(x):
    return f"{x * 1e15:g} fF"


def _where(table, pos):
    parts = []
    for k, (var, p) in enumerate(zip(table.variables, pos), 1):
        v = table.indices[k - 1][p]
        parts.append(f"index_{k}[{p}] = {_ff(v) if var in _LOAD_VARS else _ps(v)}")
    return ", ".join(parts) or "scalar"


def _ident_of(function, what):
    tree = parse_function(function)
    if tree[0] != "name":
        raise GobiError(f"{what} {function!r} is not a single pin: a Verilog edge path "
                        f"names one data source")
    return tree[1]


def specify_block(timing, ports, latch=None, slew=SLEW, load=LOAD, flop=None):
    """The comment and `specify` lines of a cell (list of str) from its LibertyTiming."""
    path = timing.path
    cell = timing.cell
    if not timing.entries:
        return []
    # one line per arc: entries that differ only in `when`
    arcs = {}
    for e in timing.entries:
        where = f"cell {cell}: timing of {e['pin']} from {e['related_pin']}"
        for pin, want in ((e["pin"], "output" if e["timing_type"] in DELAY_TYPES
                           else "input"), (e["related_pin"], "input")):
            if ports.get(pin) != want:
                raise GobiError(f"{where}: {pin} is no {want} port of the module",
                                path=path, line=e["line"])
        key = (e["pin"], e["related_pin"], e["timing_type"])
        arcs.setdefault(key, []).append(e)
    paths, checks = [], {}
    data = (_ident_of(latch["data_in"], f"cell {cell}: LATCH data_in") if latch else
            _ident_of(flop["next_state"], f"cell {cell}: FLOP next_state") if flop else None)

    def chosen(entries, kind):
        """The greatest entry of `kind` over the entries (the slowest side state)."""
        best = None
        for e in entries:
            text, value, pos = pick(e["tables"][kind], slew, load, path)
            if best is None or value > best[1]:
                best = (text, value, pos, e)
        return best

    for (pin, rel, ttype), entries in arcs.items():
        whens = [e["when"] for e in entries]
        if len(entries) > 1 and (None in whens or len(set(whens)) != len(whens)):
            raise GobiError(f"cell {cell}: {len(entries)} timing groups of {pin} from {rel} "
                            f"({ttype}) that do not differ in `when`", path=path,
                            line=entries[1]["line"])
        if ttype in DELAY_TYPES:
            rise, fall = chosen(entries, "cell_rise"), chosen(entries, "cell_fall")
            sense = {e["timing_sense"] for e in entries}
            note = f"{rel} -> {pin}, {ttype}, {'/'.join(sorted(s or 'no sense' for s in sense))}"
            if len(entries) > 1:
                note += (f"; the greater over when = {', '.join(repr(w) for w in whens)}: "
                         f"rise at {rise[3]['when']!r}, fall at {fall[3]['when']!r}")
            elif whens[0]:
                note += f", when {whens[0]!r}"
            rw = _where(rise[3]["tables"]["cell_rise"], rise[2])
            fw = _where(fall[3]["tables"]["cell_fall"], fall[2])
            if (rw, rise[3]["line"]) == (fw, fall[3]["line"]):
                said = f"cell_rise, cell_fall at {rw} (timing group of line {rise[3]['line']})"
            else:
                said = (f"cell_rise at {rw} (line {rise[3]['line']}), cell_fall at {fw} "
                        f"(line {fall[3]['line']})")
            lines = [f"    // {note}: {said}"]
            if ttype == "combinational":
                lhs = f"({rel} => {pin})"
            else:
                if data is None:
                    raise GobiError(f"cell {cell}: a {ttype} arc of {pin} from {rel} in a "
                                    f"cell without a LATCH or FLOP (no data source for the "
                                    f"edge path)",
                                    path=path, line=entries[0]["line"])
                edge = "posedge" if ttype == "rising_edge" else "negedge"
                lhs = f"({edge} {rel} => ({pin} : {data}))"
            lines.append(f"    {lhs} = ({rise[0]}, {fall[0]});")
            paths.append(lines)
        else:
            kind, edge = ttype.split("_")
            ck = "posedge" if edge == "rising" else "negedge"
            for table, dedge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                got = chosen(entries, table)
                checks.setdefault((pin, rel, ck, dedge), {})[kind] = (got, table, entries)
    lines = ["  specify"] + [x for p in paths for x in p]
    for (pin, rel, ck, dedge), kinds in checks.items():
        notes = []
        for kind in ("setup", "hold"):
            if kind in kinds:
                got, table, entries = kinds[kind]
                e = got[3]
                note = (f"{kind}_{'rising' if ck == 'posedge' else 'falling'} {table} at "
                        f"{_where(e['tables'][table], got[2])} (line {e['line']})")
                if len(entries) > 1:
                    note += " (the greater over its when states)"
                elif e["when"]:
                    note += f", when {e['when']!r}"
                notes.append(note)
        lines.append(f"    // {pin} against {rel}: " + "; ".join(notes))
        if "setup" in kinds and "hold" in kinds:
            lines.append(f"    $setuphold({ck} {rel}, {dedge} {pin}, {kinds['setup'][0][0]}, "
                         f"{kinds['hold'][0][0]});")
        elif "setup" in kinds:
            lines.append(f"    $setup({dedge} {pin}, {ck} {rel}, {kinds['setup'][0][0]});")
        else:
            lines.append(f"    $hold({ck} {rel}, {dedge} {pin}, {kinds['hold'][0][0]});")
    lines.append("  endspecify")
    head = [f"  // From {path}: library {timing.library}, corner {timing.corner}, "
            f"{timing.voltage:g} V, {timing.temperature:g} C. Each value is",
            f"  // one table entry, in the Liberty's time unit ({timing.time_text}, the "
            "`timescale). Delays (RISE, FALL) are",
            f"  // cell_rise and cell_fall at input transition {_ps(slew)} and output load "
            f"{_ff(load)}" + (";" if checks else ".")]
    if checks:
        head.append("  // setup and hold are rise_constraint (data rising) or fall_constraint "
                    f"(data falling) at clock transition {_ps(slew)}.")
    return head + lines


# --- command ----------------------------------------------------------------------------

def build_model(name, liberty, root=".", out=None):
    """build/verilog/NAME.v (or `out`) from the cell's schematic, recipe and `liberty`
    (a path relative to `root`, as the comment of the model names it)."""
    from gobi_slice.build import recipe
    from gobi_slice.schematic import load_cell
    cell = load_cell(name, root)
    mod = recipe(name, root)
    if list(mod.PINS) != list(cell.ports):
        raise GobiError(f"{name}: the recipe's PINS {list(mod.PINS)} are not the "
                        f"schematic's ports {list(cell.ports)}", path=cell.path)
    lib_path = Path(liberty)
    timing = liberty_timing(Path(root) / lib_path, name)
    timing.path = lib_path.as_posix()          # the name in the model's comment
    out = Path(out) if out else Path(root) / "build" / "verilog" / f"{name}.v"
    out.parent.mkdir(parents=True, exist_ok=True)
    return write_verilog(out, name, mod.PINS, getattr(mod, "FUNCTIONS", {}),
                         getattr(mod, "LATCH", None), source=mod.__file__, liberty=timing,
                         flop=getattr(mod, "FLOP", None))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m gobi_slice.verilog",
                                 description="Write build/verilog/CELL.v with `specify` "
                                             "delays from a Liberty file's tables.")
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--liberty", required=True,
                    help="the Liberty file, relative to --root (build/lib/gobi_slice_tt.lib)")
    ap.add_argument("--root", default=".")
    ap.add_argument("--out-dir", default=None,
                    help="folder of the models (default ROOT/build/verilog)")
    a = ap.parse_args(argv)
    try:
        for name in a.cells:
            out = Path(a.out_dir) / f"{name}.v" if a.out_dir else None
            print(build_model(name, a.liberty, a.root, out))
    except GobiError as e:
        print(f"verilog: ERROR {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
