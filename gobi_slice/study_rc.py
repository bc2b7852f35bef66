"""Node capacitance of the extracted latches in tracking, and the R-latch load sweep against eq. (16).

    python3 -m gobi_slice.study_rc bench --cell gobi_rlatch_1 --tail build/extracted/gobi_tail_1.spice

`bench` is the command of a signoff [[bench]] (cell = NAME): it reads $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR, runs its decks there and prints `name = number`.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import GobiError, study
from .characterise import read_figures
from .raw import read_raw
from .schematic import parse_value

K_B = 1.380649e-23
Q_E = 1.602176634e-19

# the shared latch bench's levels (benches/latch_control.inc)
D_HIGH = 0.03
D_LOW = 0.20
CK_HIGH = 0.85
CK_LOW = 1.10
D_MID = (D_HIGH + D_LOW) / 2

V_LSB = 31e-3
F_CLK = 10e9
T_RISE = 10e-12
T_SET = 1e-9
LEAD_CYCLES = 3
AC_FREQS = (1e9, 10e9)
DC_STEP = 1e-3
FACTORS = (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5)

HBT_OP = ("cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp")
HBT_MODEL = ("cbeo", "cbco", "nf", "re", "xre", "tnom")
LOAD_DEVICES = ("xl1", "xl2")
NGSPICE_TIMEOUT_S = 1800  # a guard on a hung run, not a search bound


# ---------------------------------------------------------------------------------
# Netlist


@dataclass
class Card:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]
    line: int


@dataclass
class Subckt:
    name: str
    ports: list[str]
    cards: list[Card] = field(default_factory=list)
    caps: list[tuple[str, str, float]] = field(default_factory=list)

    def hbts(self) -> list[Card]:
        return [c for c in self.cards if c.model.lower() == "npn13g2"]

    def nets(self) -> set[str]:
        out = set(self.ports)
        for c in self.cards:
            out.update(c.nodes)
        return out


def _logical_lines(text: str):
    joined: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not joined:
                raise GobiError("a continuation line with nothing to continue", line=no)
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + s[1:])
        else:
            joined.append((no, s))
    return joined


def _value(text: str, where: str, no: int) -> float:
    v = parse_value(text)
    if v is None or not math.isfinite(v):
        raise GobiError(f"'{text}' is not a number", where, no)
    return v


def read_subckt(text: str, cell: str, where: str = "netlist") -> Subckt:
    """The subcircuit `cell` of an extracted netlist: its X cards, C cards and ports."""
    sub = None
    done = False
    for no, s in _logical_lines(text):
        words = s.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise GobiError(".subckt with no name", where, no)
            if words[1].lower() == cell.lower():
                if sub is not None:
                    raise GobiError(f"subcircuit {cell} is defined twice", where, no)
                sub = Subckt(words[1], words[2:])
            continue
        if head == ".ends":
            if sub is not None and not done:
                done = True
            continue
        if sub is None or done:
            continue
        if head.startswith("x"):
            pos = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if len(pos) < 2:
                raise GobiError(f"card {words[0]} has no model", where, no)
            sub.cards.append(Card(words[0], pos[:-1], pos[-1], params, no))
        elif head.startswith("c"):
            if len(words) != 4:
                raise GobiError(f"capacitor card {words[0]} is not 'C a b value'", where, no)
            c = _value(words[3], where, no)
            if c < 0:
                raise GobiError(f"capacitor {words[0]} is negative ({words[3]})", where, no)
            sub.caps.append((words[1], words[2], c))
        elif head.startswith("r"):
            if len(words) != 4:
                raise GobiError(f"resistor card {words[0]} is not 'R a b value'", where, no)
            _value(words[3], where, no)
        else:
            raise GobiError(f"unexpected card {words[0]} in {cell}", where, no)
    if sub is None:
        raise GobiError(f"no subcircuit {cell}", where)
    if not done:
        raise GobiError(f"subcircuit {cell} has no .ends", where)
    for port in ("Q", "Q_N", "VCC", "VEE"):
        if port not in sub.ports:
            raise GobiError(f"subcircuit {cell} has no port {port}", where)
    return sub


def load_cards(sub: Subckt) -> dict[str, Card]:
    """The two load resistors: rppd cards between VCC and Q, and VCC and Q_N."""
    found: dict[str, list[Card]] = {"Q": [], "Q_N": []}
    for c in sub.cards:
        if c.model.lower() != "rppd" or len(c.nodes) != 3:
            continue
        ends = set(c.nodes[:2])
        for out in found:
            if ends == {"VCC", out}:
                found[out].append(c)
    for out, cards in found.items():
        if len(cards) != 1:
            raise GobiError(f"{sub.name}: {len(cards)} rppd cards between VCC and {out}, "
                            "not one")
    q, qn = found["Q"][0], found["Q_N"][0]
    for key in ("l", "w", "b"):
        if q.params.get(key) != qn.params.get(key):
            raise GobiError(f"{sub.name}: the loads {q.name} and {qn.name} differ in {key}")
    if q.params.get("b", "0") not in ("0", "0.0"):
        raise GobiError(f"{sub.name}: the load {q.name} is bent (b = {q.params['b']})")
    return {"Q": q, "Q_N": qn}


def scale_loads(text: str, cell: str, factor: float, where: str = "netlist") -> str:
    """`text` with the body length l of the two load resistors multiplied by `factor`;
    every other line is kept as it is."""
    factor = study._positive("load factor", factor)
    sub = read_subckt(text, cell, where)
    loads = load_cards(sub)
    lines = text.splitlines(keepends=True)
    for card in loads.values():
        i = card.line - 1
        old = lines[i]
        m = re.search(r"(?i)(\bl=)(\S+)", old)
        if not m or old.split()[0] != card.name:
            raise GobiError(f"cannot rewrite the length of {card.name}", where, card.line)
        length = _value(m.group(2), where, card.line) * factor
        lines[i] = old[:m.start(2)] + f"{length * 1e6:.6g}u" + old[m.end(2):]
    return "".join(lines)


# ---------------------------------------------------------------------------------
# Differential-mode capacitance of a node pair


def dm_capacitance(branches, node: str, other: str, floating=()) -> float:
    """The charge at `node` per volt when `node` is at +1 V, `other` at -1 V, every
    floating net at the potential its branches give it, and every other net at 0.

    branches: (a, b, C) in F. floating: nets with no DC path (extracted metal islands).
    """
    floating = set(floating) - {node, other}
    if node == other:
        raise GobiError(f"the node pair is one net ({node})")
    fixed = {node: 1.0, other: -1.0}
    index = {n: i for i, n in enumerate(sorted(floating))}
    size = len(index)
    a = np.zeros((size, size))
    rhs = np.zeros(size)
    seen = set()
    for x, y, c in branches:
        if not (isinstance(c, (int, float)) and math.isfinite(c) and c >= 0):
            raise GobiError(f"branch {x} - {y} has no valid capacitance ({c!r})")
        seen.update((x, y))
        for p, q in ((x, y), (y, x)):
            if p in index:
                a[index[p], index[p]] += c
                if q in index:
                    a[index[p], index[q]] -= c
                else:
                    rhs[index[p]] += c * fixed.get(q, 0.0)
    if node not in seen:
        raise GobiError(f"no branch touches {node}")
    if size:
        if np.any(np.diag(a) <= 0.0):
            lone = [n for n, i in index.items() if a[i, i] <= 0.0]
            raise GobiError(f"floating net {lone[0]} has no capacitance")
        v_float = np.linalg.solve(a, rhs)
    pot = dict(fixed)
    for n, i in index.items():
        pot[n] = float(v_float[i])
    charge = 0.0
    for x, y, c in branches:
        if x == node:
            charge += c * (1.0 - pot.get(y, 0.0))
        elif y == node:
            charge += c * (1.0 - pot.get(x, 0.0))
    return charge


def floating_nets(sub: Subckt) -> set[str]:
    """Nets that only capacitor cards touch (Magic's metal islands)."""
    capped = {n for x, y, _ in sub.caps for n in (x, y)}
    return capped - sub.nets() - {"0"}


# ---------------------------------------------------------------------------------
# The hand sum


def hbt_branches(card_nodes, op: dict, model: dict):
    """Branches of one npn13G2 at its operating point: B-E (cbe, cbex, cbeo), B-C (cbc,
    cbcx, cbep, cbco), C-substrate (cbcp, to the bn pin)."""
    c, b, e, bn = card_nodes
    for key in HBT_OP:
        if key not in op:
            raise GobiError(f"the operating point has no {key}")
    for key in ("cbeo", "cbco"):
        if key not in model:
            raise GobiError(f"the model has no {key}")
    return [(b, e, op["cbe"] + op["cbex"] + model["cbeo"]),
            (b, c, op["cbc"] + op["cbcx"] + op["cbep"] + model["cbco"]),
            (c, bn, op["cbcp"])]


def rppd_end(a2: float, p2: float, ca: float, cp: float) -> float:
    """Body capacitance at one end of an r3_cmc resistor: ca a + cp p (ca in F/um^2,
    cp in F/um, a in m^2, p in m, as the kit's cards give them)."""
    for name, x in (("a2", a2), ("p2", p2), ("ca", ca), ("cp", cp)):
        study._positive(name, x)
    return ca * a2 * 1e12 + cp * p2 * 1e6


@dataclass
class HandSum:
    wiring: float
    hbt: float
    rppd: float
    load: float

    @property
    def total(self) -> float:
        return self.wiring + self.hbt + self.rppd + self.load


def hand_sum(sub: Subckt, figures: dict, node: str = "Q", other: str = "Q_N") -> HandSum:
    """The node's differential-mode capacitance from its parts: the extracted capacitor
    cards, every HBT of the cell and of the load pair at the operating point, and the
    load resistor's body.

    figures: the tracking deck's printed figures (hbt_DEVICE_KEY, model_DEVICE_KEY,
    rppd_a2, rppd_p2, rppd_ca, rppd_cp).
    """
    wiring = dm_capacitance(sub.caps, node, other, floating_nets(sub))
    cell_branches = []
    for card in sub.hbts():
        cell_branches += hbt_branches(card.nodes, *_device(figures, card.name.lower()))
    load_nodes = {"xl1": ("VCC", node, "le", "VEE"), "xl2": ("VCC", other, "le", "VEE")}
    load_branches = []
    for dev, nodes in load_nodes.items():
        load_branches += hbt_branches(nodes, *_device(figures, dev))
    end = rppd_end(*(_figure(figures, k) for k in ("rppd_a2", "rppd_p2", "rppd_ca",
                                                   "rppd_cp")))
    hbt = _branch_sum(cell_branches, node, other)
    load = _branch_sum(load_branches, node, other)
    return HandSum(wiring=wiring, hbt=hbt, rppd=end, load=load)


def _branch_sum(branches, node, other) -> float:
    touching = [b for b in branches if node in b[:2]]
    return dm_capacitance(touching, node, other) if touching else 0.0


def _figure(figures: dict, name: str) -> float:
    if name not in figures:
        raise GobiError(f"no figure {name}")
    v = figures[name]
    if not isinstance(v, (int, float)) or not math.isfinite(v):
        raise GobiError(f"figure {name} is not a finite number ({v!r})")
    return float(v)


def _device(figures: dict, dev: str):
    op = {k: _figure(figures, f"hbt_{dev}_{k}") for k in HBT_OP}
    model = {k: _figure(figures, f"model_{dev}_{k}") for k in ("cbeo", "cbco")}
    return op, model


# ---------------------------------------------------------------------------------
# Figures of the runs


def knee_voltage(v_in, i_diff, i_sum) -> tuple[float, float, float]:
    """(V_K, slope, I_1) of a DC sweep: slope = d i_diff / d v_in at v_in = 0 by the
    central difference of the two points either side of 0, I_1 = i_sum at 0, V_K =
    I_1 / slope (eq. (14))."""
    v = study._array("v_in", v_in)
    i = study._array("i_diff", i_diff)
    s = study._array("i_sum", i_sum)
    if not (v.size == i.size == s.size):
        raise GobiError(f"the sweep's vectors differ in length ({v.size}, {i.size}, {s.size})")
    if np.any(np.diff(v) <= 0.0):
        raise GobiError("the sweep's input does not rise")
    zero = np.flatnonzero(np.isclose(v, 0.0, rtol=0.0, atol=1e-12))
    if zero.size != 1 or zero[0] == 0 or zero[0] == v.size - 1:
        raise GobiError("the sweep has no point at 0 V with a point either side")
    k = int(zero[0])
    slope = (i[k + 1] - i[k - 1]) / (v[k + 1] - v[k - 1])
    i1 = float(s[k])
    if slope <= 0.0:
        raise GobiError(f"the tracking pair's slope at 0 is not positive ({slope:g} S)")
    if i1 <= 0.0:
        raise GobiError(f"the tracking pair carries no current at 0 ({i1:g} A)")
    return i1 / slope, float(slope), i1


def knee_hand(i1: float, temp_c: float, nf: float, re_tnom: float, xre: float,
              tnom_c: float) -> float:
    """V_K of eq. (1) for the pair: 2 nf VT + I_1 RE(T), RE(T) = RE (T/Tnom)^XRE."""
    i1 = study._positive("I_1", i1)
    t = study._positive("T", temp_c + 273.15)
    tn = study._positive("Tnom", tnom_c + 273.15)
    vt = K_B * t / Q_E
    re_tnom = study._real("RE", re_tnom)
    if re_tnom < 0.0:
        raise GobiError(f"RE must not be negative, not {re_tnom!r}")
    re_t = re_tnom * (t / tn) ** study._real("XRE", xre)
    return 2.0 * study._positive("NF", nf) * vt + i1 * re_t


def crossings(t, y, level: float, rising: bool) -> np.ndarray:
    """Times where y crosses `level` upwards (rising) or downwards, interpolated."""
    t, y = study._check_waveform(t, y)
    d = y - level
    if rising:
        idx = np.flatnonzero((d[:-1] < 0.0) & (d[1:] >= 0.0))
    else:
        idx = np.flatnonzero((d[:-1] > 0.0) & (d[1:] <= 0.0))
    f = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])


