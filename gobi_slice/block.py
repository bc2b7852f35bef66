"""The routed block's netlist: a reader of its structural Verilog, the checks that
block/block.mk runs before OpenROAD, and its SPICE form.

    python3 -m gobi_slice.block check block/gobi_block.v --lef build/lef/CELL.lef ...
    python3 -m gobi_slice.block spice block/gobi_block.v --out build/block/gobi_block.spice
    python3 -m gobi_slice.block compare block/gobi_block.v build/block/gobi_block.def

The reader takes the structural Verilog that block/gobi_block.v is written in, and
refuses the rest with the file and line: one module with an ANSI port list (`input`,
`output` or `inout`, optional `wire`, scalar names), `wire` declarations of scalar
nets, and cell instances with named connections, `CELL INST (.PORT(NET), ...);`.
`//` and `/* */` comments are skipped. A bus, a positional connection, an `assign`,
a parameter, a second module or any other statement is an unparsed line, an error.

check: every instance's cell has a LEF among the given ones (a MACRO of that name, in
one file only);
every pin of that MACRO is connected to a net, and the instance names no port that the
MACRO lacks; every net is a port or a declared wire; every port and every wire reaches
at least one cell pin, and every wire at least two (a wire on one pin is open).
Each error names the instance, the cell and the port.

spice: `.subckt gobi_block PORTS` with one X line a cell, its nets in the order of the
cell's schematic (cells/CELL/CELL.spice), first line saying that it is generated.

compare: the DEF that the flow wrote holds the same instances (name and cell) and, net
by net, the same cell pins and block pins as the Verilog: what OpenROAD placed and
routed is the hand-written netlist.

Errors are GobiError; the command line prints them and exits 1 (2 on bad arguments).
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import GobiError
from .util import atomic_write

_ID = r"[A-Za-z_][A-Za-z0-9_]*"
_NAME = re.compile(rf"^{_ID}$")
_DIRS = ("input", "output", "inout")
_KEYWORDS = {"module", "endmodule", "wire", "input", "output", "inout", "assign", "reg",
             "always", "parameter", "localparam", "begin", "end", "supply0", "supply1"}


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict            # port -> net ('' for an empty connection), in written order
    line: int


@dataclass
class Module:
    name: str
    path: str
    ports: list = field(default_factory=list)       # [(name, direction)]
    wires: dict = field(default_factory=dict)       # name -> line
    instances: list = field(default_factory=list)


def _strip_comments(text):
    """The text with // and /* */ comments blanked, newlines kept (line numbers hold)."""
    out = []
    i, n = 0, len(text)
    while i < n:
        if text.startswith("//", i):
            j = text.find("\n", i)
            i = n if j < 0 else j
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise ValueError(text.count("\n", 0, i) + 1)
            out.append("\n" * text.count("\n", i, j + 2))
            i = j + 2
        else:
            out.append(text[i])
            i += 1
    return "".join(out)


def _statements(text):
    """(first line, statement text without ';') for each ';'-ended statement, and the
    rest after the last ';' with its line."""
    stmts = []
    line = 1
    start = 0
    for k, ch in enumerate(text):
        if ch == ";":
            chunk = text[start:k]
            lead = len(chunk) - len(chunk.lstrip())
            stmts.append((line + chunk.count("\n", 0, lead), " ".join(chunk.split())))
            line += chunk.count("\n")
            start = k + 1
    rest = text[start:]
    lead = len(rest) - len(rest.lstrip())
    return stmts, (line + rest.count("\n", 0, lead), " ".join(rest.split()))


