"""The largest VCE of any HBT over an ngspice run (the `*.vce_max_v` figures).

Inputs are the run's raw file, the SPICE netlists the run used and the instance
path of each device under test with the subckt it instantiates:

    python3 -m gobi_slice.vce --raw pair_limit.raw \\
        --netlist vce_pair.spice --netlist pair_limit.sp --instance xdut=vce_pair

on a run of tests/cases/vce/pair_limit.sp prints

    vce_max_v = 1.6010
    * vce_max_hbt xdut.xq2 at op

The second line is a SPICE comment, so a reader of `name = number` lines skips it.
`at` gives the time in seconds for a transient plot, `op` for the operating point,
and `<sweep>=<value>` for a DC sweep. Any error prints `vce: ERROR <message>` on
stderr, no figure, and exits 1.

How the netlists are read:
- Lines are case-insensitive; `+` continues the line before it (comment and blank
  lines between are dropped first, as ngspice does); `*` starts a comment line,
  `;` and a `$` at the start of a word start an inline comment; `.control` ...
  `.endc` is skipped; `name = value` and `params:` are parameters, not nodes.
- A file with a `.end` card is a deck: its first line is the title and is skipped.
- `.subckt NAME ports` ... `.ends` define cells (nested definitions are refused).
  `.global` nets keep their own name in every subckt, as ngspice writes them;
  `0` and `gnd` are ground (0 V).
- The device under test is found from the top: the first part of its path (`xdut`)
  must be a top-level `X` card in one of the files (so the deck that instantiates it
  is passed with `--netlist` too), and it must instantiate the stated subckt. That
  card gives the nets the DUT's ports are on.
- Under it every `X` card of the kit's HBTs (npn13G2, npn13G2l, npn13G2v with
  ports c b e bn, and their `_5t` forms with a fifth, thermal port) and every plain
  `Q` card (c b e [s] [t] model) is an HBT. `X` cards of subckts defined in the files
  are walked into. `X` cards of the kit's other devices (resistors, capacitors,
  MOSFETs, diodes, taps, pads, pnpMPA) are passed over. An `X` card of any other
  subckt is an error, since HBTs inside it could not be seen.

Each HBT's c and e net (and b, kept in `Hbt.b` for gobi_slice.headroom) is mapped to
the name ngspice gives it in the raw file
(`xdut.xt1.n1` for a net local to a subckt, the parent's net for a port). Every
plot of the raw file that is an operating point, a transient or a DC sweep is used;
a node that one of them lacks is an error, never read as 0 V.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from gobi_slice import GobiError
from gobi_slice.raw import Plot, node_key, read_raw

__all__ = ["Hbt", "VceMax", "Netlist", "read_netlists", "find_hbts", "vce_max", "main"]

# The kit's HBT subckts (libs.tech/ngspice/models/sg13g2_hbt_mod.lib) and their port count.
HBT_SUBCKTS = {"npn13g2": 4, "npn13g2l": 4, "npn13g2v": 4,
               "npn13g2_5t": 5, "npn13g2l_5t": 5, "npn13g2v_5t": 5}
# The kit's other subckts in libs.tech/ngspice/models/*.lib: no HBT inside.
KIT_OTHER_SUBCKTS = frozenset("""
    bondpad cap_cmim cap_rfcmim cparasitic dantenna ddnwpsub diodevdd_2kv diodevdd_4kv
    diodevss_2kv diodevss_4kv dpantenna dpwdnw isolbox nmoscl_2 nmoscl_4 ntap1 pnpmpa
    ptap1 rhigh rparasitic rppd rsil schottky_nbl1 sg13_hv_nmos sg13_hv_pmos
    sg13_hv_svaricap sg13_lv_nmos sg13_lv_pmos