def tracking_window(t, i_c1, i1: float, start: float, stop: float) -> tuple[float, float]:
    """(t_on, t_off): where the clock pair's tracking-side collector current rises
    through I_1/2 and falls back through it, within start .. stop. The window must hold
    exactly one such interval, wholly inside it. The paper's effective clock period is
    2 (t_off - t_on)."""
    i1 = study._positive("I_1", i1)
    t, y = study._check_waveform(t, i_c1)
    if not (t[0] <= start < stop <= t[-1]):
        raise GobiError(f"the window {start:g} .. {stop:g} s is not inside the run")
    up = [x for x in crossings(t, y, i1 / 2.0, True) if start <= x <= stop]
    down = [x for x in crossings(t, y, i1 / 2.0, False) if start <= x <= stop]
    if len(up) != 1 or len(down) != 1 or down[0] <= up[0]:
        raise GobiError(f"the clock pair's current crosses I_1/2 {len(up)} times up and "
                        f"{len(down)} times down in the window, not once each in order")
    return float(up[0]), float(down[0])


@dataclass
class Step:
    t_track: float      # the CK rise that starts the tracking phase of the step
    t_on: float         # the clock pair's current rises through I_1/2
    t_off: float        # and falls back through it: the end of tracking
    v_start: float      # v_out at t_on (V)
    v_end: float        # v_out at t_off (V)
    v_stored: float     # v_out in the middle of the latching phase after (V)

    @property
    def t_clk(self) -> float:
        return 2.0 * (self.t_off - self.t_on)