def read_verilog(path):
    """The Module of a structural Verilog file; GobiError with the line on what it
    does not take."""
    path = Path(path)
    if not path.is_file():
        raise GobiError("no such netlist", path=str(path))
    try:
        text = _strip_comments(path.read_text())
    except ValueError as e:
        raise GobiError("comment '/*' is never closed", path=str(path), line=e.args[0]) from None
    except UnicodeDecodeError:
        raise GobiError("not a text file", path=str(path)) from None
    stmts, (rest_line, rest) = _statements(text)
    where = str(path)
    if not stmts:
        raise GobiError("no module in it", path=where)

    line, head = stmts[0]
    m = re.fullmatch(rf"module ({_ID}) ?\((.*)\)", head)
    if not m:
        raise GobiError(f"unparsed line: expected 'module NAME (ports);', found {head[:60]!r}",
                        path=where, line=line)
    mod = Module(name=m.group(1), path=where)
    direction = None
    seen = set()
    for item in m.group(2).split(","):
        words = item.split()
        if words and words[0] in _DIRS:
            direction = words.pop(0)
            if words and words[0] == "wire":
                words.pop(0)
        if len(words) != 1 or not _NAME.match(words[0]) or words[0] in _KEYWORDS \
                or direction is None:
            raise GobiError(f"unparsed port {item.strip()!r} of module {mod.name}: ports are "
                            f"'input|output|inout [wire] NAME' (no buses)", path=where, line=line)
        if words[0] in seen:
            raise GobiError(f"port {words[0]} is declared twice", path=where, line=line)
        seen.add(words[0])
        mod.ports.append((words[0], direction))
    if not mod.ports:
        raise GobiError(f"module {mod.name} has no ports", path=where, line=line)

    inst_re = re.compile(rf"({_ID}) ({_ID}) ?\((.*)\)")
    conn_re = re.compile(rf"\.({_ID}) ?\( ?({_ID})? ?\)")
    for line, stmt in stmts[1:]:
        if stmt.startswith("endmodule"):
            raise GobiError("unparsed line: a statement after endmodule", path=where, line=line)
        words = stmt.split(" ", 1)
        if words[0] == "wire":
            for name in (words[1] if len(words) > 1 else "").split(","):
                name = name.strip()
                if not _NAME.match(name) or name in _KEYWORDS:
                    raise GobiError(f"unparsed wire {name!r}: wires are scalar names (no buses)",
                                    path=where, line=line)
                if name in mod.wires or name in seen:
                    raise GobiError(f"net {name} is declared twice", path=where, line=line)
                mod.wires[name] = line
            continue
        m = inst_re.fullmatch(stmt)
        if not m or m.group(1) in _KEYWORDS:
            raise GobiError(f"unparsed line: {stmt[:60]!r} is not 'CELL INST (.PORT(NET), ...)'",
                            path=where, line=line)
        cell, name, body = m.groups()
        pins = {}
        for part in body.split(","):
            c = conn_re.fullmatch(part.strip())
            if not c:
                raise GobiError(f"instance {name} ({cell}): unparsed connection {part.strip()!r}; "
                                f"connections are named, '.PORT(NET)'", path=where, line=line)
            port, net = c.group(1), c.group(2) or ""
            if port in pins:
                raise GobiError(f"instance {name} ({cell}): port {port} is connected twice",
                                path=where, line=line)
            pins[port] = net
        if any(i.name == name for i in mod.instances):
            raise GobiError(f"instance {name} is declared twice", path=where, line=line)
        mod.instances.append(Instance(name, cell, pins, line))
    if rest != "endmodule":
        raise GobiError(f"unparsed line: expected 'endmodule', found {rest[:60]!r}",
                        path=where, line=rest_line)
    if not mod.instances:
        raise GobiError(f"module {mod.name} has no cell instances", path=where)
    return mod


def read_lef_pins(path):
    """{MACRO name: [PIN names in order]} of a LEF file; GobiError if it cannot be read."""
    path = Path(path)
    if not path.is_file():
        raise GobiError("no such LEF file", path=str(path))
    macros = {}
    current = None
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "MACRO":
            if len(words) != 2:
                raise GobiError(f"unparsed MACRO line {raw.strip()!r}", path=str(path), line=n)
            current = words[1]
            macros[current] = []
        elif words[0] == "PIN" and current is not None:
            if len(words) != 2:
                raise GobiError(f"unparsed PIN line {raw.strip()!r}", path=str(path), line=n)
            macros[current].append(words[1])
        elif words[0] == "END" and len(words) == 2 and words[1] == current:
            current = None
    if current is not None:
        raise GobiError(f"MACRO {current} has no END", path=str(path))
    return macros


