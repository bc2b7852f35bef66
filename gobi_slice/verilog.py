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
enable and data_in may read signal inputs only (not a pin whose `use` in the recipe's
pin table is BIAS, POWER or GROUND). Yosys reads the model with one message, that it
infers a latch for IQ (it is meant to).
Inputs that no function reads (the complements D_N, CK_N of a differential pair) are
still declared as inputs, in the schematic's order.

The model carries no delays: the Liberty views have no timing arcs yet. The characteriser
adds `specify` delays from its Liberty later.

`source` (the recipe's file, optional) puts the file and the line of the attribute at
fault into the error of a bad LATCH or FUNCTIONS.
"""

import re

from . import GobiError
from .liberty import (check_latch, function_names, parse_function, source_line,
                      verilog_expression)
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


def verilog(cell, ports, functions, latch=None, source=None):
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
    states = set(latch["state"]) if latch else set()

    assigns = []
    try:
        for out, f in functions.items():
            if ports.get(out) != "output":
                raise GobiError(f"module {cell}: function given for {out!r}, which is no "
                                f"output port")
            tree = parse_function(f)
            wrong = sorted(function_names(tree) - inputs - states)
            if wrong:
                what = "input port or latch state" if latch else "input port"
                raise GobiError(f"module {cell}: function of {out} ({f!r}) reads "
                                f"{', '.join(wrong)}, which is no {what}")
        if functions:
            missing = [p for p in outputs if p not in functions]
            if missing:
                raise GobiError(f"module {cell}: output {', '.join(missing)} has no "
                                f"function")
        elif latch:
            raise GobiError(f"module {cell}: a latch whose outputs have no function")
    except GobiError as e:
        raise _located(source, "FUNCTIONS", e) from None
    for out in outputs if functions else []:
        assigns.append(f"  assign {out} = "
                       f"{verilog_expression(parse_function(functions[out]))};")

    lines = [
        f"// Generated by gobi_slice.verilog: behavioural model of {cell}.",
        "// Delays: none. The Liberty views have no timing arcs yet; the characteriser",
        "// adds `specify` delays from its Liberty later. Rebuild it, do not edit.",
    ]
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
    names = list(ports)
    lines.append(f"module {cell} (")
    for i, name in enumerate(names):
        sep = "," if i < len(names) - 1 else ""
        lines.append(f"  {ports[name]} wire {name}{sep}")
    lines.append(");")
    lines += body + assigns
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_verilog(out_path, cell, ports, functions, latch=None, source=None):
    """Write the behavioural model of `cell` to `out_path` (see the module's doc).

    `latch` is the recipe's LATCH (or None), `source` the recipe's file for error
    messages. Returns `out_path` as a Path; on any error nothing is written.
    """
    return atomic_write(out_path, verilog(cell, ports, functions, latch, source))