def worst_case_step(t, v_out, v_ck, i_c1, i1: float, t_step: float, t_clk: float) -> Step:
    """v_out = v(Q) - v(Q_N) around the input step at t_step: at the start and the end
    of the effective tracking phase (the clock pair's current above I_1/2) that begins
    with the CK - CK_N rise nearest t_step, and in the middle of the latching phase
    after it (3 T/4 past that rise)."""
    t, v = study._check_waveform(t, v_out)
    _, ck = study._check_waveform(t, v_ck)
    t_clk = study._positive("T_clk", t_clk)
    rises = crossings(t, ck, 0.0, True)
    near = rises[np.abs(rises - t_step) <= t_clk / 4.0]
    if near.size != 1:
        raise GobiError(f"{near.size} clock rises within T/4 of the step at {t_step:g} s, "
                        "not one")
    t_track = float(near[0])
    t_mid = t_track + 0.75 * t_clk
    if t_mid > t[-1]:
        raise GobiError(f"the run ends at {t[-1]:g} s, before the latching phase's middle")
    t_on, t_off = tracking_window(t, i_c1, i1, t_track - t_clk / 4.0, t_mid)
    at = np.interp([t_on, t_off, t_mid], t, v)
    return Step(t_track, t_on, t_off, float(at[0]), float(at[1]), float(at[2]))