def check(mod, lef_paths):
    """Refuse, with the instance, cell and port, a netlist that the flow cannot build."""
    lefs = {}
    for p in lef_paths:
        for macro, pins in read_lef_pins(p).items():
            if macro in lefs:
                raise GobiError(f"cell {macro} has a MACRO in both {lefs[macro][1]} and {p}")
            lefs[macro] = (pins, p)
    ports = dict(mod.ports)
    load = {n: [] for n in list(ports) + list(mod.wires)}
    for inst in mod.instances:
        if inst.cell not in lefs:
            raise GobiError(f"instance {inst.name}: cell {inst.cell} (ports "
                            f"{', '.join(inst.pins) or 'none'}) has no LEF among "
                            f"{', '.join(str(p) for p in lef_paths) or 'none'}",
                            path=mod.path, line=inst.line)
        pins, lef = lefs[inst.cell]
        for port in inst.pins:
            if port not in pins:
                raise GobiError(f"instance {inst.name}: cell {inst.cell} has no port {port} "
                                f"(its LEF {lef} has {', '.join(pins)})",
                                path=mod.path, line=inst.line)
        for port in pins:
            net = inst.pins.get(port, "")
            if not net:
                raise GobiError(f"instance {inst.name}: port {port} of cell {inst.cell} is "
                                f"not connected", path=mod.path, line=inst.line)
            if net not in load:
                raise GobiError(f"instance {inst.name}: port {port} of cell {inst.cell} is on "
                                f"net {net}, which is neither a port nor a declared wire",
                                path=mod.path, line=inst.line)
            load[net].append(f"{inst.name}.{port}")
    for net, pins in load.items():
        if not pins:
            kind = "port" if net in ports else "wire"
            raise GobiError(f"{kind} {net} of module {mod.name} reaches no cell pin",
                            path=mod.path, line=mod.wires.get(net))
        if net in mod.wires and len(pins) < 2:
            raise GobiError(f"wire {net} reaches only {pins[0]} (cell "
                            f"{next(i.cell for i in mod.instances if i.name == pins[0].split('.')[0])}"
                            f", port {pins[0].split('.')[1]}): it is open",
                            path=mod.path, line=mod.wires[net])
    return load


def spice(mod, root=".", source=None):
    """The SPICE form of the module: one .subckt, an X line for each instance with its
    nets in the port order of the cell's schematic."""
    from .schematic import read_schematic, schematic_path
    shown = source or mod.path
    lines = [f"* Generated by gobi_slice.block from {shown}; rebuild it, do not edit.",
             f"* The cells' subcircuits are their schematics, cells/CELL/CELL.spice.",
             f".subckt {mod.name} " + " ".join(p for p, _ in mod.ports)]
    orders = {}
    for inst in mod.instances:
        if inst.cell not in orders:
            sch = read_schematic(schematic_path(inst.cell, root))
            orders[inst.cell] = list(sch.ports)
        order = orders[inst.cell]
        missing = [p for p in order if not inst.pins.get(p)]
        if missing:
            raise GobiError(f"instance {inst.name}: port {missing[0]} of cell {inst.cell} is "
                            f"not connected", path=mod.path, line=inst.line)
        extra = [p for p in inst.pins if p not in order]
        if extra:
            raise GobiError(f"instance {inst.name}: cell {inst.cell} has no port {extra[0]} "
                            f"in its schematic", path=mod.path, line=inst.line)
        name = inst.name if inst.name[0] in "xX" else "X" + inst.name
        lines.append(f"{name} " + " ".join(inst.pins[p] for p in order) + f" {inst.cell}")
    lines += [f".ends {mod.name}", ""]
    return "\n".join(lines)


def read_def_connectivity(path):
    """({instance: cell}, {net: set of 'inst.PIN' and 'PIN port'}) from a DEF's
    COMPONENTS, PINS, SPECIALNETS and NETS."""
    path = Path(path)
    if not path.is_file():
        raise GobiError("no such DEF file", path=str(path))
    text = path.read_text()

    def section(name):
        m = re.search(rf"^{name} \d+ ;\n(.*?)^END {name}", text, re.S | re.M)
        if not m:
            raise GobiError(f"no {name} section", path=str(path))
        return [" ".join(s.split()) for s in m.group(1).split(";") if s.strip()]

    comps = {}
    for s in section("COMPONENTS"):
        w = s.split()
        if w[0] != "-" or len(w) < 3:
            raise GobiError(f"unparsed component {s[:60]!r}", path=str(path))
        comps[w[1]] = w[2]
    nets = {}
    for s in section("PINS"):
        m = re.match(r"- (\S+) \+ NET (\S+)", s)
        if not m:
            raise GobiError(f"unparsed pin {s[:60]!r}", path=str(path))
        nets.setdefault(m.group(2), set()).add(f"{m.group(1)} port")
    for name in ("SPECIALNETS", "NETS"):
        for s in section(name):
            m = re.match(r"- (\S+)((?: \( \S+ \S+ \))*)", s)
            if not m:
                raise GobiError(f"unparsed net {s[:60]!r} in {name}", path=str(path))
            for inst, pin in re.findall(r"\( (\S+) (\S+) \)", m.group(2)):
                nets.setdefault(m.group(1), set()).add(
                    f"{pin} port" if inst == "PIN" else f"{inst}.{pin}")
    return comps, nets


