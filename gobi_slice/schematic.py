"""Reader of the hand-written cell schematics, cells/NAME/NAME.spice.

A cell schematic is one `.subckt NAME ports ... .ends` whose lines are `X` instances of
the kit's devices (npn13G2, rsil, rppd, rhigh, ptap1, ntap1) or of other gobi cells.
The layout recipes take every device size from here (`device_sizes`), so a size is
written once, in the schematic that simulation and LVS also read.

SPICE as ngspice reads it: `*` comment lines, inline comments from `;` or from a `$`
standing alone between blanks, `+` continuation lines (comment lines may sit between
them), `name=value` with or without blanks around `=`, values with SPICE scale
suffixes (1u, 2.9u, 0.5e-6, 1meg). Device kinds and parameter names fold case
(npn13g2 == npn13G2, nx == Nx); net, instance and cell names are kept as written, but
two instances or two ports that differ only in case are refused as duplicates, since
ngspice folds them into one. What this reader does not take is refused, never
skipped: any element other than X (an ideal R, C, Q, M, V or I fails in sign-off), dot
cards other than .subckt/.ends/.end, expressions and quoted values, parameters on a
.subckt line or on a gobi cell instance, parameters a kind does not have.

Every refusal is a GobiError carrying the file and the physical line of the offending
token (for a continued line, the `+` line it sits on).
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import GobiError

KIT = "ihp-sg13g2"

# Where the numbers below come from, in the kit installed here
# ($PDK_ROOT/ihp-sg13g2, KLayout 0.30.3 / ngspice 43 per its versions.txt):
#   JSON = libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json, the technology
#          parameters the SG13_dev PCells read (ihp/<kind>_code.py: techparams[...]).
#   "grid": 0.005 (um) at line 17.
#   rsil  minW 0.50u minL 0.50u maxW 1m maxL 1m minB 0 maxB 100, lines 404-410.
#   rppd  minW 0.50u minL 0.50u maxW 1m maxL 1m minB 0 maxB 100, lines 462-474.
#   rhigh minW 0.50u minL 0.96u maxW 1m maxL 1m minB 0 maxB 100, lines 504-517.
#   ptap1 minLW 0.78u maxLW 10000m, lines 684-685; ntap1 minLW 0.78u maxLW 10m, 696-697.
#   npn13G2 minNX 1 maxNX 10, lines 585-586; also ihp/npn13G2_code.py line 40,
#          specs('Nx', 1, ..., RangeConstraint(1, 10)).
#   npn13G2 le/we: the PCell's defaults, ihp/npn13G2_code.py lines 42-43 (le 0.9u,
#          we 0.07u). The kit is not consistent here: the ngspice model
#          (libs.tech/ngspice/models/sg13g2_hbt_mod.lib line 43) has le=0.96e-6
#          we=0.12e-6, and JSON lines 581-584 give LE 0.07u, WE 0.9u (swapped). The
#          layout is drawn by the PCell, so the PCell's values are the ones accepted;
#          the schematic should omit le and we.
# The PCells do not refuse a size below the minimum: ihp/rppd_code.py lines 183-191
# sets w or l to the minimum and prints a note, so the layout would differ from the
# schematic. Here it is an error. tests/test_schematic.py compares this table with the
# JSON of the kit under $PDK_ROOT.
GRID = 0.005e-6

_INF = float("inf")


@dataclass(frozen=True)
class Param:
    name: str                 # the kit's spelling
    integer: bool = False
    lo: float = -_INF         # SI units
    hi: float = _INF
    on_grid: bool = False     # a multiple of GRID
    default: float | int | None = None   # filled in when the parameter is omitted
    fixed: float | None = None           # may only be written with this value
    lo_src: str = ""          # where lo came from, for the message
    hi_src: str = ""


@dataclass(frozen=True)
class Kind:
    name: str
    terminals: tuple
    required: tuple           # Param, must be written
    optional: tuple           # Param, may be written


def _res(kind, min_w, min_l):
    src = "sg13g2_tech.json"
    return Kind(
        kind, ("1", "2", "bn"),
        (Param("w", lo=min_w, hi=1e-3, on_grid=True,
               lo_src=f"{kind}_minW in {src}", hi_src=f"{kind}_maxW in {src}"),
         Param("l", lo=min_l, hi=1e-3, on_grid=True,
               lo_src=f"{kind}_minL in {src}", hi_src=f"{kind}_maxL in {src}")),
        (Param("b", integer=True, lo=0, hi=100, default=0,
               lo_src=f"{kind}_minB in {src}", hi_src=f"{kind}_maxB in {src}"),
         Param("m", integer=True, lo=1, default=1, lo_src="a multiplier")),
    )


def _tap(kind, max_lw):
    src = "sg13g2_tech.json"
    p = dict(lo=0.78e-6, hi=max_lw, on_grid=True,
             lo_src=f"{kind}_minLW in {src}", hi_src=f"{kind}_maxLW in {src}")
    return Kind(kind, ("1", "2"), (Param("w", **p), Param("l", **p)), ())


KINDS = {k.name: k for k in (
    Kind("npn13G2", ("c", "b", "e", "bn"),
         (Param("Nx", integer=True, lo=1, hi=10,
                lo_src="npn13G2_minNX in sg13g2_tech.json",
                hi_src="npn13G2_maxNX in sg13g2_tech.json"),),
         (Param("le", fixed=0.9e-6), Param("we", fixed=0.07e-6))),
    _res("rsil", 0.5e-6, 0.5e-6),
    _res("rppd", 0.5e-6, 0.5e-6),
    _res("rhigh", 0.5e-6, 0.96e-6),
    _tap("ptap1", 10.0),      # "10000m" in the kit's JSON
    _tap("ntap1", 10e-3),
)}
_KIND_BY_LOWER = {k.lower(): v for k, v in KINDS.items()}

# A kind that is not the kit's is another gobi cell: cells/NAME/NAME.spice.
GOBI_PREFIX = "gobi_"


@dataclass
class Device:
    """One X line. `kind` is the kit's spelling of the device or a gobi cell name.

    `nodes` are the nets in the order written; `nets` maps terminal name to net (the
    kit's terminal names, or the subcell's ports once load_cell has read it; empty for
    a gobi instance read by read_schematic alone). `params` holds the sizes in SI
    units (int for Nx, b, m), omitted optional ones at their defaults. `cell` is the
    instantiated Subckt, set by load_cell.
    """
    name: str
    kind: str
    nodes: tuple
    nets: dict
    params: dict
    path: str
    line: int
    cell: "Subckt | None" = None

    @property
    def is_kit_device(self):
        return self.kind in KINDS


@dataclass
class Subckt:
    """One cell schematic: name, ports in order, devices in file order.

    `subcells` maps the name of every gobi cell instantiated here to its Subckt
    (filled by load_cell; a cell used twice is read once and shared).
    """
    name: str
    ports: tuple
    devices: list
    path: str
    line: int
    subcells: dict = field(default_factory=dict)

    def device(self, name):
        for d in self.devices:
            if d.name.lower() == name.lower():
                return d
        raise KeyError(name)


def check_kit(name, path=None, line=None):
    """Accept only the kit this library is drawn for; return its name."""
    if name != KIT:
        raise GobiError(f"kit {name!r} is not supported: gobi-slice is drawn for {KIT} only",
                        path, line)
    return name


# ---------------------------------------------------------------------------------------
# values

_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.I)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}


def parse_value(text, units=False):
    """A SPICE number with optional scale suffix -> float; None if it is not one.
    units=True also takes letters after the scale, as ngspice does on a command or
    instance line (220uA, 1ns), and spaces around the number."""
    if units:
        text = text.strip()
        m = re.fullmatch(_NUMBER.pattern + r"[a-z]*", text, re.I)
    else:
        m = _NUMBER.fullmatch(text)
    if not m:
        return None
    v = float(m.group(1))
    if m.group(2):
        v *= _SCALE[m.group(2).lower()]
    return v


def _fmt(p, v):
    if p.integer:
        return str(v)
    if abs(v) >= 1e-3:
        return f"{v * 1e3:g}m"
    return f"{v * 1e6:g}u"


def _check_param(dev, kind, p, text, path, line):
    v = parse_value(text)
    if v is None:
        raise GobiError(f"{dev}: {kind.name} {p.name}={text!r} is not a SPICE number "
                        f"(write e.g. 1u, 2.9u, 0.5e-6; expressions are not read)", path, line)
    if p.integer:
        if abs(v - round(v)) > 1e-9:
            raise GobiError(f"{dev}: {kind.name} {p.name}={text} must be an integer", path, line)
        v = int(round(v))
    if p.fixed is not None:
        if abs(v - p.fixed) > 1e-3 * p.fixed:
            raise GobiError(f"{dev}: {kind.name} {p.name}={text} differs from the PCell's "
                            f"{_fmt(p, p.fixed)} (ihp/{kind.name}_code.py); omit {p.name}",
                            path, line)
        return v
    tol = 1e-9 * max(abs(p.lo) if p.lo != -_INF else 0.0, abs(v), 1e-12)
    if v < p.lo - tol:
        raise GobiError(f"{dev}: {kind.name} {p.name}={text} is below the minimum "
                        f"{_fmt(p, p.lo)} ({p.lo_src})", path, line)
    if v > p.hi + tol:
        raise GobiError(f"{dev}: {kind.name} {p.name}={text} is above the maximum "
                        f"{_fmt(p, p.hi)} ({p.hi_src})", path, line)
    if p.on_grid:
        steps = v / GRID
        if abs(steps - round(steps)) > 1e-6:
            raise GobiError(f"{dev}: {kind.name} {p.name}={text} is not on the kit's "
                            f"5 nm grid (\"grid\" in sg13g2_tech.json)", path, line)
    return v


# ---------------------------------------------------------------------------------------
# lines

_DOLLAR = re.compile(r"(^|\s)\$(\s|$)")
_TOKEN = re.compile(r"=|[^\s=]+")


def _strip_comment(text):
    i = text.find(";")
    if i >= 0:
        text = text[:i]
    m = _DOLLAR.search(text)
    if m:
        text = text[:m.start()]
    return text


def _logical_lines(path, text):
    """Yield lists of (token, physical line) for each card, `+` lines joined."""
    card = None
    for n, raw in enumerate(text.splitlines(), 1):
        s = _strip_comment(raw).strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if card is None:
                raise GobiError("'+' continuation line with no card before it", path, n)
            card.extend((t, n) for t in _TOKEN.findall(s[1:]))
            continue
        if card:
            yield card
        card = [(t, n) for t in _TOKEN.findall(s)]
    if card:
        yield card


def _split_params(card, path):
    """(positional tokens, [(name, value, line)]) of an instance card, `=` joined."""
    positional, params = [], []
    i = 1
    while i < len(card):
        tok, n = card[i]
        if tok == "=":
            raise GobiError("'=' with no parameter name before it", path, n)
        if i + 1 < len(card) and card[i + 1][0] == "=":
            if i + 2 >= len(card) or card[i + 2][0] == "=":
                raise GobiError(f"parameter {tok!r} has no value", path, n)
            params.append((tok, card[i + 2][0], n))
            i += 3
            continue
        if params:
            raise GobiError(f"{tok!r} after the parameters of {card[0][0]}: nets and the kind "
                            f"come before name=value", path, n)
        positional.append((tok, n))
        i += 1
    for _, value, n in params:
        if any(c in value for c in "{}'\""):
            raise GobiError(f"expression or quoted value {value!r}: write the number", path, n)
    return positional, params


def _device(card, path, seen):
    name, line = card[0]
    positional, params = _split_params(card, path)
    if not positional:
        raise GobiError(f"{name} has no device kind", path, line)
    kind_tok, kind_line = positional[-1]
    nodes = tuple(t for t, _ in positional[:-1])
    key = name.lower()
    if key in seen:
        raise GobiError(f"instance {name} is already defined at line {seen[key]} "
                        f"(SPICE instance names fold case)", path, line)
    seen[key] = line

    kind = _KIND_BY_LOWER.get(kind_tok.lower())
    if kind is None:
        if not kind_tok.startswith(GOBI_PREFIX):
            raise GobiError(f"{name}: unknown device kind {kind_tok!r}; the kit's kinds are "
                            f"{', '.join(KINDS)}, other cells are named {GOBI_PREFIX}*",
                            path, kind_line)
        if params:
            raise GobiError(f"{name}: gobi cell {kind_tok} takes no parameters "
                            f"({params[0][0]}=...)", path, params[0][2])
        if not nodes:
            raise GobiError(f"{name}: gobi cell {kind_tok} instance with no nets", path, line)
        return Device(name, kind_tok, nodes, {}, {}, str(path), line)

    if len(nodes) != len(kind.terminals):
        raise GobiError(f"{name}: {kind.name} has {len(kind.terminals)} terminals "
                        f"({' '.join(kind.terminals)}), {len(nodes)} nets given", path, line)
    known = {p.name.lower(): p for p in kind.required + kind.optional}
    values = {}
    for pname, text, n in params:
        p = known.get(pname.lower())
        if p is None:
            raise GobiError(f"{name}: {kind.name} has no parameter {pname!r} "
                            f"(it takes {', '.join(p.name for p in known.values())})", path, n)
        if p.name in values:
            raise GobiError(f"{name}: parameter {p.name} given twice", path, n)
        values[p.name] = _check_param(name, kind, p, text, path, n)
    for p in kind.required:
        if p.name not in values:
            raise GobiError(f"{name}: {kind.name} needs its size {p.name}=", path, line)
    for p in kind.optional:
        if p.name not in values and p.default is not None:
            values[p.name] = p.default
    ordered = {p.name: values[p.name] for p in kind.required + kind.optional if p.name in values}
    return Device(name, kind.name, nodes, dict(zip(kind.terminals, nodes)), ordered,
                  str(path), line)


def read_schematic(path):
    """Read one cell schematic; the .subckt must be named as the file (NAME.spice)."""
    path = Path(path)
    cell_name = path.stem
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise GobiError("no such schematic file", path) from None
    except (OSError, UnicodeDecodeError) as e:
        raise GobiError(f"cannot read schematic: {e}", path) from None

    sub = None            # (name, ports, line) once .subckt is read
    ended = False
    devices, seen = [], {}
    for card in _logical_lines(path, text):
        tok, line = card[0]
        low = tok.lower()
        if low == ".subckt":
            if sub is not None:
                raise GobiError(f"second .subckt (the first at line {sub[2]}); a cell "
                                f"schematic holds one .subckt", path, line)
            if len(card) < 2:
                raise GobiError(".subckt with no name", path, line)
            name = card[1][0]
            if name != cell_name:
                raise GobiError(f".subckt {name} in the schematic of cell {cell_name}: the "
                                f"name must be the file's, {cell_name}", path, line)
            ports, first = [], {}
            for t, n in card[2:]:
                if t == "=" or t.lower() == "params:":
                    raise GobiError(f".subckt {name}: parameters on the .subckt line are "
                                    f"not read; sizes go on the devices", path, n)
                if t.lower() in first:
                    raise GobiError(f".subckt {name}: port {t} listed twice (first at line "
                                    f"{first[t.lower()][1]} as {first[t.lower()][0]})",
                                    path, n)
                first[t.lower()] = (t, n)
                ports.append(t)
            sub = (name, tuple(ports), line)
        elif low == ".ends":
            if sub is None:
                raise GobiError(".ends with no .subckt before it", path, line)
            if ended:
                raise GobiError("second .ends", path, line)
            if len(card) > 1 and card[1][0] != sub[0]:
                raise GobiError(f".ends {card[1][0]} closes .subckt {sub[0]}", path, line)
            ended = True
        elif low == ".end":
            continue
        elif low.startswith("."):
            raise GobiError(f"{tok}: a cell schematic holds only .subckt, X lines and "
                            f".ends (models and options come from the bench)", path, line)
        elif not tok[0].isalpha():
            raise GobiError(f"{tok!r} is not a SPICE card", path, line)
        elif low[0] != "x":
            raise GobiError(f"{tok} is an ideal {tok[0].upper()} element; a cell is built of "
                            f"X instances of the kit's devices (ideal elements fail in "
                            f"sign-off)", path, line)
        elif sub is None:
            raise GobiError(f"{tok} before any .subckt: no .subckt {cell_name} in the "
                            f"schematic", path, line)
        elif ended:
            raise GobiError(f"{tok} after .ends {sub[0]}", path, line)
        else:
            devices.append(_device(card, path, seen))
    if sub is None:
        raise GobiError(f"no .subckt {cell_name} in the schematic", path,
                        max(1, len(text.splitlines())))
    if not ended:
        raise GobiError(f".subckt {sub[0]} has no .ends", path, sub[2])
    return Subckt(sub[0], sub[1], devices, str(path), sub[2])


def schematic_path(name, root="."):
    return Path(root) / "cells" / name / f"{name}.spice"


def load_cell(name, root="."):
    """Read cells/NAME/NAME.spice under `root` and, recursively, every gobi cell it
    instantiates; a cell that instantiates itself through others is refused."""
    return _load(name, Path(root), (), {}, None)


def _load(name, root, stack, cache, via):
    if name in cache:
        return cache[name]
    path = schematic_path(name, root)
    if not path.is_file():
        if via is None:
            raise GobiError(f"cell {name} has no schematic: {path} does not exist", path)
        raise GobiError(f"{via.name} instantiates gobi cell {name}, whose schematic {path} "
                        f"does not exist", via.path, via.line)
    cell = read_schematic(path)
    stack = stack + (name,)
    for dev in cell.devices:
        if dev.is_kit_device:
            continue
        if dev.kind in stack:
            chain = " -> ".join(stack[stack.index(dev.kind):] + (dev.kind,))
            raise GobiError(f"{dev.name} instantiates {dev.kind}, which is being read: "
                            f"loop {chain}", dev.path, dev.line)
        sub = _load(dev.kind, root, stack, cache, dev)
        if len(dev.nodes) != len(sub.ports):
            raise GobiError(f"{dev.name}: {sub.name} has {len(sub.ports)} ports "
                            f"({' '.join(sub.ports)}), {len(dev.nodes)} nets given",
                            dev.path, dev.line)
        dev.nets = dict(zip(sub.ports, dev.nodes))
        dev.cell = sub
        cell.subcells[sub.name] = sub
    cache[name] = cell
    return cell


def device_sizes(cell, flat=False):
    """{instance: {param: value}} of the kit devices of `cell`, in file order.

    With flat=True, the devices of instantiated gobi cells are included too, named by
    their instance path ("XT1/XQ1"); the cell must come from load_cell.
    """
    out = {}
    for dev in cell.devices:
        if dev.is_kit_device:
            out[dev.name] = dict(dev.params)
        elif flat:
            if dev.cell is None:
                raise GobiError(f"{dev.name}: gobi cell {dev.kind} not read; use load_cell",
                                dev.path, dev.line)
            for sub_name, params in device_sizes(dev.cell, flat=True).items():
                out[f"{dev.name}/{sub_name}"] = params
    return out