def largest_right(points) -> tuple[float, float] | None:
    """(factor, R) of the largest load whose v_out at the end of tracking is negative,
    among points (factor, R, v_end); None if none is."""
    pts = list(points)
    if not pts:
        raise GobiError("no sweep points")
    best = None
    for factor, r, v in pts:
        for name, x in (("factor", factor), ("R", r), ("v_end", v)):
            study._real(name, x)
        if v < 0.0 and (best is None or r > best[1]):
            best = (float(factor), float(r))
    return best


# ---------------------------------------------------------------------------------
# Decks


def _fixture(cell: str) -> str:
    return f"""Vcc vcc 0 {{vdd}}
Vdcc vcc dcc 0
Vdee dee 0 0
Iref vcc vb 250u
.nodeset v(vb)=0.95
Xref vb vb vbef vcc 0 gobi_tail_1
Vbef vbef 0 0
Xl1 vcc q le 0 npn13G2 Nx=1
Xl2 vcc qn le 0 npn13G2 Nx=1
Il le 0 250u
Xdut q qn d dn ck ckn vb vbef dcc dee {cell}
"""


def _head(title: str, header: Path, netlist: Path, tail: Path) -> str:
    return (f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n"
            f".include \"{tail}\"\n")


def _hbt_path(dev: str) -> str:
    return f"q.{dev}.qnpn13g2" if dev in LOAD_DEVICES else f"q.xdut.{dev}.qnpn13g2"


def _model_path(dev: str) -> str:
    return (f"{dev}:npn13g2_nx_vbic" if dev in LOAD_DEVICES
            else f"xdut.{dev}:npn13g2_nx_vbic")