""".split())
GROUND = frozenset({"0", "gnd"})
# ngspice plot names of the analyses that have a time or sweep axis (or one point).
_USED_PLOTS = ("operating point", "transient analysis", "dc transfer characteristic")


@dataclass
class Card:
    """One logical netlist line, lower-cased and split into words."""

    words: list[str]
    path: str
    line: int

    def error(self, message: str) -> GobiError:
        return GobiError(message, self.path, self.line)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    cards: list[Card]
    path: str
    line: int


@dataclass
class Netlist:
    subckts: dict[str, Subckt] = field(default_factory=dict)
    top: dict[str, Card] = field(default_factory=dict)  # top-level X cards by name
    globals: set[str] = field(default_factory=set)


@dataclass
class Hbt:
    path: str     # full instance path, e.g. xdut.xt1
    model: str    # npn13g2, ... or the Q card's model
    c: str        # raw-file node of the collector ('0' for ground)
    e: str        # raw-file node of the emitter
    source: str   # netlist file and line of the card
    line: int
    b: str = ""   # raw-file node of the base (used by gobi_slice.headroom)


@dataclass
class VceMax:
    value: float  # V
    hbt: str      # full instance path
    plot: str     # plot name in the raw file
    point: int    # point index in that plot
    at: str       # '3e-09 s', 'op' or '<sweep>=<value>'


def _strip_comment(text: str) -> str:
    if text.lstrip().startswith("*"):
        return ""
    text = text.split(";", 1)[0]
    m = re.search(r"(^|\s)\$", text)
    if m:
        text = text[:m.start()]
    return text


def _words(text: str) -> list[str]:
    """Split a card into words; quoted and {braced} parameter values stay whole."""
    text = re.sub(r"\s*=\s*", "=", text.lower())
    words, cur, depth, quote = [], "", 0, None
    for ch in text:
        if quote:
            cur += ch
            if ch == quote:
                quote = None
            continue
        if ch in "'\"":
            quote = ch
        elif ch == "{":
            depth += 1
        elif ch == "}":
            depth = max(0, depth - 1)
        if ch.isspace() and depth == 0:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        words.append(cur)
    return words


def _positional(words: list[str]) -> list[str]:
    """The words of a card after its name that are nodes or a model/subckt name."""
    out = []
    for w in words[1:]:
        if w == "params:":
            break
        if "=" not in w:
            out.append(w)
    return out


def _logical_lines(path: str):
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise GobiError(f"cannot read netlist: {exc.strerror}", path) from None
    is_deck = any(re.match(r"^\s*\.end\s*$", _strip_comment(t), re.I) for t in lines)
    cur: tuple[str, int] | None = None
    for no, text in enumerate(lines, 1):
        if is_deck and no == 1:
            continue  # a deck's title line
        text = _strip_comment(text)
        if not text.strip():
            continue
        if text.lstrip().startswith("+"):
            if cur is None:
                raise GobiError("'+' continuation with no line before it", path, no)
            cur = (cur[0] + " " + text.lstrip()[1:], cur[1])
            continue
        if cur is not None:
            yield cur
        cur = (text, no)
    if cur is not None:
        yield cur


def read_netlists(paths) -> Netlist:
    """Subckts, top-level X cards and .global nets of the given files."""
    net = Netlist()
    seen = set()
    for path in paths:
        path = os.fspath(path)
        if os.path.realpath(path) in seen:
            continue  # the same file given twice
        seen.add(os.path.realpath(path))
        sub: Subckt | None = None
        in_control = False
        for text, no in _logical_lines(path):
            words = _words(text)
            if not words:
                continue
            head = words[0]
            card = Card(words, path, no)
            if in_control:
                if head == ".endc":
                    in_control = False
                continue
            if head == ".control":
                in_control = True
                continue
            if head == ".end":
                break
            if head == ".global":
                net.globals.update(words[1:])
                continue
            if head == ".subckt":
                if sub is not None:
                    raise card.error(f"nested .subckt inside '{sub.name}' is not supported")
                pos = _positional(words)
                if not pos:
                    raise card.error(".subckt without a name")
                name = pos[0]
                if name in net.subckts:
                    old = net.subckts[name]
                    raise card.error(f"subckt '{name}' is defined again "
                                     f"(first at {old.path}:{old.line})")
                sub = Subckt(name, pos[1:], [], path, no)
                continue
            if head == ".ends":
                if sub is None:
                    raise card.error(".ends with no .subckt open")
                if len(words) > 1 and words[1] != sub.name:
                    raise card.error(f".ends {words[1]} closes .subckt {sub.name}")
                net.subckts[sub.name] = sub
                sub = None
                continue
            if head.startswith("."):
                continue  # .param, .model, .lib, .include, .option, ...
            if head[0] not in "xq":
                continue  # R, C, L, V, I, E, G, M, D, ...
            if sub is not None:
                sub.cards.append(card)
            elif head[0] == "x":
                if head in net.top:
                    old = net.top[head]
                    raise card.error(f"top-level instance '{head}' appears again "
                                     f"(first at {old.path}:{old.line})")
                net.top[head] = card
        if sub is not None:
            raise GobiError(f".subckt {sub.name} has no .ends", path, sub.line)
    return net


def _is_number(word: str) -> bool:
    return re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", word) is not None


def _split_x(card: Card) -> tuple[list[str], str]:
    pos = _positional(card.words)
    if len(pos) < 2:
        raise card.error(f"instance '{card.words[0]}' needs nodes and a subckt name")
    return pos[:-1], pos[-1]


def _mapper(net: Netlist, prefix: str, ports: dict[str, str]):
    def node(n: str) -> str:
        if n in GROUND:
            return "0"
        if n in ports:
            return ports[n]
        if n in net.globals:
            return n
        return f"{prefix}.{n}" if prefix else n
    return node


def _walk(net: Netlist, sub: Subckt, prefix: str, node, stack: list[str], out: list[Hbt]):
    if sub.name in stack:
        raise GobiError(f"subckt '{sub.name}' instantiates itself "
                        f"({' > '.join(stack + [sub.name])})", sub.path, sub.line)
    stack = stack + [sub.name]
    for card in sub.cards:
        name = card.words[0]
        path = f"{prefix}.{name}"
        if name[0] == "q":
            pos = _positional(card.words)
            if len(pos) < 4:
                raise card.error(f"'{name}' needs c b e and a model")
            # The model is the last word that is not a number (an area may follow it).
            model = next((w for w in reversed(pos[3:]) if not _is_number(w)), None)
            if model is None:
                raise card.error(f"'{name}' has no model name")
            out.append(Hbt(path, model, node(pos[0]), node(pos[2]), card.path, card.line,
                           node(pos[1])))
            continue
        nodes, model = _split_x(card)
        if model in HBT_SUBCKTS:
            if len(nodes) != HBT_SUBCKTS[model]:
                raise card.error(f"'{name}' gives {len(nodes)} nodes to {model}, "
                                 f"which has {HBT_SUBCKTS[model]}")
            out.append(Hbt(path, model, node(nodes[0]), node(nodes[2]), card.path, card.line,
                           node(nodes[1])))
        elif model in net.subckts:
            child = net.subckts[model]
            if len(nodes) != len(child.ports):
                raise card.error(f"'{name}' gives {len(nodes)} nodes to {model}, "
                                 f"which has {len(child.ports)} ports")
            ports = {p: node(n) for p, n in zip(child.ports, nodes)}
            _walk(net, child, path, _mapper(net, path, ports), stack, out)
        elif model in KIT_OTHER_SUBCKTS:
            continue
        else:
            raise card.error(f"'{name}' instantiates '{model}', which is not defined in "
                             "the netlists given and is not a kit device")


def find_hbts(net: Netlist, instances) -> list[Hbt]:
    """Every HBT under the given (instance path, subckt) pairs, in netlist order."""
    out: list[Hbt] = []
    if not instances:
        raise GobiError("no device under test given (--instance PATH=SUBCKT)")
    for inst_path, subckt in instances:
        parts = inst_path.strip().lower().split(".")
        subckt = subckt.strip().lower()
        if not all(parts) or not parts[0].startswith("x"):
            raise GobiError(f"instance path '{inst_path}' must be X names joined by '.'")
        card = net.top.get(parts[0])
        if card is None:
            raise GobiError(f"no top-level card '{parts[0]}' in the netlists given "
                            "(pass the deck that instantiates it with --netlist)")
        node = _mapper(net, "", {})
        prefix = ""
        for depth, part in enumerate(parts):
            if depth:
                found = [c for c in cur.cards if c.words[0] == part]
                if not found:
                    raise GobiError(f"subckt '{cur.name}' has no instance '{part}'",
                                    cur.path, cur.line)
                card = found[0]
            nodes, model = _split_x(card)
            path = f"{prefix}.{part}" if prefix else part
            if depth == len(parts) - 1 and model != subckt:
                raise card.error(f"'{path}' instantiates '{model}', not '{subckt}'")
            if model in HBT_SUBCKTS and depth == len(parts) - 1:
                if len(nodes) != HBT_SUBCKTS[model]:
                    raise card.error(f"'{part}' gives {len(nodes)} nodes to {model}")
                out.append(Hbt(path, model, node(nodes[0]), node(nodes[2]),
                               card.path, card.line, node(nodes[1])))
                break
            if model not in net.subckts:
                raise card.error(f"'{part}' instantiates '{model}', which is not defined "
                                 "in the netlists given")
            cur = net.subckts[model]
            if len(nodes) != len(cur.ports):
                raise card.error(f"'{part}' gives {len(nodes)} nodes to {model}, "
                                 f"which has {len(cur.ports)} ports")
            ports = {p: node(n) for p, n in zip(cur.ports, nodes)}
            node = _mapper(net, path, ports)
            prefix = path
        else:
            _walk(net, cur, prefix, node, [], out)
    if not out:
        names = ", ".join(f"{p}={s}" for p, s in instances)
        raise GobiError(f"no HBT found under {names}")
    return out


def _at(plot: Plot, point: int) -> str:
    name = plot.name.lower()
    if name.startswith("operating point"):
        return "op"
    value = float(np.real(plot.scale[point]))
    if name.startswith("transient"):
        return f"{value:.6g} s"
    return f"{node_key(plot.scale_name)}={value:.6g}"


def vce_max(raw_path, netlists, instances) -> VceMax:
    """The largest v(c) - v(e) of any HBT under `instances` over the raw file's plots.

    `instances` is a list of (instance path, subckt) pairs, e.g. [("xdut", "gobi_cs_1")].
    """
    net = read_netlists(netlists)
    hbts = find_hbts(net, instances)
    raw_path = os.fspath(raw_path)
    plots = [p for p in read_raw(raw_path)
             if p.name.lower().startswith(_USED_PLOTS) and not p.is_complex]
    if not plots:
        raise GobiError("raw file has no operating point, transient or DC plot", raw_path)
    best: VceMax | None = None
    for plot in plots:
        if plot.points == 0:
            continue
        for hbt in hbts:
            volts = []
            for role, n in (("collector", hbt.c), ("emitter", hbt.e)):
                if n == "0":
                    volts.append(np.zeros(plot.points))
                elif not plot.has_node(n):
                    raise GobiError(f"plot '{plot.name}' has no node '{n}', the {role} of "
                                    f"{hbt.path} ({hbt.source}:{hbt.line})", raw_path)
                else:
                    volts.append(plot.node(n))
            vce = volts[0] - volts[1]
            if not np.all(np.isfinite(vce)):
                raise GobiError(f"plot '{plot.name}': VCE of {hbt.path} is not finite",
                                raw_path)
            i = int(np.argmax(vce))
            if best is None or vce[i] > best.value:
                best = VceMax(float(vce[i]), hbt.path, plot.name, i, _at(plot, i))
    if best is None:
        raise GobiError("the raw file's operating point, transient and DC plots have no "
                        "points", raw_path)
    return best


def _instance(text: str) -> tuple[str, str]:
    path, sep, subckt = text.partition("=")
    if not sep or not path.strip() or not subckt.strip():
        raise argparse.ArgumentTypeError(f"'{text}' is not PATH=SUBCKT (e.g. xdut=gobi_cs_1)")
    return path.strip(), subckt.strip()


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"vce: ERROR {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None) -> int:
    ap = _Parser(prog="python3 -m gobi_slice.vce",
                 description="Largest VCE of any HBT under the device(s) under test.")
    ap.add_argument("--raw", required=True, help="ngspice raw file of the run")
    ap.add_argument("--netlist", action="append", required=True,
                    help="SPICE file with the cells' .subckt and the deck's X card (repeat)")
    ap.add_argument("--instance", action="append", required=True, type=_instance,
                    help="instance path and subckt of a device under test, e.g. xdut=gobi_cs_1")
    args = ap.parse_args(argv)
    try:
        res = vce_max(args.raw, args.netlist, args.instance)
    except GobiError as exc:
        print(f"vce: ERROR {exc}", file=sys.stderr)
        return 1
    if not math.isfinite(res.value):
        print("vce: ERROR the largest VCE is not finite", file=sys.stderr)
        return 1
    print(f"vce_max_v = {res.value:.4f}")
    print(f"* vce_max_hbt {res.hbt} at {res.at}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