def compare(mod, def_path):
    """Refuse a DEF whose instances or nets differ from the module's."""
    comps, nets = read_def_connectivity(def_path)
    want_comps = {i.name: i.cell for i in mod.instances}
    if comps != want_comps:
        diff = sorted(set(comps.items()) ^ set(want_comps.items()))
        raise GobiError(f"instances differ from {mod.path}: {diff[:4]}", path=str(def_path))
    want = {}
    for p, _ in mod.ports:
        want.setdefault(p, set()).add(f"{p} port")
    for inst in mod.instances:
        for port, net in inst.pins.items():
            want.setdefault(net, set()).add(f"{inst.name}.{port}")
    for net in sorted(set(want) | set(nets)):
        if want.get(net, set()) != nets.get(net, set()):
            raise GobiError(f"net {net}: {sorted(nets.get(net, set()))} in the DEF, "
                            f"{sorted(want.get(net, set()))} in {mod.path}", path=str(def_path))
    return len(want)


# The figures of docs/block.md's generated table: figures.txt's names, in the table's order.
PAGE_FIGURES = [
    ("die", "die_um", "{} um"),
    ("die area", "die_area_um2", "{} um2"),
    ("rows of SITE gobi_slice", "rows", "{}"),
    ("area of the rows", "row_area_um2", "{} um2"),
    ("rows less the strap columns", "placeable_area_um2", "{} um2"),
    ("cells placed", "instances", "{}"),
    ("their area", "cell_area_um2", "{} um2"),
    ("utilisation of the rows", "utilisation_rows_pct", "{} %"),
    ("utilisation of the rows less the strap columns", "utilisation_placeable_pct", "{} %"),
    ("routed nets (all but the special nets VCC, VEE, VB, VB_EF)", "routed_nets", "{}"),
    ("wirelength (`report_wire_length -detailed_route`, summed)", "wirelength_um", "{} um"),
    ("DRT violations", "drt_violations", "{}"),
]


def read_figures(path):
    """figures.txt of the flow: one `name = value` a line; every name of PAGE_FIGURES once."""
    values = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        m = re.match(r"^([a-z_0-9]+) = (\S.*?)\s*$", line)
        if not m:
            raise GobiError(f"unparsed line: {line!r}", path=str(path), line=n)
        if m[1] in values:
            raise GobiError(f"{m[1]} appears twice", path=str(path), line=n)
        values[m[1]] = m[2]
    missing = [k for _, k, _ in PAGE_FIGURES if k not in values]
    if missing:
        raise GobiError(f"no figure {', '.join(missing)}", path=str(path))
    return values


def page_table(values):
    rows = ["| figure | value | name in figures.txt |", "|---|---|---|"]
    rows += [f"| {what} | {fmt.format(values[key])} | `{key}` |" for what, key, fmt in PAGE_FIGURES]
    return "\n".join(rows)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m gobi_slice.block",
                                 description="The routed block's netlist: checks and SPICE form.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check", help="pre-checks of the netlist against the cells' LEF")
    c.add_argument("netlist")
    c.add_argument("--lef", action="append", default=[], required=True)
    s = sub.add_parser("spice", help="write the SPICE form of the netlist")
    s.add_argument("netlist")
    s.add_argument("--out", required=True)
    s.add_argument("--root", default=".")
    d = sub.add_parser("compare", help="the DEF holds the netlist's instances and nets")
    d.add_argument("netlist")
    d.add_argument("def_file")
    g = sub.add_parser("page", help="fill docs/block.md's table from the flow's figures.txt")
    g.add_argument("--figures", required=True)
    g.add_argument("--page", required=True)
    g.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    if args.cmd == "page":
        from gobi_slice import docgen
        try:
            table = page_table(read_figures(args.figures))
            text = docgen.fill(Path(args.page).read_text(), {"figures": table},
                               generator="`python3 -m gobi_slice.block page`",
                               run="`make block` (build/block/figures.txt, written by block/flow.tcl)",
                               where=args.page)
        except (GobiError, docgen.DocGenError, OSError) as e:
            print(f"gobi_slice.block: error: {e}", file=sys.stderr)
            return 1
        atomic_write(args.out, text)
        print(f"gobi_slice.block: wrote {args.out}")
        return 0
    try:
        mod = read_verilog(args.netlist)
        if args.cmd == "check":
            load = check(mod, args.lef)
            print(f"gobi_slice.block: {args.netlist}: module {mod.name}, "
                  f"{len(mod.instances)} instances, {len(load)} nets: every cell has a LEF "
                  f"and every cell port is connected")
        elif args.cmd == "spice":
            atomic_write(args.out, spice(mod, args.root, source=args.netlist))
            print(f"gobi_slice.block: wrote {args.out}")
        else:
            n = compare(mod, args.def_file)
            print(f"gobi_slice.block: {args.def_file} holds the {len(mod.instances)} instances "
                  f"and {n} nets of {args.netlist}")
    except GobiError as e:
        print(f"gobi_slice.block: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