def tracking_deck(cell: str, header: Path, netlist: Path, tail: Path, hbts=(),
                  load: str | None = None) -> str:
    """CK high, D = D_N at the data levels' middle; op, AC with a differential current
    into Q and out of Q_N, and (for an R-latch) the DC sweep of the input for V_K."""
    lines = [_head(f"study_rc: {cell} held in tracking", header, netlist, tail),
             _fixture(cell),
             f"Vck ck 0 {{vdd - {CK_HIGH}}}",
             f"Vckn ckn 0 {{vdd - {CK_LOW}}}",
             "Vin vin 0 0",
             f"Bd d 0 v = {{vdd - {D_MID}}} + v(vin)/2",
             f"Bdn dn 0 v = {{vdd - {D_MID}}} - v(vin)/2",
             "Iq 0 q dc 0 ac 1",
             "Iqn qn 0 dc 0 ac 1",
             ".control",
             "set num_threads=1",
             "op",
             "let gobi_q_v = v(q)",
             "let gobi_qn_v = v(qn)",
             "print gobi_q_v gobi_qn_v"]
    for dev in hbts:
        for key in HBT_OP:
            lines.append(f"let gobi_hbt_{dev}_{key} = @{_hbt_path(dev)}[{key}]")
            lines.append(f"print gobi_hbt_{dev}_{key}")
        for key in HBT_MODEL:
            lines.append(f"let gobi_model_{dev}_{key} = @{_model_path(dev)}[{key}]")
            lines.append(f"print gobi_model_{dev}_{key}")
    if load:
        path = f"n.xdut.{load}.nr1"
        for key, name in (("a2", "rppd_a2"), ("p2", "rppd_p2"), ("r_dc", "r_load_dc")):
            lines.append(f"let gobi_{name} = @{path}[{key}]")
            lines.append(f"print gobi_{name}")
        model = f"xdut.{load}:res_rppd"
        for key, name in (("ca", "rppd_ca"), ("cp", "rppd_cp")):
            lines.append(f"let gobi_{name} = @{model}[{key}]")
            lines.append(f"print gobi_{name}")
    lines += [f"ac dec 1 {AC_FREQS[0]:g} {AC_FREQS[-1]:g}",
              "let ydm = 2/(v(q) - v(qn))",
              "let freq = real(frequency)",
              "let cdm = imag(ydm)/(2*pi*freq)",
              "let gdm = real(ydm)",
              "let gobi_f_0 = freq[0]",
              "let gobi_f_1 = freq[1]",
              "let gobi_c_0 = cdm[0]",
              "let gobi_c_1 = cdm[1]",
              "let gobi_g_0 = gdm[0]",
              "print gobi_f_0 gobi_f_1 gobi_c_0 gobi_c_1 gobi_g_0"]
    if hbts:
        lines += ["save v(vin) @q.xdut.xq3.qnpn13g2[ic] @q.xdut.xq4.qnpn13g2[ic]",
                  f"dc vin {-2 * DC_STEP:g} {2 * DC_STEP:g} {DC_STEP:g}",
                  "let idiff = @q.xdut.xq3.qnpn13g2[ic] - @q.xdut.xq4.qnpn13g2[ic]",
                  "let isum = @q.xdut.xq3.qnpn13g2[ic] + @q.xdut.xq4.qnpn13g2[ic]",
                  "let gobi_sweep_vm = v(vin)[1]",
                  "let gobi_sweep_v0 = v(vin)[2]",
                  "let gobi_sweep_vp = v(vin)[3]",
                  "let gobi_sweep_im = idiff[1]",
                  "let gobi_sweep_i0 = idiff[2]",
                  "let gobi_sweep_ip = idiff[3]",
                  "let gobi_sweep_isum = isum[2]",
                  "print gobi_sweep_vm gobi_sweep_v0 gobi_sweep_vp gobi_sweep_im "
                  "gobi_sweep_i0 gobi_sweep_ip gobi_sweep_isum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_deck(cell: str, header: Path, netlist: Path, tail: Path, load: str,
               raw: str) -> str:
    """The worst case of Section III.A at F_CLK: D held high for LEAD_CYCLES periods,
    then at the CK rise that starts tracking it steps to -V_LSB/2 and is held for a
    clock period. First an op with D = D_N at the middle (the load's small-signal R)."""
    t_per = 1.0 / F_CLK
    t0 = T_SET + LEAD_CYCLES * t_per
    stop = t0 + t_per
    return "\n".join([
        _head(f"study_rc: {cell} worst-case step", header, netlist, tail),
        _fixture(cell),
        f".param tper = {t_per:g} tr = {T_RISE:g} tset = {T_SET:g} t0 = {t0:g}",
        f".param vlsb = {V_LSB:g} run = 0",
        f".param ckhi = {{vdd - {CK_HIGH}}} cklo = {{vdd - {CK_LOW}}}",
        f".param dhi = {{vdd - {D_HIGH}}} dlo = {{vdd - {D_LOW}}} dmid = {{vdd - {D_MID}}}",
        "Vck ck 0 pulse({ckhi} {cklo} {tset + tper/2 - tr/2} {tr} {tr} {tper/2 - tr} {tper})",
        "Vckn ckn 0 pulse({cklo} {ckhi} {tset + tper/2 - tr/2} {tr} {tr} {tper/2 - tr} {tper})",
        "Vstep step 0 pwl(0 0 {t0 - tr/2} 0 {t0 + tr/2} 1)",
        "Bd d 0 v = {dhi} + ({dmid} - {vlsb}/4 - {dhi})*v(step)*{run} + ({dmid} - {dhi})*(1 - {run})",
        "Bdn dn 0 v = {dlo} + ({dmid} + {vlsb}/4 - {dlo})*v(step)*{run} + ({dmid} - {dlo})*(1 - {run})",
        ".control",
        "set num_threads=1",
        "op",
        f"let gobi_r_load_dc = @n.xdut.{load}.nr1[r_dc]",
        "let gobi_i_tail = @q.xdut.xq1.qnpn13g2[ic] + @q.xdut.xq2.qnpn13g2[ic]",
        "print gobi_r_load_dc gobi_i_tail",
        "alterparam run = 1",
        "reset",
        "save v(q) v(qn) v(ck) v(ckn) @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq2.qnpn13g2[ic]",
        f"tran 0.1p {stop:g} 0 {t_per / 200:g}",
        f"write {raw}",
        "let gobi_tran_done = 1",
        "print gobi_tran_done",
        ".endc", ".end", ""])


# ---------------------------------------------------------------------------------
# Running


def run_deck(folder: Path, name: str, text: str, names) -> dict:
    """ngspice -b on `text` in `folder` (NAME.sp, NAME.log); the gobi_ figures it prints."""
    if shutil.which("ngspice") is None:
        raise GobiError("ngspice is not on PATH")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise GobiError(f"ngspice ran past {NGSPICE_TIMEOUT_S} s", str(deck)) from None
    out = proc.stdout + "\n" + proc.stderr
    log.write_text(out)
    if proc.returncode != 0:
        raise GobiError(f"ngspice exited with {proc.returncode}", str(log))
    return read_figures(out, names, where=str(log))


def _env_path(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise GobiError(f"${name} is not set: run this as a signoff [[bench]] command")
    path = Path(value)
    if name != "SIGNOFF_DIR" and not path.is_file():
        raise GobiError(f"${name} names no file", value)
    return path


def _tag(factor: float) -> str:
    return f"x{factor:g}".replace(".", "p")


def bench(cell: str, tail: Path, out=print) -> None:
    """Every figure of one cell at the corner signoff gives; printed once all are known."""
    header = _env_path("SIGNOFF_HEADER")
    netlist = _env_path("SIGNOFF_NETLIST")
    folder = _env_path("SIGNOFF_DIR")
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp):
        raise GobiError("$SIGNOFF_TEMP is not a number")
    tail = Path(tail).resolve()
    if not tail.is_file():
        raise GobiError("the bias reference's netlist is not there", str(tail))
    text = netlist.read_text()
    sub = read_subckt(text, cell, str(netlist))
    figs: list[tuple[str, float]] = []
    ac_names = ["f_0", "f_1", "c_0", "c_1", "g_0"]
    loads = load_cards(sub)
    load = loads["Q"].name.lower()
    hbts = [c.name.lower() for c in sub.hbts()] + list(LOAD_DEVICES)
    for need in ("xq1", "xq2", "xq3", "xq4"):
        if need not in hbts:
            raise GobiError(f"{cell} has no {need.upper()} (clock and tracking pairs)")
    names = ac_names + [f"hbt_{d}_{k}" for d in hbts for k in HBT_OP] + \
        [f"model_{d}_{k}" for d in hbts for k in HBT_MODEL] + \
        ["rppd_a2", "rppd_p2", "rppd_ca", "rppd_cp", "r_load_dc",
         "sweep_vm", "sweep_v0", "sweep_vp", "sweep_im", "sweep_i0", "sweep_ip", "sweep_isum"]
    got = run_deck(folder, "tracking",
                   tracking_deck(cell, header, netlist, tail, hbts, load), names)
    figs += _ac_figures(got)
    c_track = got["c_0"]
    hand = hand_sum(sub, got)
    figs += [("c_hand_wiring_ff", hand.wiring * 1e15), ("c_hand_hbt_ff", hand.hbt * 1e15),
             ("c_hand_rppd_ff", hand.rppd * 1e15), ("c_hand_load_ff", hand.load * 1e15),
             ("c_hand_ff", hand.total * 1e15),
             ("c_hand_err_pct", (hand.total - c_track) / c_track * 100.0)]
    v_k, slope, i1 = knee_voltage([got["sweep_vm"], got["sweep_v0"], got["sweep_vp"]],
                                  [got["sweep_im"], got["sweep_i0"], got["sweep_ip"]],
                                  [got["sweep_isum"]] * 3)
    model = {k: got[f"model_xq3_{k}"] for k in HBT_MODEL}
    v_k_hand = knee_hand(i1, temp, model["nf"], model["re"], model["xre"], model["tnom"])
    figs += [("i1_track_ua", i1 * 1e6), ("v_k_mv", v_k * 1e3), ("v_k_hand_mv", v_k_hand * 1e3),
             ("r_load_ohm", got["r_load_dc"])]

    t_per = 1.0 / F_CLK
    t0 = T_SET + LEAD_CYCLES * t_per
    points = []
    t_clk = None
    for factor in FACTORS:
        tag = _tag(factor)
        copy = folder / f"cells_{tag}.spice"
        copy.write_text(scale_loads(text, cell, factor, str(netlist)))
        raw = f"sweep_{tag}.raw"
        got = run_deck(folder, f"sweep_{tag}", sweep_deck(cell, header, copy, tail, load, raw),
                       ["r_load_dc", "i_tail", "tran_done"])
        plots = [p for p in read_raw(folder / raw) if p.name.lower().startswith("transient")]
        if len(plots) != 1:
            raise GobiError(f"{len(plots)} transient plots, not one", str(folder / raw))
        p = plots[0]
        time = np.real(p.scale)
        ic1 = np.real(p.vector("i(@q.xdut.xq1.qnpn13g2[ic])"))
        step = worst_case_step(time, p.node("q") - p.node("qn"), p.node("ck") - p.node("ckn"),
                               ic1, got["i_tail"], t0, t_per)
        if factor == 1.0:
            t_clk = step.t_clk
            i_tail = got["i_tail"]
        points.append((factor, got["r_load_dc"], step))
    if t_clk is None:
        raise GobiError("the sweep has no point at the drawn load (factor 1)")
    for factor, r, step in points:
        tag = _tag(factor)
        figs += [(f"r_{tag}_ohm", r), (f"vout0_{tag}_mv", step.v_start * 1e3),
                 (f"vout_{tag}_mv", step.v_end * 1e3), (f"vstored_{tag}_mv", step.v_stored * 1e3),
                 (f"t_clk_{tag}_ps", step.t_clk * 1e12)]
    right = largest_right((f, r, s.v_end) for f, r, s in points)
    rc = study.rc_bound(t_clk, V_LSB, v_k)
    r_max = study.r_max(c_track, t_clk, V_LSB, v_k)
    figs += [("i_tail_ua", i_tail * 1e6), ("t_clk_ps", t_clk * 1e12),
             ("t_clk_hand_ps", t_per * 1e12), ("rc_max_ps", rc * 1e12), ("r_max_ohm", r_max),
             ("right_count", float(sum(s.v_end < 0.0 for _, _, s in points)))]
    if right:
        figs += [("right_factor_max", right[0]), ("right_r_max_ohm", right[1])]
    stored = largest_right((f, r, s.v_stored) for f, r, s in points)
    figs.append(("stored_count", float(sum(s.v_stored < 0.0 for _, _, s in points))))
    if stored:
        figs += [("stored_factor_max", stored[0]), ("stored_r_max_ohm", stored[1])]
    for name, value in figs:
        out(f"{name} = {value:.6g}")


def _ac_figures(got: dict) -> list[tuple[str, float]]:
    if not (math.isclose(got["f_0"], AC_FREQS[0], rel_tol=1e-6)
            and math.isclose(got["f_1"], AC_FREQS[1], rel_tol=1e-6)):
        raise GobiError(f"the AC points are at {got['f_0']:g} and {got['f_1']:g} Hz, not "
                        f"{AC_FREQS[0]:g} and {AC_FREQS[1]:g}")
    c0, c1, g0 = got["c_0"], got["c_1"], got["g_0"]
    if not (c0 > 0 and c1 > 0 and g0 > 0):
        raise GobiError(f"the node admittance is not a conductance and a capacitance "
                        f"(C {c0:g} F, G {g0:g} S)")
    return [("c_track_ff", c0 * 1e15), ("c_track_10g_ff", c1 * 1e15),
            ("g_track_ms", g0 * 1e3), ("f_pole_ghz", g0 / (2 * math.pi * c0) * 1e-9)]


# ---------------------------------------------------------------------------------
# Pages: the generated tables of docs/study.md

ROOT = Path(__file__).resolve().parent.parent
SIM = ROOT / "build" / "sim"
CORNERS = ("tt", "ss")
R_BENCHES = (("study_rc", "gobi_rlatch_1"), ("study_rc_lp", "gobi_rlatch_lp1"))
KEYS = ("rc_drawn_c", "rc_drawn_bound", "rc_drawn_sweep")
RUNS = {
    "rc_drawn_c": "`signoff sim signoff/gobi.toml study_rc` and `study_rc_lp` at tt and ss (study_rc.mk)",
    "rc_drawn_bound": "`signoff sim signoff/gobi.toml study_rc` and `study_rc_lp` at tt and ss (study_rc.mk)",
    "rc_drawn_sweep": "`signoff sim signoff/gobi.toml study_rc` and `study_rc_lp` at tt and ss (study_rc.mk)",
}
_PRINTED = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def read_printed(path) -> dict[str, float]:
    """The figures of a bench command's log: every line `name = number`, each name once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise GobiError(f"cannot read the run's log: {exc.strerror}", str(path)) from None
    got: dict[str, float] = {}
    for no, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = _PRINTED.match(line.strip())
        if not m:
            raise GobiError(f"not a figure line: {line.strip()!r}", str(path), no)
        try:
            value = float(m.group(2))
        except ValueError:
            raise GobiError(f"{m.group(1)} is printed as {m.group(2)!r}", str(path), no) from None
        if not math.isfinite(value):
            raise GobiError(f"{m.group(1)} is not finite", str(path), no)
        if m.group(1) in got:
            raise GobiError(f"{m.group(1)} is printed twice", str(path), no)
        got[m.group(1)] = value
    if not got:
        raise GobiError("the run printed no figure", str(path))
    return got


def run_figures(sim: Path, bench_name: str, corner: str) -> dict[str, float]:
    log = Path(sim) / f"{bench_name}.{corner}" / "spec" / bench_name / corner / "command.log"
    if not log.is_file():
        raise GobiError(f"no run of bench {bench_name} at {corner} (`signoff sim signoff/gobi.toml "
                        f"{bench_name} --corner {corner} --out {Path(sim) / (bench_name + '.' + corner)}`)",
                        str(log))
    return read_printed(log)


def _need(figs: dict, name: str, where: str) -> float:
    if name not in figs:
        raise GobiError(f"the run printed no {name}", where)
    return figs[name]


def _table(head, rows) -> str:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(out)


def table_c(runs: dict) -> str:
    rows = []
    for (bench_name, cell), corner in ((b, k) for b in R_BENCHES for k in CORNERS):
        f = runs[(bench_name, corner)]
        w = f"{bench_name}.{corner}"
        g = lambda n: _need(f, n, w)  # noqa: E731
        rows.append([cell, corner, f"{g('c_track_ff'):.2f}", f"{g('c_track_10g_ff'):.2f}",
                     f"{g('c_hand_wiring_ff'):.2f}", f"{g('c_hand_hbt_ff'):.2f}",
                     f"{g('c_hand_load_ff'):.2f}", f"{g('c_hand_rppd_ff'):.2f}",
                     f"{g('c_hand_ff'):.2f}", f"{g('c_hand_err_pct'):+.1f} %"])
    return _table(["latch", "corner", "C, AC at 1 GHz (fF)", "C, AC at 10 GHz (fF)",
                   "wiring cards (fF)", "cell HBTs (fF)", "load pair (fF)", "load rppd body (fF)",
                   "hand sum (fF)", "hand - AC"], rows)


def table_bound(runs: dict) -> str:
    rows = []
    for (bench_name, cell), corner in ((b, k) for b in R_BENCHES for k in CORNERS):
        f = runs[(bench_name, corner)]
        w = f"{bench_name}.{corner}"
        g = lambda n: _need(f, n, w)  # noqa: E731
        right = _largest(f, "right", w)
        stored = _largest(f, "stored", w)
        rows.append([cell, corner, f"{g('i1_track_ua'):.1f}", f"{g('v_k_mv'):.2f}",
                     f"{g('v_k_hand_mv'):.2f}", f"{g('t_clk_ps'):.2f}", f"{g('t_clk_hand_ps'):.0f}",
                     f"{g('c_track_ff'):.2f}", f"{g('rc_max_ps'):.2f}", f"{g('r_max_ohm'):.0f}",
                     f"{g('r_load_ohm'):.0f}", f"{g('g_track_ms'):.3f}", right, stored])
    return _table(["latch", "corner", "I_1 (uA)", "V_K (mV)", "V_K by hand (mV)", "T_clk (ps)",
                   "T_clk by hand (ps)", "C (fF)", "RC bound (ps)", "r_max (Ohm)",
                   "drawn R (Ohm)", "G per node (mS)", "largest R, right sign at the end of "
                   "tracking (Ohm)", "largest R, right sign stored (Ohm)"], rows)


def _largest(f: dict, kind: str, where: str) -> str:
    if _need(f, f"{kind}_count", where) > 0:
        return (f"{_need(f, f'{kind}_r_max_ohm', where):.0f} "
                f"({_need(f, f'{kind}_factor_max', where):g} x)")
    return "none"


def table_sweep(runs: dict) -> str:
    head = ["latch", "corner", "figure"] + [f"{f:g} x" for f in FACTORS]
    figures = (("R (Ohm)", "r_{}_ohm", "{:.0f}"),
               ("v_out, start of tracking (mV)", "vout0_{}_mv", "{:+.1f}"),
               ("v_out, end of tracking (mV)", "vout_{}_mv", "{:+.1f}"),
               ("v_out, stored (mV)", "vstored_{}_mv", "{:+.1f}"))
    rows = []
    for (bench_name, cell), corner in ((b, k) for b in R_BENCHES for k in CORNERS):
        f = runs[(bench_name, corner)]
        w = f"{bench_name}.{corner}"
        for label, name, form in figures:
            rows.append([cell, corner, label] +
                        [form.format(_need(f, name.format(_tag(x)), w)) for x in FACTORS])
    return _table(head, rows)


def regions(sim: Path, page_keys) -> dict[str, str]:
    """The page's three tables from the runs. A page without these marks gets empty
    bodies back, which docgen.fill refuses (a table with no mark)."""
    if not set(KEYS) & set(page_keys):
        return {k: "" for k in KEYS}
    runs = {(b, k): run_figures(sim, b, k) for b, _ in R_BENCHES for k in CORNERS}
    return {"rc_drawn_c": table_c(runs), "rc_drawn_bound": table_bound(runs),
            "rc_drawn_sweep": table_sweep(runs)}


# ---------------------------------------------------------------------------------
# Command line


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m gobi_slice.study_rc",
                                 description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("bench", help="a signoff [[bench]] command: one cell at one corner")
    p.add_argument("--cell", required=True)
    p.add_argument("--tail", required=True, type=Path,
                   help="netlist of gobi_tail_1 for the bias reference")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "bench":
            lines: list[str] = []
            bench(args.cell, args.tail, out=lines.append)
            print("\n".join(lines))
    except GobiError as exc:
        print(f"study_rc: ERROR {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
