"""The characteriser, first part: pin capacitance and static power of each cell, measured
by ngspice on its extracted netlist (build/extracted/CELL.spice), and the Liberty file
of a corner assembled from those figures.

    python3 -m gobi_slice.characterise CORNER [CELL ...] [-j N] [--level NAME=VALUE]
                                       [--level PIN=LOW,HIGH] [--config FILE]
                                       [--root DIR] [--char-dir DIR]

runs every measurement of the cells (all of gobi_slice.build.CELLS if none is named) in
a process pool and prints the ngspice run count and CPU time per cell;
`python3 -m gobi_slice.build liberty CORNER` then calls liberty() below.

The timing tables are other modules' measurements that this module's pool runs: a cell
with logic and no latch gets gobi_slice.arcs' (delay and transition, 3 slews x 3 loads,
every combinational arc), a latch gets gobi_slice.latch_arcs' (D -> Q, CK -> Q, setup
and hold), a flip-flop (the recipe's FLOP) gobi_slice.ff_arcs' (CK -> Q, setup and
hold against CK rising); each module gives tasks(cell, root), run_task(cell, param, corner, root,
levels, timing, char_dir, config) and collect(cell, results). When all of a cell's
tasks have run, its entries go into CORNER/CELL.json as "timing_arcs" (the schema:
gobi_slice.liberty.check_timing); they are cleared before the run, so a failed run
leaves none and liberty() refuses the cell. The run count and CPU time printed per cell
include the timing runs.

The bench (one deck per ngspice run, written by this module):
- the kit's corner models (.lib lines in signoff's own form, the sections from
  signoff/gobi.limits.toml), `.option seed=1`, `.temp`, `.param vdd`, and
  `set num_threads=1` in the control block; a copy of the kit's .spiceinit (it loads
  the OSDI models, r3_cmc for rppd) in the run folder, and ngspice run with
  PDK=ihp-sg13g2;
- the DUT: the extracted subckt, its ports taken from the netlist's `.subckt` line;
- VCC on its own source at vdd, VEE on its own 0 V source, so that their currents are
  the DUT's alone;
- VB from the bias reference: `Iref` (250 uA) into a diode-connected gobi_tail_1 from
  build/extracted/gobi_tail_1.spice, on its own VCC source; the DUT's VB hangs on it
  through a 0 V source that measures the DUT's VB current. VB_EF sits on its own
  source at a fixed voltage (level vb_ef, 0 V, or the configuration's
  `bias = {VB_EF = "0"}`), or, with `bias = {VB_EF = "open"}`, on a reference that the
  cell's `fixture` states: one current source from VCC into VB_EF and one cell
  diode-connected on it (the EF: `Iref_ef VCC VB_EF 220u` / `Xref_ef VB_EF VB VB_EF VCC
  VEE gobi_sink_1`), built from build/extracted/CELL.spice on the reference's own VCC
  source, the DUT's VB_EF hung on it through a 0 V source as VB is;
- signal inputs: a pin X and its complement X_N are a pair, legal only complementary,
  each pair between its own two levels (V from vdd): the configuration's
  `levels = {CK = ["vdd - 1.10", "vdd - 0.85"], D = [...], ...}` per pin (both pins of
  a pair alike; the defaults in_low / in_high only for a cell without `levels` and
  without a latch; input_levels); outputs of a cell with logic are left open (no load);
  outputs of a cell without logic (gobi_tail_1) are held at held_output volts by a
  source.
- the configuration is signoff/gobi.toml (its [[cell]] table of the cell: levels, bias,
  fixture, the keys signoff's logic check reads too) or the caller's `config` file.

pin_capacitance, charge over swing:
- a signal pin P (with its complement Q ramping the other way) first falls high -> low
  (a preconditioning edge), settles for `settle`, then rises low -> high over `ramp`.
  The measured edge is that rise, so it starts from the state the cell is in one
  settling window after the opposite edge, as in use, not from the DC operating point:
  a node that settles slowly would otherwise carry into the edge charge that it never
  holds in use. (On gobi_cs_1's netlist before its bleeds, the off cascode's emitter
  crept toward its DC level for over a nanosecond; a first edge from DC, in a scratch
  run with a 320 ps window, gave IN 40.5 fF, against 37.4 fF after the preconditioning
  edge.)
  Q = -(integral of the source's branch current from the start of the rise to
  rise + settle); the DC current is taken from operating points at the two levels
  (the low-level current up to the ramp's midpoint, the high-level one after it, i.e.
  the trapezoid over the ramp) and its charge subtracted; C = Q / dV. The complement's
  figure is its own source's charge over its own (negative) swing. The charge still flowing
  at the end of the window is not counted; its current times the window length is
  recorded as `residual_fc`, and a residual above max_residual of the charge is an
  error (the window did not settle).
- a bias pin (VB, VB_EF) gets a step of -bias_step -> +bias_step around its operating
  value from the DC operating point: VB's value from the bias reference found in a first
  ngspice run (op), the step then driven by a voltage source in a second run; VB_EF's is
  level vb_ef (0 V). The window and the DC subtraction are as above, starting from that DC point.
  Inputs are in the cell's first legal state.
  The figures include what the bench includes: the pin's share of wiring capacitance
  to every other net (to a complement moving the other way, twice), the devices'
  junction and diffusion charge, and the large-signal Miller charge through the
  outputs' and internal nodes' swing.

static_power: one operating point per legal input state (gobi_cs_1: IN high / IN_N low
and the swap; gobi_tail_1: its one state, OUT held). A latch (the recipe's LATCH) has
states that an operating point cannot choose between, so it is run as one transient
through six phases (latch_phases): tracking with D high, then CK low holding 1 with D
high and then low, tracking D low, holding 0 with D low and then high; each phase settles
for static_window (1 ns) and is measured at its end, where I(VCC) must have settled
(static_tol of it over the last quarter window) and the output pair must show the
stored value (Q - Q_N of its sign, at least MIN_SWING_V), or the run fails. The
capacitance runs of a latch start from a tracking state (CK high). A flip-flop (FLOP) is
run the same way through flop_phases: all eight states of clock, data and stored value
in one transient, and its capacitance runs start with the clock low, where its input
latch tracks D. The cell's static power is what its
VCC pin draws: vdd x I(VCC). The bias reference (Iref and its replica, shared along a
row, part of gobi_bias) is not counted; neither are the powers delivered into the cell's
signal, bias and held-output pins, which are recorded per state as `pin_power_uw`
(their source is another cell's VCC, where that cell's own figure counts it).
Liberty's cell_leakage_power is the mean over the legal states.

Each ngspice run has its own folder, build/char/CORNER/runs/CELL/NAME/ (deck.sp, the
.spiceinit copy, ngspice.log), emptied before the run. Every measurement merges its
record into build/char/CORNER/CELL.json (under a lock file beside it, written with
gobi_slice.util.atomic_write), with the figures, the run folders, the ngspice command
and the run's CPU time. A record of another netlist,
another model set or other levels is dropped, not mixed in.

Any run that cannot give its figure raises GobiError: a missing netlist or kit file, a
nonzero ngspice exit, an `Error` line from ngspice, a figure it did not print, a
figure line that does not read as `gobi_NAME = number`, an unsettled window.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import fcntl
import hashlib
import itertools
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from gobi_slice import GobiError
from gobi_slice.schematic import parse_value
from gobi_slice.util import atomic_write

__all__ = ["DEFAULT_LEVELS", "DEFAULT_TIMING", "corner_setup", "cell_config",
           "input_levels", "bias_setup", "cell_pins", "legal_states", "latch_phases",
           "pin_capacitance", "static_power", "characterise", "liberty", "run_ngspice",
           "read_figures", "main"]

MODULE = "gobi_slice.characterise"
KIT = "ihp-sg13g2"
REPLICA = "gobi_tail_1"
# The kit's corner files and the corner key that selects each one's section.
MODEL_FILES = [("cornerMOSlv.lib", "mos"), ("cornerMOShv.lib", "mos"),
               ("cornerRES.lib", "res"), ("cornerCAP.lib", "cap"),
               ("cornerHBT.lib", "hbt"), ("cornerDIO.lib", "dio")]

# Levels. Signal levels are in V from vdd, held_output and vb_ef in V from VEE,
# bias_step in V, iref in A. A cell's [[cell]] table in signoff/gobi.toml states its
# inputs' levels per pin (`levels = {IN = ["vdd - 1.05", "vdd - 0.85"], ...}`) and VB_EF's
# value or reference (`bias = {VB_EF = "0"}` or "open" with a `fixture`); cell_config
# reads them, input_levels and bias_setup put them over these defaults, and a caller's
# own levels (these keys, or a signal input's name with [low, high]) go over both.
DEFAULT_LEVELS = {
    "in_low": -1.05,
    "in_high": -0.85,
    "held_output": 1.0,
    "vb_ef": 0.0,
    "bias_step": 0.010,
    "iref": 250e-6,
}
# Transient timing in s: hold before the first edge, signal and bias ramps, settling
# window after each edge, print step and largest time step (so the run's step count is
# bounded by window / max_step). max_residual is a fraction of the pin's charge.
DEFAULT_TIMING = {
    "hold": 20e-12,
    "ramp": 20e-12,
    "bias_ramp": 10e-12,
    "settle": 200e-12,
    "step": 0.1e-12,
    "max_step": 0.5e-12,
    "max_residual": 0.05,
    "static_window": 1e-9,
    "static_tol": 1e-3,
}
# A latch's output pair must show its stored value by at least this much (V) in the
# static-power transient, or the run fails.
MIN_SWING_V = 0.05
# A run still going after this is killed and fails (a guard, not a search bound).
NGSPICE_TIMEOUT_S = 3600

_FIGURE = re.compile(r"^gobi_([a-z0-9_]+) = (\S+)$")


# --- kit and corners --------------------------------------------------------------------

def _kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GobiError("PDK_ROOT is not set: the kit's models and .spiceinit are under "
                        "$PDK_ROOT/ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise GobiError("the kit is not there", path=str(kit))
    return kit


def _lib_sections(path):
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise GobiError(f"cannot read the kit's corner file: {e.strerror}", path=str(path))
    found = re.finditer(r"^\s*\.lib\s+(\S+)", text, re.I | re.M)
    return {m.group(1).lower() for m in found}


def corner_setup(corner, root="."):
    """The corner's name, vdd, temp and model lines, from signoff/gobi.limits.toml.

    process tt/ss selects mos_<p> and dio_<p>; res, cap and hbt default to typ, and
    `res = "wcs"` selects res_wcs. Every section is looked up in its kit file, and vdd
    and temp must agree with gobi_slice.liberty.CORNERS (the Liberty header's values).
    """
    from gobi_slice.liberty import CORNERS
    path = Path(root) / "signoff" / "gobi.limits.toml"
    try:
        limits = tomllib.loads(path.read_text())
    except OSError as e:
        raise GobiError(f"cannot read the corners: {e.strerror}", path=str(path))
    except tomllib.TOMLDecodeError as e:
        raise GobiError(f"not TOML: {e}", path=str(path))
    found = [c for c in limits.get("corner", []) if c.get("name") == corner]
    if len(found) != 1:
        raise GobiError(f"corner {corner!r}: {len(found)} [[corner]] tables of that name",
                        path=str(path))
    c = found[0]
    for key in ("vdd", "temp", "process"):
        if key not in c:
            raise GobiError(f"corner {corner}: no {key}", path=str(path))
    lib = CORNERS.get(corner)
    if lib is None or lib["vdd"] != c["vdd"] or lib["temp"] != c["temp"]:
        raise GobiError(f"corner {corner}: {c['vdd']} V, {c['temp']} C here but "
                        f"gobi_slice.liberty.CORNERS has {lib}", path=str(path))
    models = _kit_dir() / "libs.tech" / "ngspice" / "models"
    proc = str(c["process"])
    pick = {"mos": f"mos_{proc}", "dio": f"dio_{proc}"}
    for key in ("res", "cap", "hbt"):
        pick[key] = f"{key}_{c.get(key, 'typ')}"
    lines = []
    for fname, key in MODEL_FILES:
        f = models / fname
        if pick[key].lower() not in _lib_sections(f):
            raise GobiError(f"corner {corner}: no section {pick[key]}", path=str(f))
        lines.append(f".lib {f} {pick[key]}")
    return {"name": corner, "vdd": c["vdd"], "temp": c["temp"], "models": lines}


_VDD_REL = re.compile(r"^\s*vdd\s*([+-])\s*([0-9]*\.?[0-9]+)\s*$")
def _config_path(root=".", config=None):
    return Path(config) if config else Path(root) / "signoff" / "gobi.toml"


def _table_lines(text, cell):
    """{key: line} of the [[cell]] table named `cell` in a TOML text (first lines of
    its keys), for error messages; {} where it is not found."""
    lines, out, inside, start = text.splitlines(), {}, False, None
    for no, line in enumerate(lines, 1):
        s = line.strip()
        if s.startswith("["):
            if inside and out.get("name"):
                return out
            inside, start, out = s == "[[cell]]", no, {}
            if inside:
                out["[[cell]]"] = no
            continue
        if inside:
            m = re.match(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=", s)
            if m:
                out.setdefault(m.group(1), no)
                if m.group(1) == "name" and not re.match(
                        rf"""^name\s*=\s*["']{re.escape(cell)}["']\s*(#.*)?$""", s):
                    inside = False
    return out if inside and out.get("name") else {}


def cell_config(cell, pins=None, root=".", config=None):
    """What the signoff configuration (default ROOT/signoff/gobi.toml, or `config`)
    states for `cell` and the characteriser reads:

        {"path", "table": bool, "lines": {key: line},
         "levels": {input: [low, high]},   # V from vdd, of the signal inputs
         "output_levels": {output: [low, high]},   # V from vdd: the stated swing
         "bias": {pin: text}, "fixture": text}

    Levels are `vdd - X` or `vdd + X`; both levels of a pin must differ, and are taken
    low, high in either order. A missing file is {} for the default path and an error
    for a `config` given by the caller; a garbled entry is an error with the file and
    the line of its key."""
    path = _config_path(root, config)
    empty = {"path": str(path), "table": False, "lines": {}, "levels": {}, "bias": {},
             "fixture": "", "output_levels": {}}
    if not path.is_file():
        if config:
            raise GobiError("no such configuration file", path=str(path))
        return empty
    text = path.read_text()
    try:
        conf = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise GobiError(f"not TOML: {e}", path=str(path))
    tables = [c for c in conf.get("cell", []) if c.get("name") == cell]
    if len(tables) > 1:
        raise GobiError(f"{len(tables)} [[cell]] tables name {cell}", path=str(path))
    if not tables:
        return empty
    t, lines = tables[0], _table_lines(text, cell)
    out = dict(empty, table=True, lines=lines)

    def fail(key, message):
        raise GobiError(f"{cell}: {message}", path=str(path), line=lines.get(key))

    levels = t.get("levels", {})
    if not isinstance(levels, dict):
        fail("levels", f"levels {levels!r} is not a table of pins")
    inputs = set(pins["signal_inputs"]) if pins else None
    outputs = set(pins["outputs"]) if pins else set()
    out["output_levels"] = {}
    for pin, lv in levels.items():
        if inputs is not None and pin not in inputs and pin not in outputs:
            continue
        if not isinstance(lv, list) or len(lv) != 2:
            fail("levels", f"levels of {pin}: {lv!r} is not two levels [low, high]")
        rel = []
        for item in lv:
            m = _VDD_REL.match(str(item)) if isinstance(item, str) else None
            if not m:
                fail("levels", f"level {item!r} of {pin} is not `vdd - X` or `vdd + X` "
                               f"(the characteriser drives levels that follow vdd)")
            rel.append(float(m.group(2)) * (1 if m.group(1) == "+" else -1))
        if rel[0] == rel[1]:
            fail("levels", f"levels of {pin}: both are {lv[0]!r}; a low and a high "
                           f"level must differ")
        # an output's two levels are its stated swing (highest 0, lowest 1): the
        # timing tables' thresholds (gobi_slice.arcs) are shares of it
        where = "output_levels" if pin in outputs else "levels"
        out[where][pin] = [min(rel), max(rel)]
    bias = t.get("bias", {})
    if not isinstance(bias, dict):
        fail("bias", f"bias {bias!r} is not a table of pins")
    out["bias"] = {k: str(v) for k, v in bias.items()}
    fixture = t.get("fixture", "")
    if not isinstance(fixture, str):
        fail("fixture", f"fixture {fixture!r} is not SPICE text")
    out["fixture"] = fixture
    return out


def input_levels(cell, pins, conf, caller=None):
    """The two levels (V from vdd, [low, high]) of each signal input of `cell`.

    Each pin takes the first of: the caller's entry for the pin (`levels={"CK": (-1.10,
    -0.85)}`); the caller's in_low / in_high, which go over every pin; the pin's entry
    in the configuration (`conf`, from cell_config); DEFAULT_LEVELS' in_low / in_high.
    The defaults serve only a cell with no `levels` in its table and no latch: a latch,
    or a table with levels, must state every signal input. Both pins of a pair must get
    the same levels (they are driven complementary)."""
    caller = dict(caller or {})
    glob = {k: caller[k] for k in ("in_low", "in_high") if k in caller}
    out, missing = {}, []
    for pin in pins["signal_inputs"]:
        base = conf["levels"].get(pin)
        if pin in caller:
            lv = caller[pin]
            try:
                lv = [float(x) for x in lv]
            except (TypeError, ValueError):
                lv = None
            if lv is None or len(lv) != 2 or lv[0] == lv[1]:
                raise GobiError(f"{cell}: the caller's levels of {pin}: {caller[pin]!r} "
                                f"are not two different numbers (V from vdd)")
            lv = [min(lv), max(lv)]
        elif glob:
            b = base or [DEFAULT_LEVELS["in_low"], DEFAULT_LEVELS["in_high"]]
            lv = [glob.get("in_low", b[0]), glob.get("in_high", b[1])]
            if lv[0] >= lv[1]:
                raise GobiError(f"{cell}: {pin}: low level {lv[0]} is not below the high "
                                f"level {lv[1]}")
        elif base:
            lv = list(base)
        else:
            missing.append(pin)
            lv = [DEFAULT_LEVELS["in_low"], DEFAULT_LEVELS["in_high"]]
        out[pin] = lv
    if missing and ("levels" in conf["lines"] or pins.get("latch")):
        where = ("its levels" if "levels" in conf["lines"] else
                 "its [[cell]] table" if conf["table"] else "no [[cell]] table for it")
        raise GobiError(f"{cell}: no levels for {', '.join(missing)} in {where}; "
                        f"{'a latch' if pins.get('latch') else 'a cell with levels'} "
                        f"must state each signal input's `[\"vdd - X\", \"vdd - Y\"]`",
                        path=conf["path"],
                        line=conf["lines"].get("levels", conf["lines"].get("[[cell]]")))
    for p, q in pins["pairs"]:
        if q and out[p] != out[q]:
            raise GobiError(f"{cell}: the pair {p}/{q} has levels {out[p]} and {out[q]}; "
                            f"a pair is driven complementary between the same two levels",
                            path=conf["path"], line=conf["lines"].get("levels"))
    return out


def bias_setup(cell, pins, conf, extracted, caller=None):
    """How each bias pin other than VB (always from the 250 uA reference) is driven:
    {pin: {"volts": V}} for a fixed voltage (the configuration's `bias = {VB_EF = "0"}`,
    a number in V from VEE, or the caller's vb_ef), or {pin: {"current": A, "cell":
    NAME, "nodes": [...], "netlist": path, "line": text}} for `bias = {VB_EF = "open"}`
    with a reference in the configuration's `fixture`: one current source into the
    pin and one instance of a cell diode-connected on it (two or more of its nodes on
    the pin), whose netlist is EXTRACTED/NAME.spice. No entry: VB_EF at vb_ef (0 V)."""
    caller = caller or {}
    out = {}
    for pin in pins["bias"]:
        if pin == "VB":
            continue
        if pin != "VB_EF":
            raise GobiError(f"{cell}: bias pin {pin}: the characteriser knows VB (from "
                            f"the reference) and VB_EF, not this one")
        text = conf["bias"].get(pin)
        line = conf["lines"].get("bias")
        if "vb_ef" in caller or text is None:
            out[pin] = {"volts": float(caller.get("vb_ef", DEFAULT_LEVELS["vb_ef"]))}
            continue
        if text.strip().lower() != "open":
            try:
                out[pin] = {"volts": float(text)}
            except ValueError:
                raise GobiError(f"{cell}: bias {pin} = {text!r} is neither a voltage "
                                f"(V from VEE) nor \"open\" (a reference in the "
                                f"fixture)", path=conf["path"], line=line) from None
            continue
        line = conf["lines"].get("fixture", line)
        sources, diodes, supplies = [], [], set()
        for row in conf["fixture"].splitlines():
            w = row.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0][0] in "Vv" and len(w) >= 4 and w[2] in ("0", pins["ground"][0]):
                supplies.add(w[1])
            if w[0][0] in "Ii" and len(w) >= 4 and w[2] == pin:
                value = w[4] if w[3].lower() == "dc" and len(w) > 4 else w[3]
                amps = parse_value(value, units=True)
                if amps is None or amps <= 0:
                    raise GobiError(f"{cell}: fixture line {row.strip()!r}: {value!r} is "
                                    f"no positive current", path=conf["path"], line=line)
                sources.append((row.strip(), w[1], amps))
            elif w[0][0] in "Xx" and len(w) >= 3 and w[1:-1].count(pin) >= 2:
                diodes.append((row.strip(), w[1:-1], w[-1]))
        if len(sources) != 1 or len(diodes) != 1:
            raise GobiError(f"{cell}: bias {pin} is \"open\", so its fixture must hold one "
                            f"current source into {pin} and one cell diode-connected on "
                            f"it; it holds {len(sources)} and {len(diodes)}",
                            path=conf["path"], line=line)
        (src_row, feed, amps), (x_row, nodes, ref_cell) = sources[0], diodes[0]
        if feed != pins["power"][0] and feed not in supplies:
            raise GobiError(f"{cell}: fixture line {src_row!r}: the reference current "
                            f"comes from {feed}, which is neither {pins['power'][0]} nor "
                            f"a supply of the fixture's own (a V source from it to 0)",
                            path=conf["path"], line=line)
        netlist = Path(extracted) / f"{ref_cell}.spice"
        ports = _subckt_ports(netlist, ref_cell)
        if len(ports) != len(nodes):
            raise GobiError(f"{cell}: fixture line {x_row!r}: {len(nodes)} nodes, but "
                            f"{ref_cell} has {len(ports)} ports", path=conf["path"],
                            line=line)
        out[pin] = {"current": amps, "cell": ref_cell, "nodes": nodes, "feed": feed,
                    "netlist": str(netlist), "lines": [src_row, x_row]}
    return out


# --- cells ------------------------------------------------------------------------------

def _recipe(cell, root, recipe=None):
    """cells/CELL/layout.py under root, or the recipe file `recipe`."""
    from gobi_slice.build import load_recipe
    if recipe is None:
        recipe = Path(root) / "cells" / cell / "layout.py"
    return load_recipe(cell, recipe)


def recipe_timing(cell, root=".", recipe=None):
    """The recipe's own TIMING ({} if it has none): longer settling windows or a wider
    search bracket for a slow cell. Its keys are DEFAULT_TIMING's and
    gobi_slice.latch_arcs.LATCH_TIMING's; a caller's `timing` still overrides them."""
    from gobi_slice.ff_arcs import FF_TIMING
    from gobi_slice.latch_arcs import LATCH_TIMING
    own = getattr(_recipe(cell, root, recipe), "TIMING", {})
    if not isinstance(own, dict):
        raise GobiError(f"{cell}: TIMING in its recipe is a {type(own).__name__}, not a dict")
    unknown = [k for k in own
               if k not in DEFAULT_TIMING and k not in LATCH_TIMING and k not in FF_TIMING]
    if unknown:
        raise GobiError(f"{cell}: TIMING in its recipe has unknown keys {unknown}")
    return dict(own)


def cell_pins(cell, root=".", recipe=None):
    """The cell's pins from cells/CELL/layout.py (or the recipe file `recipe`): a dict
    of lists {signal_inputs, pairs, bias, outputs, power, ground, order}, its FUNCTIONS
    and its LATCH (checked; None for a cell without one)."""
    from gobi_slice.liberty import check_flop, check_latch, source_line
    mod = _recipe(cell, root, recipe)
    pins = dict(mod.PINS)
    out = {"signal_inputs": [], "pairs": [], "bias": [], "outputs": [], "power": [],
           "ground": [], "order": list(pins)}
    for name, p in pins.items():
        d, use = p.get("direction", "").upper(), p.get("use", "").upper()
        if use == "POWER":
            out["power"].append(name)
        elif use == "GROUND":
            out["ground"].append(name)
        elif use == "BIAS":
            out["bias"].append(name)
        elif d == "INPUT":
            out["signal_inputs"].append(name)
        elif d == "OUTPUT":
            out["outputs"].append(name)
        else:
            raise GobiError(f"{cell}: pin {name}: direction {d!r}, use {use!r} is not "
                            f"one the characteriser knows")
    if len(out["power"]) != 1 or len(out["ground"]) != 1:
        raise GobiError(f"{cell}: needs one POWER and one GROUND pin, has "
                        f"{out['power']} and {out['ground']}")
    ins = out["signal_inputs"]
    for name in ins:
        if name + "_N" in ins:
            out["pairs"].append((name, name + "_N"))
        elif not (name.endswith("_N") and name[:-2] in ins):
            out["pairs"].append((name, None))
    out["functions"] = dict(getattr(mod, "FUNCTIONS", {}) or {})
    source = getattr(mod, "__file__", None)
    try:
        out["latch"] = check_latch(cell, getattr(mod, "LATCH", None), ins, pins)
        if out["latch"] and not out["functions"]:
            raise GobiError(f"cell {cell}: a latch whose outputs have no FUNCTIONS")
    except GobiError as e:
        raise GobiError(str(e), path=source,
                        line=source and source_line(source, "LATCH")) from None
    try:
        out["flop"] = check_flop(cell, getattr(mod, "FLOP", None), ins, pins)
        if out["flop"] and out["latch"]:
            raise GobiError(f"cell {cell}: both a LATCH and a FLOP")
        if out["flop"] and not out["functions"]:
            raise GobiError(f"cell {cell}: a flop whose outputs have no FUNCTIONS")
    except GobiError as e:
        raise GobiError(str(e), path=source,
                        line=source and source_line(source, "FLOP")) from None
    return out


def legal_states(pins):
    """The legal input states: every pair high or low (its complement the other way).
    A list of dicts pin -> 'high' | 'low'; one empty state for a cell without inputs."""
    states = []
    for combo in itertools.product(("high", "low"), repeat=len(pins["pairs"])):
        st = {}
        for (p, q), lvl in zip(pins["pairs"], combo):
            st[p] = lvl
            if q:
                st[q] = "low" if lvl == "high" else "high"
        states.append(st)
    return states


def _state_name(state):
    return ",".join(f"{p}={v}" for p, v in state.items()) or "only"


def _subckt_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise GobiError(f"no extracted netlist of {cell} (run `signoff extract "
                        f"signoff/gobi.toml {cell}`)", path=str(path))
    lines = path.read_text(errors="replace").splitlines()
    for no, text in enumerate(lines, 1):
        words = text.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[no:]:
                if more.lstrip().startswith("+"):
                    ports += more.lstrip()[1:].split()
                else:
                    break
            ports = [w for w in ports if "=" not in w]
            if not ports:
                raise GobiError(f".subckt {cell} has no ports", path=str(path), line=no)
            return ports
    raise GobiError(f"no `.subckt {cell}` line", path=str(path))


def _sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# --- ngspice ----------------------------------------------------------------------------

def _num(x):
    return format(float(x), ".12g")


def _z(x):
    """x with -0.0 written as 0.0."""
    return x + 0.0


def read_figures(text, names, where=None):
    """The `gobi_NAME = number` lines of an ngspice output as {NAME: float}.

    Every name in `names` must be printed once, as a number. An `Error` line, a
    `gobi_` line that does not read, a name printed twice or not at all raises GobiError
    naming `where` (the run's log).
    """
    got, errors = {}, []
    for no, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if re.match(r"^error\b", s, re.I) or "simulation interrupted" in s.lower():
            errors.append(f"line {no}: {s}")
            continue
        if not s.lower().startswith("gobi_"):
            continue
        m = _FIGURE.match(s)
        if not m:
            raise GobiError(f"unparsed figure line: {s!r}", path=where, line=no)
        try:
            value = float(m.group(2))
        except ValueError:
            raise GobiError(f"figure {m.group(1)}: {m.group(2)!r} is no number",
                            path=where, line=no) from None
        if m.group(1) in got:
            raise GobiError(f"figure {m.group(1)} printed twice", path=where, line=no)
        got[m.group(1)] = value
    if errors:
        raise GobiError("ngspice reported an error: " + "; ".join(errors[:5]), path=where)
    missing = [n for n in names if n not in got]
    if missing:
        raise GobiError(f"ngspice printed nothing for {', '.join(missing)}", path=where)
    return got


def run_ngspice(deck_text, run_dir, names):
    """Run one deck in a fresh `run_dir` (deck.sp, the kit's .spiceinit, ngspice.log)
    and return (figures, info): figures as read_figures, info with the run folder, the
    command and the run's CPU time (user + system of the ngspice process, in s)."""
    if shutil.which("ngspice") is None:
        raise GobiError("ngspice is not on PATH")
    spiceinit = _kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise GobiError("the kit's .spiceinit is not there", path=str(spiceinit))
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    (run_dir / "deck.sp").write_text(deck_text)
    cmd = ["ngspice", "-b", "deck.sp"]
    env = dict(os.environ, PDK=KIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        run = subprocess.run(cmd, cwd=run_dir, env=env, capture_output=True, text=True,
                             timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise GobiError(f"ngspice ran past {NGSPICE_TIMEOUT_S} s and was stopped",
                        path=str(run_dir / "deck.sp")) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = run_dir / "ngspice.log"
    log.write_text(run.stdout + "\n--- stderr ---\n" + run.stderr)
    if run.returncode != 0:
        raise GobiError(f"ngspice exited with {run.returncode}", path=str(log))
    figures = read_figures(run.stdout + "\n" + run.stderr, names, where=str(log))
    info = {"run_dir": str(run_dir), "command": cmd, "env": {"PDK": KIT},
            "cpu_s": round(cpu, 3)}
    return figures, info


# --- benches ----------------------------------------------------------------------------

class _Bench:
    """One cell at one corner: netlists, pins and the deck's lines.

    `config` is the signoff configuration to read levels, bias and fixture from
    (default ROOT/signoff/gobi.toml), `recipe` a layout.py to read PINS, FUNCTIONS and
    LATCH from (default cells/CELL/layout.py; with it, the cell need not be one of
    gobi_slice.build.CELLS), `extracted` the folder of the replica's and the reference
    cells' netlists (default ROOT/build/extracted)."""

    def __init__(self, cell, corner, root=".", levels=None, timing=None, netlist=None,
                 char_dir=None, config=None, recipe=None, extracted=None):
        from gobi_slice.build import CELLS
        if cell not in CELLS and recipe is None:
            raise GobiError(f"cell {cell!r} is not one of gobi_slice.build.CELLS {CELLS}")
        self.root = Path(root)
        self.cell = cell
        self.corner = corner_setup(corner, root)
        self.pins = cell_pins(cell, root, recipe)
        caller = dict(levels or {})
        for k, v in caller.items():
            if k not in DEFAULT_LEVELS and k not in self.pins["signal_inputs"]:
                raise GobiError(f"unknown level {k!r} (known: "
                                f"{', '.join(DEFAULT_LEVELS)}, or a signal input of "
                                f"{cell}: {', '.join(self.pins['signal_inputs'])})")
        conf = cell_config(cell, self.pins, root, config)
        self.conf = conf
        self.pin_levels = input_levels(cell, self.pins, conf, caller)
        self.levels = dict(DEFAULT_LEVELS, **{k: v for k, v in caller.items()
                                              if k in DEFAULT_LEVELS})
        ext = Path(extracted) if extracted else self.root / "build" / "extracted"
        self.bias = bias_setup(cell, self.pins, conf, ext, caller)
        if "VB_EF" in self.bias and "volts" in self.bias["VB_EF"]:
            self.levels["vb_ef"] = self.bias["VB_EF"]["volts"]
        self.refs = {p: r for p, r in self.bias.items() if "current" in r}
        from_conf = conf["levels"] or conf["bias"]
        self.levels_from = ("defaults" + (f", {conf['path']}" if from_conf else "")
                            + (", the caller" if levels else ""))
        self.timing = dict(DEFAULT_TIMING)
        self.timing.update({k: v for k, v in recipe_timing(cell, root, recipe).items()
                            if k in DEFAULT_TIMING})
        self.timing.update(timing or {})
        for k in self.timing:
            if k not in DEFAULT_TIMING:
                raise GobiError(f"unknown timing {k!r} (known: "
                                f"{', '.join(DEFAULT_TIMING)})")
        self.netlist = Path(netlist) if netlist else ext / f"{cell}.spice"
        self.replica = self.netlist if cell == REPLICA else ext / f"{REPLICA}.spice"
        self.ports = _subckt_ports(self.netlist, cell)
        _subckt_ports(self.replica, REPLICA)
        if sorted(self.ports) != sorted(self.pins["order"]):
            raise GobiError(f"{cell}: the netlist's ports {self.ports} are not the "
                            f"recipe's PINS {self.pins['order']}", path=str(self.netlist))
        self.logic = bool(self.pins["functions"])
        self.vcc, self.vee = self.pins["power"][0], self.pins["ground"][0]
        self.char_dir = Path(char_dir) if char_dir else self.root / "build" / "char"
        self.corner_dir = self.char_dir / self.corner["name"]

    # levels
    def level(self, pin, lvl):
        vdd = self.corner["vdd"]
        return vdd + self.pin_levels[pin][1 if lvl == "high" else 0]

    # deck pieces
    @staticmethod
    def net(pin):
        return "p_" + pin.lower()

    @staticmethod
    def src(pin):
        return "v" + pin.lower()

    @staticmethod
    def ref_net(pin):
        return "r_" + pin.lower()

    def referenced(self, pin):
        """Whether the bias pin hangs on a reference (VB always; VB_EF from a fixture)."""
        return pin == "VB" or pin in self.refs

    def head(self, what):
        c = self.corner
        lines = [f"* generated by {MODULE}: {self.cell}, {what}, corner {c['name']} "
                 f"({c['vdd']} V, {c['temp']} C)",
                 f"* netlists: {self.netlist} and {self.replica} (bias reference)"]
        lines += c["models"]
        lines += [".option seed=1", f".temp {c['temp']}", f".param vdd={c['vdd']}",
                  f".include {self.replica.resolve()}"]
        if self.netlist != self.replica:
            lines.append(f".include {self.netlist.resolve()}")
        seen = {self.netlist.resolve(), self.replica.resolve()}
        for r in self.refs.values():
            path = Path(r["netlist"]).resolve()
            if path not in seen:
                seen.add(path)
                lines.append(f".include {path}")
        return lines

    def supplies(self, driven=None):
        """VCC, VEE, the bias references and the DUT instance. `driven` {pin: line}
        replaces a referenced bias pin's hookup to its reference (a driven source)."""
        driven = driven or {}
        v = self.levels
        lines = [f"V{self.vcc.lower()} {self.net(self.vcc)} 0 {{vdd}}",
                 f"V{self.vee.lower()} {self.net(self.vee)} 0 0",
                 "* bias reference: Iref into a diode-connected gobi_tail_1, own VCC",
                 "Vccref ccref 0 {vdd}",
                 f"Iref ccref vbref {_num(v['iref'])}",
                 f"Xref vbref vbref vbefref ccref 0 {REPLICA}",
                 "Vbefref vbefref 0 0"]
        for b in self.pins["bias"]:
            if b == "VB":
                lines.append(driven.get(b) or f"Vvb vbref {self.net(b)} 0")
        for pin, r in self.refs.items():
            # the reference's supply (VCC, or the fixture's own, such as REF) is ccref
            names = {self.vcc: "ccref", r.get("feed", self.vcc): "ccref", self.vee: "0",
                     "VB": "vbref", pin: self.ref_net(pin)}
            nodes = " ".join(names.get(n, "r_" + n.lower()) for n in r["nodes"])
            lines += [f"* {pin} reference: {_num(r['current'])} A into a diode-connected "
                      f"{r['cell']}, own VCC (fixture: {' / '.join(r['lines'])})",
                      f"Iref_{pin.lower()} ccref {self.ref_net(pin)} {_num(r['current'])}",
                      f"Xref_{pin.lower()} {nodes} {r['cell']}",
                      driven.get(pin) or f"{self.src(pin)} {self.ref_net(pin)} "
                                         f"{self.net(pin)} 0"]
        dut = " ".join(self.net(p) for p in self.ports)
        lines.append(f"Xdut {dut} {self.cell}")
        return lines

    def bias_static(self, skip=()):
        """Bias pins on a fixed voltage (VB_EF unless it has a reference) on their own
        source."""
        return [f"{self.src(b)} {self.net(b)} 0 {_num(self.bias_value(b))}"
                for b in self.pins["bias"] if not self.referenced(b) and b not in skip]

    def bias_value(self, pin):
        """The value of a bias pin on a fixed voltage."""
        if pin == "VB_EF" and pin not in self.refs:
            return self.levels["vb_ef"]
        raise GobiError(f"{self.cell}: bias pin {pin} has no fixed voltage")

    def bias_node(self, pin):
        """The node whose voltage is a referenced bias pin's operating value."""
        return "vbref" if pin == "VB" else self.ref_net(pin)

    def held_outputs(self):
        if self.logic:
            return []
        return [f"{self.src(o)} {self.net(o)} 0 {_num(self.levels['held_output'])}"
                for o in self.pins["outputs"]]

    def dc_inputs(self, state, skip=()):
        """Signal inputs on DC sources whose value is a .param (for alterparam)."""
        lines = []
        for p in self.pins["signal_inputs"]:
            if p in skip:
                continue
            lines.append(f".param s_{p.lower()}={_num(self.level(p, state[p]))}")
            lines.append(f"{self.src(p)} {self.net(p)} 0 {{s_{p.lower()}}}")
        return lines

    def pin_current(self, pin):
        """A control-block expression of the current into the DUT's pin."""
        if pin in self.pins["bias"] and self.referenced(pin):
            return f"i({self.src(pin)})"
        return f"-i({self.src(pin)})"

    def pin_voltage(self, pin):
        return "v(vbref)" if pin == "VB" else f"v({self.net(pin)})"

    def driven_pins(self):
        """Pins whose sources feed only the DUT (all but VCC, VEE and open outputs)."""
        pins = list(self.pins["signal_inputs"]) + list(self.pins["bias"])
        if not self.logic:
            pins += self.pins["outputs"]
        return pins

    def base_state(self):
        """The legal state the capacitance runs start from: the first one, or for a
        latch the first one in which it is open (tracking)."""
        states = legal_states(self.pins)
        latch, flop = self.pins.get("latch"), self.pins.get("flop")
        if not latch and not flop:
            return states[0]
        from gobi_slice.liberty import evaluate, parse_function
        en = parse_function(latch["enable"] if latch else flop["clocked_on"])
        # a flop's input latch (the master) is open while its clock is low
        want = 1 if latch else 0
        for st in states:
            if evaluate(en, {p: int(v == "high") for p, v in st.items()}) == want:
                return st
        raise GobiError(f"{self.cell}: no legal input state opens the latch "
                        f"(enable {latch['enable']!r})")

    def deck(self, what, body, control):
        return "\n".join(self.head(what) + body + [".control", "set num_threads=1",
                                                    "set numdgt=12"] + control
                         + [".endc", ".end", ""])

    def run_dir(self, name):
        return self.corner_dir / "runs" / self.cell / name

    def header(self):
        return {"generated_by": f"{MODULE} (generated file: rebuild it, do not edit)",
                "cell": self.cell, "corner": self.corner["name"],
                "vdd": self.corner["vdd"], "temp": self.corner["temp"],
                "models": self.corner["models"],
                "netlist": str(self.netlist), "netlist_sha256": _sha256(self.netlist),
                "replica_netlist": str(self.replica),
                "replica_sha256": _sha256(self.replica),
                "levels": self.levels, "levels_from": self.levels_from,
                "pin_levels": self.pin_levels,
                "references": {p: dict(r, sha256=_sha256(r["netlist"]))
                               for p, r in self.refs.items()},
                "timing": self.timing}


# --- records ----------------------------------------------------------------------------

_HEADER_KEYS = ("cell", "corner", "vdd", "temp", "models", "netlist_sha256",
                "replica_sha256", "levels", "pin_levels", "references", "timing")


def _record(bench, section, key, record):
    """Merge one measurement into CORNER/CELL.json under `section` (and `key`)."""
    bench.corner_dir.mkdir(parents=True, exist_ok=True)
    path = bench.corner_dir / f"{bench.cell}.json"
    lock = bench.corner_dir / f".{bench.cell}.json.lock"
    with open(lock, "a") as lf:
        fcntl.flock(lf, fcntl.LOCK_EX)
        head = bench.header()
        data = None
        if path.is_file():
            try:
                data = json.loads(path.read_text())
            except json.JSONDecodeError:
                data = None
            if data is not None and any(data.get(k) != head[k] for k in _HEADER_KEYS):
                data = None        # measured on another netlist, models or levels
        if data is None:
            data = dict(head, static_power=None, pins={}, timing_arcs=None)
        data.update({k: head[k] for k in head})
        if key is None:
            data[section] = record
        else:
            data[section][key] = record
        atomic_write(path, json.dumps(data, indent=1, sort_keys=True) + "\n")
    return path


# --- measurements -----------------------------------------------------------------------

def static_power(cell, corner, root=".", levels=None, netlist=None, char_dir=None,
                 config=None, recipe=None, extracted=None, timing=None):
    """Static power of `cell` at `corner` for each legal input state, in uW.

    A cell without a latch: one ngspice run, one operating point per state. A latch:
    one transient through its states (see _latch_static_power). The figure per state
    is vdd x I(VCC pin); leakage_uw, which Liberty's cell_leakage_power gets, is the
    mean over the states. Returns the record written to CORNER/CELL.json.
    """
    b = _Bench(cell, corner, root, levels, timing, netlist, char_dir, config, recipe,
               extracted)
    if b.pins.get("latch") or b.pins.get("flop"):
        return _latch_static_power(b)
    states = legal_states(b.pins)
    body = b.supplies() + b.bias_static() + b.held_outputs() + b.dc_inputs(states[0])
    control, names = [], []
    pins = b.driven_pins()
    for k, st in enumerate(states):
        if k:
            for p, lvl in st.items():
                control.append(f"alterparam s_{p.lower()} = {_num(b.level(p, lvl))}")
            control.append("reset")
        control.append("op")
        lets = [(f"s{k}_i_vcc", f"-i(v{b.vcc.lower()})")]
        for p in pins:
            lets.append((f"s{k}_i_{p.lower()}", b.pin_current(p)))
            lets.append((f"s{k}_v_{p.lower()}", b.pin_voltage(p)))
        for name, expr in lets:
            control += [f"let gobi_{name} = {expr}", f"print gobi_{name}"]
            names.append(name)
    deck = b.deck("static power, one op per legal state", body, control)
    fig, info = run_ngspice(deck, b.run_dir("static_power"), names)
    vdd = b.corner["vdd"]
    out = []
    for k, st in enumerate(states):
        i_vcc = fig[f"s{k}_i_vcc"]
        pin_p = {p: _z(fig[f"s{k}_v_{p.lower()}"] * fig[f"s{k}_i_{p.lower()}"] * 1e6)
                 for p in pins}
        out.append({"state": _state_name(st), "inputs": st,
                    "i_vcc_ua": _z(i_vcc * 1e6), "power_uw": _z(vdd * i_vcc * 1e6),
                    "pin_power_uw": pin_p,
                    "pin_current_ua": {p: _z(fig[f"s{k}_i_{p.lower()}"] * 1e6)
                                       for p in pins},
                    "vb_v": fig.get(f"s{k}_v_vb")})
    leak = _z(sum(s["power_uw"] for s in out) / len(out))
    record = {"what": "vdd x I(VCC) at DC per legal input state; bias reference and "
                      "pin powers not counted",
              "states": out,
              "leakage_uw": leak,       # mean over the legal states: cell_leakage_power
              "runs": [info]}
    _record(b, "static_power", None, record)
    return record


def latch_phases(pins):
    """The phases of a latch's static-power transient: a list of
    (inputs {pin: 'high' | 'low'}, stored 0 | 1, open True | False).

    For each stored value s (1, then 0): tracking with data s (open), then holding with
    data s, then holding with the data turned over, so that every held state (clock
    closed x data level x stored value) is reached by the transient from the tracking
    phase that stored its value. The cell's signal inputs must be the latch's enable
    pair and data pair."""
    from gobi_slice.liberty import evaluate, function_names, parse_function
    latch = pins["latch"]
    en, da = parse_function(latch["enable"]), parse_function(latch["data_in"])
    names = function_names(en) | function_names(da)
    used = [pr for pr in pins["pairs"] if pr[0] in names or pr[1] in names]
    if len(pins["pairs"]) != 2 or len(used) != 2 \
            or function_names(en) & function_names(da):
        raise GobiError(f"the characteriser takes a latch whose inputs are one enable "
                        f"pair and one data pair; this one has pairs {pins['pairs']}, "
                        f"enable {latch['enable']!r}, data_in {latch['data_in']!r}")
    table = {}
    for st in legal_states(pins):
        lv = {p: int(v == "high") for p, v in st.items()}
        table[(evaluate(en, lv), evaluate(da, lv))] = st
    if len(table) != 4:
        raise GobiError(f"enable {latch['enable']!r} and data_in {latch['data_in']!r} do "
                        f"not take all four values over the legal states")
    phases = []
    for s in (1, 0):
        phases += [(table[(1, s)], s, True), (table[(0, s)], s, False),
                   (table[(0, 1 - s)], s, False)]
    return phases


def flop_phases(pins):
    """The phases of a flop's static-power transient: a list of (inputs {pin: 'high' |
    'low'}, stored 0 | 1 | None, clock high True | False, measured True | False).

    Two unmeasured phases first (clock low with data 1, then the clock edge that stores
    it), then a path through all eight states (clock x data x stored value) that moves
    one pair a phase. A stored value changes only on a clock rise, to the data."""
    from gobi_slice.liberty import evaluate, function_names, parse_function
    flop = pins["flop"]
    ck, da = parse_function(flop["clocked_on"]), parse_function(flop["next_state"])
    names = function_names(ck) | function_names(da)
    used = [pr for pr in pins["pairs"] if pr[0] in names or pr[1] in names]
    if len(pins["pairs"]) != 2 or len(used) != 2 \
            or function_names(ck) & function_names(da):
        raise GobiError(f"the characteriser takes a flop whose inputs are one clock pair "
                        f"and one data pair; this one has pairs {pins['pairs']}, "
                        f"clocked_on {flop['clocked_on']!r}, next_state "
                        f"{flop['next_state']!r}")
    table = {}
    for st in legal_states(pins):
        lv = {p: int(v == "high") for p, v in st.items()}
        table[(evaluate(ck, lv), evaluate(da, lv))] = st
    if len(table) != 4:
        raise GobiError(f"clocked_on {flop['clocked_on']!r} and next_state "
                        f"{flop['next_state']!r} do not take all four values over the "
                        f"legal states")
    path = [(0, 1, None, False), (1, 1, 1, False),
            (0, 1, 1, True), (1, 1, 1, True), (1, 0, 1, True), (0, 0, 1, True),
            (1, 0, 0, True), (1, 1, 0, True), (0, 1, 0, True), (0, 0, 0, True)]
    return [(table[(c, d)], q, bool(c), m) for c, d, q, m in path]


def _latch_static_power(b):
    """Static power of a latch or a flop: one transient through latch_phases (a flop:
    flop_phases, whose unmeasured phases are run and not taken), each phase settled
    for static_window after its inputs' ramp; the figures are taken at the phase's end
    (less a twentieth of the window), and I(VCC) a quarter window before that must
    agree within static_tol (else the phase did not settle). At the same point the
    output pairs must show the stored value with at least MIN_SWING_V between them."""
    from gobi_slice.liberty import evaluate, latch_values, parse_function
    t = b.timing
    flop = b.pins.get("flop")
    if flop:
        phases = flop_phases(b.pins)
    else:
        phases = [(st, q, is_open, True) for st, q, is_open in latch_phases(b.pins)]
    tr, w = t["ramp"], t["static_window"]
    starts = [k * (tr + w) for k in range(len(phases))]
    ends = [s + tr + w for s in starts]
    meas_at = [e - w / 20 for e in ends]
    before = [m - w / 4 for m in meas_at]
    t1 = ends[-1]
    body = b.supplies() + b.bias_static() + b.held_outputs()
    for p in b.pins["signal_inputs"]:
        pts = [(0.0, b.level(p, phases[0][0][p]))]
        for k in range(1, len(phases)):
            pts += [(starts[k], b.level(p, phases[k - 1][0][p])),
                    (starts[k] + tr, b.level(p, phases[k][0][p]))]
        body.append(f"{b.src(p)} {b.net(p)} 0 pwl(" +
                    " ".join(f"{_num(x)} {_num(y)}" for x, y in pts) + ")")
    pins = b.driven_pins()
    outs = b.pins["outputs"]
    control, names = [_tran(t, t1)], []

    def find(name, expr, at):
        control.extend([f"meas tran m_{name} find {expr} at={_num(at)}",
                        f"let gobi_{name} = m_{name}", f"print gobi_{name}"])
        names.append(name)

    for k in range(len(phases)):
        if not phases[k][3]:
            continue
        find(f"s{k}_i_vcc", f"i(v{b.vcc.lower()})", meas_at[k])
        find(f"s{k}_i_vcc0", f"i(v{b.vcc.lower()})", before[k])
        for p in pins:
            find(f"s{k}_i_{p.lower()}", f"i({b.src(p)})", meas_at[k])
            find(f"s{k}_v_{p.lower()}", b.pin_voltage(p), meas_at[k])
        for o in outs:
            find(f"s{k}_v_{o.lower()}", f"v({b.net(o)})", meas_at[k])
    what = ("static power of a flop: one transient through its clock, data and stored "
            "states" if flop else "static power of a latch: one transient through its "
            "tracking and held states")
    deck = b.deck(what, body, control)
    fig, info = run_ngspice(deck, b.run_dir("static_power"), names)
    vdd = b.corner["vdd"]
    latch = flop or b.pins["latch"]
    funcs = {o: parse_function(f) for o, f in b.pins["functions"].items()}
    sign = {p: (-1 if b.pin_current(p).startswith("-") else 1) for p in pins}
    out = []
    for k, (st, stored, is_open, measured) in enumerate(phases):
        if not measured:
            continue
        i_vcc, i_vcc0 = -fig[f"s{k}_i_vcc"], -fig[f"s{k}_i_vcc0"]
        name = _state_name(st) + f",{latch['state'][0]}={stored}"
        if abs(i_vcc - i_vcc0) > max(t["static_tol"] * abs(i_vcc), 1e-9):
            raise GobiError(f"{b.cell}: static power, state {name}: not settled: I(VCC) "
                            f"is {i_vcc * 1e6:.6g} uA at {meas_at[k] * 1e12:.6g} ps and "
                            f"{i_vcc0 * 1e6:.6g} uA {w / 4 * 1e12:.4g} ps before (limit "
                            f"{t['static_tol'] * 100:g}%)", path=info["run_dir"])
        lv = {p: int(v == "high") for p, v in st.items()}
        lv.update(latch_values(latch, stored))
        vout = {o: fig[f"s{k}_v_{o.lower()}"] for o in outs}
        for o in outs:
            if o + "_N" not in outs or o not in funcs or o + "_N" not in funcs:
                continue
            want = evaluate(funcs[o], lv) - evaluate(funcs[o + "_N"], lv)
            diff = vout[o] - vout[o + "_N"]
            if want == 0 or diff * want < MIN_SWING_V:
                kind = "flop" if flop else "latch"
                did = ("store" if flop and is_open else "keep" if flop else
                       "track" if is_open else "hold")
                raise GobiError(f"{b.cell}: static power, state {name}: {o} - {o}_N is "
                                f"{diff * 1e3:.4g} mV, but the {kind} stores {stored} "
                                f"(function {b.pins['functions'][o]!r}); it did not "
                                f"{did} (at least "
                                f"{MIN_SWING_V * 1e3:g} mV of the right sign)",
                                path=info["run_dir"])
        cur = {p: _z(sign[p] * fig[f"s{k}_i_{p.lower()}"]) for p in pins}
        out.append({"state": name, "inputs": st, "stored": stored,
                    "phase": (("clock high" if is_open else "clock low") if flop else
                              "tracking" if is_open else "holding"),
                    "at_ps": meas_at[k] * 1e12,
                    "i_vcc_ua": _z(i_vcc * 1e6), "power_uw": _z(vdd * i_vcc * 1e6),
                    "i_vcc_ua_quarter_window_before": _z(i_vcc0 * 1e6),
                    "pin_power_uw": {p: _z(fig[f"s{k}_v_{p.lower()}"] * cur[p] * 1e6)
                                     for p in pins},
                    "pin_current_ua": {p: _z(cur[p] * 1e6) for p in pins},
                    "pin_v": {p: fig[f"s{k}_v_{p.lower()}"] for p in pins},
                    "outputs_v": vout,
                    "vb_v": fig.get(f"s{k}_v_vb")})
    leak = _z(sum(s["power_uw"] for s in out) / len(out))
    said = ("vdd x I(VCC) per state of the flop (clock x data x stored value), all "
            "reached by one transient that moves one input pair a phase, each taken after "
            if flop else
            "vdd x I(VCC) per state of the latch (clock x data, and for the held states "
            "the stored value), each reached by one transient from the tracking phase "
            "that stored it and taken after ")
    record = {"what": said + f"{_num(w * 1e12)} ps; bias reference and pin powers not "
                             f"counted",
              "states": out,
              "leakage_uw": leak,       # mean over the states: cell_leakage_power
              "runs": [info]}
    _record(b, "static_power", None, record)
    return record


def _tran(t, t1):
    """The tran line: ten print steps past the window's end t1, so that a `find ...
    at=t1` lies inside the run; the time step is at most max_step."""
    return f"tran {_num(t['step'])} {_num(t1 + 10 * t['step'])} 0 {_num(t['max_step'])}"


def _window_control(src_expr, name, t0, t1):
    """meas lines: the charge of a source's branch current from t0 to t1, and the
    current at t1."""
    return [f"meas tran m_q_{name} integ {src_expr} from={_num(t0)} to={_num(t1)}",
            f"meas tran m_ie_{name} find {src_expr} at={_num(t1)}",
            f"let gobi_q_{name} = m_q_{name}", f"print gobi_q_{name}",
            f"let gobi_ie_{name} = m_ie_{name}", f"print gobi_ie_{name}"]


def _charge_figure(q_branch, i_start, i_end, ie_branch, dv, ramp, window, max_res, what):
    """C from the branch charge: Q = -(q - DC charge), C = Q / dV; all in SI units.
    i_start / i_end are the DC branch currents at the start and end levels."""
    q_dc = i_start * ramp / 2 + i_end * (window - ramp / 2)
    q = -(q_branch - q_dc)
    c = q / dv
    residual = abs(ie_branch - i_end) * window
    if c <= 0:
        raise GobiError(f"{what}: charge {q:.4g} C over {dv:.4g} V gives no positive "
                        f"capacitance")
    if residual > max_res * abs(q):
        raise GobiError(f"{what}: not settled: the current at the window's end "
                        f"({(ie_branch - i_end) * 1e9:.4g} nA above DC) times the window "
                        f"is {residual / abs(q) * 100:.3g}% of the charge (limit "
                        f"{max_res * 100:g}%)")
    return {"capacitance_ff": c * 1e15, "capacitance_pf": c * 1e12,
            "charge_fc": q * 1e15, "dc_charge_fc": _z(-q_dc * 1e15), "dv_v": dv,
            "residual_fc": residual * 1e15,
            "window_ps": window * 1e12, "ramp_ps": ramp * 1e12}


def _signal_capacitance(b, pin):
    pair = next(((p, q) for p, q in b.pins["pairs"] if pin in (p, q)), None)
    p, q = (pin, None) if pair is None else ((pin, pair[1]) if pin == pair[0]
                                             else (pin, pair[0]))
    t = b.timing
    ta, tr, w = t["hold"], t["ramp"], t["settle"]
    tb = ta + tr + w
    t1 = tb + tr + w
    state_hi = dict(b.base_state())
    state_hi[p] = "high"
    if q:
        state_hi[q] = "low"
    state_lo = {k: ("low" if v == "high" else "high") if k in (p, q) else v
                for k, v in state_hi.items()}
    moving = [x for x in (p, q) if x]
    lines = []
    for x in moving:
        a, z = b.level(x, state_hi[x]), b.level(x, state_lo[x])
        lines += [f".param s_{x.lower()}={_num(a)}",
                  f"{b.src(x)} {b.net(x)} 0 pwl(0 {{s_{x.lower()}}} {_num(ta)} "
                  f"{{s_{x.lower()}}} {_num(ta + tr)} {_num(z)} {_num(tb)} {_num(z)} "
                  f"{_num(tb + tr)} {_num(a)})"]
    st0 = {k: v for k, v in state_hi.items() if k not in moving}
    body = (b.supplies() + b.bias_static() + b.held_outputs()
            + b.dc_inputs(dict(st0, **{x: state_hi[x] for x in moving}), skip=moving)
            + lines)
    control, names = [], []
    # DC currents at the measured edge's two states (op uses each pwl's t=0 value)
    for tag, st in (("lo", state_lo), ("hi", state_hi)):
        for x in moving:
            control.append(f"alterparam s_{x.lower()} = {_num(b.level(x, st[x]))}")
        control += ["reset", "op"]
        for x in moving:
            n = f"i{tag}_{x.lower()}"
            control += [f"let gobi_{n} = i({b.src(x)})", f"print gobi_{n}"]
            names.append(n)
    for x in moving:
        control.append(f"alterparam s_{x.lower()} = {_num(b.level(x, state_hi[x]))}")
    control += ["reset", _tran(t, t1)]
    for x in moving:
        control += _window_control(f"i({b.src(x)})", x.lower(), tb, t1)
        names += [f"q_{x.lower()}", f"ie_{x.lower()}"]
    what = (f"{p} falls then rises" + (f", {q} the complement" if q else "")
            + f"; measured edge: {p} low -> high at {tb * 1e12:.4g} ps")
    deck = b.deck(f"pin capacitance of {'/'.join(moving)}: {what}", body, control)
    fig, info = run_ngspice(deck, b.run_dir(f"pin_{p}"), names)
    out = {}
    for x in moving:
        lx = x.lower()
        dv = b.level(x, state_hi[x]) - b.level(x, state_lo[x])
        fx = _charge_figure(fig[f"q_{lx}"], fig[f"ilo_{lx}"], fig[f"ihi_{lx}"],
                            fig[f"ie_{lx}"], dv, tr, t1 - tb, t["max_residual"],
                            f"{b.cell} pin {x}")
        fx.update({"method": "charge over swing, " + what,
                   "from_v": b.level(x, state_lo[x]), "to_v": b.level(x, state_hi[x]),
                   "outputs": "open" if b.logic else "held",
                   "runs": [info]})
        out[x] = fx
        _record(b, "pins", x, fx)
    return out


def _bias_capacitance(b, pin):
    t = b.timing
    step = b.levels["bias_step"]
    state = b.base_state()
    runs = []
    body_common = b.held_outputs() + b.dc_inputs(state)
    ref = b.referenced(pin)
    if ref:
        control = ["op", f"let gobi_vb0 = v({b.bias_node(pin)})", "print gobi_vb0"]
        deck = b.deck(f"{pin} operating value from the bias reference",
                      b.supplies() + b.bias_static() + body_common, control)
        fig, info = run_ngspice(deck, b.run_dir(f"pin_{pin}.op"), ["vb0"])
        runs.append(info)
        v0 = fig["vb0"]
    else:
        v0 = b.bias_value(pin)
    ta, tr, w = t["hold"], t["bias_ramp"], t["settle"]
    t1 = ta + tr + w
    lo, hi = v0 - step, v0 + step
    src = (f"{b.src(pin)} {b.net(pin)} 0 pwl(0 {{s_b}} {_num(ta)} {{s_b}} "
           f"{_num(ta + tr)} {_num(hi)})")
    body = ([f".param s_b={_num(lo)}"]
            + b.supplies(driven={pin: src} if ref else None)
            + b.bias_static(skip=(pin,)) + ([] if ref else [src]) + body_common)
    control = [f"alterparam s_b = {_num(hi)}", "reset", "op",
               f"let gobi_ihi = i({b.src(pin)})", "print gobi_ihi",
               f"alterparam s_b = {_num(lo)}", "reset", "op",
               f"let gobi_ilo = i({b.src(pin)})", "print gobi_ilo",
               _tran(t, t1)]
    control += _window_control(f"i({b.src(pin)})", "b", ta, t1)
    what = (f"{pin} stepped {_num(lo)} -> {_num(hi)} V around its operating value "
            f"{_num(v0)} V"
            + (" (from the bias reference)" if ref else " (its source)"))
    deck = b.deck(f"pin capacitance of {pin}: {what}", body, control)
    fig, info = run_ngspice(deck, b.run_dir(f"pin_{pin}"), ["ihi", "ilo", "q_b", "ie_b"])
    runs.append(info)
    fx = _charge_figure(fig["q_b"], fig["ilo"], fig["ihi"], fig["ie_b"], hi - lo, tr,
                        t1 - ta, t["max_residual"], f"{b.cell} pin {pin}")
    fx.update({"method": "charge over swing, " + what, "operating_v": v0,
               "inputs": state, "outputs": "open" if b.logic else "held",
               "runs": runs})
    _record(b, "pins", pin, fx)
    return {pin: fx}


def pin_capacitance(cell, pin, corner, root=".", levels=None, timing=None, netlist=None,
                    char_dir=None, config=None, recipe=None, extracted=None):
    """Capacitance of an input or bias pin of `cell` at `corner`, charge over swing.

    For a signal pin with a complement both pins' figures come from the one run (each
    from its own source's charge) and both are recorded. Returns {pin: record, ...}
    with capacitance_ff / capacitance_pf and the run's details.
    """
    b = _Bench(cell, corner, root, levels, timing, netlist, char_dir, config, recipe,
               extracted)
    if pin in b.pins["signal_inputs"]:
        return _signal_capacitance(b, pin)
    if pin in b.pins["bias"]:
        return _bias_capacitance(b, pin)
    raise GobiError(f"{cell}: pin {pin} is not an input or bias pin (inputs "
                    f"{b.pins['signal_inputs']}, bias {b.pins['bias']})")


# --- a corner in a process pool ---------------------------------------------------------

def _latch_module():
    """gobi_slice.latch_arcs (the latches' tables), or a GobiError if it is not there."""
    try:
        from gobi_slice import latch_arcs
    except ImportError as e:
        raise GobiError(f"the latches' timing tables need gobi_slice.latch_arcs, which "
                        f"cannot be imported ({e})") from None
    return latch_arcs


def _tasks(cell, root):
    """The cell's tasks: (cell, kind, parameter) with kind static_power, pin, arc
    (gobi_slice.arcs: one combinational point), latch (gobi_slice.latch_arcs) or ff
    (gobi_slice.ff_arcs)."""
    from gobi_slice import arcs, ff_arcs
    pins = cell_pins(cell, root)
    tasks = [(cell, "static_power", None)]
    tasks += [(cell, "pin", p) for p, _ in pins["pairs"]]
    tasks += [(cell, "pin", p) for p in pins["bias"]]
    if pins["flop"]:
        tasks += [(cell, "ff", p) for p in ff_arcs.tasks(cell, root)]
    elif pins["latch"]:
        tasks += [(cell, "latch", p) for p in _latch_module().tasks(cell, root)]
    elif pins["functions"]:
        tasks += [(cell, "arc", p) for p in arcs.tasks(cell, root)]
    return tasks


def _run_task(task, corner, root, levels, timing, char_dir, config=None):
    """One task in a worker: returns (cell, kind, runs, cpu_s, result); result is the
    timing module's return for arc and latch tasks, else None."""
    cell, kind, param = task
    if kind == "static_power":
        rec = static_power(cell, corner, root, levels, char_dir=char_dir, config=config)
        runs = rec["runs"]
        return cell, kind, len(runs), sum(r["cpu_s"] for r in runs), None
    if kind == "pin":
        recs = pin_capacitance(cell, param, corner, root, levels, timing,
                               char_dir=char_dir, config=config)
        runs = next(iter(recs.values()))["runs"]
        return cell, kind, len(runs), sum(r["cpu_s"] for r in runs), None
    if kind == "arc":
        from gobi_slice import arcs
        res = arcs.run_task(cell, param, corner, root, levels, timing, char_dir, config)
    elif kind == "latch":
        res = _latch_module().run_task(cell, param, corner, root, levels, timing,
                                       char_dir, config)
    elif kind == "ff":
        from gobi_slice import ff_arcs
        res = ff_arcs.run_task(cell, param, corner, root, levels, timing, char_dir, config)
    else:
        raise GobiError(f"unknown task kind {kind!r}")
    return cell, kind, int(res.get("runs", 0)), float(res.get("cpu_s", 0.0)), res


def timing_entries(cell, results, root="."):
    """The cell's "timing_arcs" from its arc, latch and ff tasks' results, in a fixed
    order: gobi_slice.arcs.collect's, then gobi_slice.latch_arcs.collect's, then
    gobi_slice.ff_arcs.collect's."""
    from gobi_slice import arcs, ff_arcs
    entries = []
    comb = [r for k, r in results if k == "arc"]
    latch = [r for k, r in results if k == "latch"]
    flop = [r for k, r in results if k == "ff"]
    if comb:
        entries += arcs.collect(cell, comb, root)
    if latch:
        entries += list(_latch_module().collect(cell, latch))
    if flop:
        entries += list(ff_arcs.collect(cell, flop))
    return entries


def characterise(corner, cells=None, root=".", levels=None, timing=None, char_dir=None,
                 jobs=None, config=None):
    """Every measurement of `cells` at `corner`, in a process pool of at most
    os.cpu_count() workers (each ngspice run has one thread): static power, pin
    capacitance, and the timing tables (gobi_slice.arcs for a cell with logic and no
    latch, gobi_slice.latch_arcs for a latch), whose entries go into CORNER/CELL.json as
    "timing_arcs" once all of the cell's tasks have run. A cell's old "timing_arcs" are
    dropped first, so that a failed run leaves none. Returns {cell: {"runs": n,
    "cpu_s": s, "timing_runs": n, "timing_cpu_s": s, "timing_arcs": count}}; the first
    failing task's GobiError propagates."""
    from gobi_slice.build import CELLS
    cells = list(cells or CELLS)
    tasks = [t for c in cells for t in _tasks(c, root)]
    benches = {c: _Bench(c, corner, root, levels, timing, None, char_dir, config)
               for c in cells}
    for c, b in benches.items():
        _record(b, "timing_arcs", None, None)
    width = max(1, min(len(tasks), os.cpu_count() or 1, jobs or len(tasks)))
    out = {c: {"runs": 0, "cpu_s": 0.0, "timing_runs": 0, "timing_cpu_s": 0.0}
           for c in cells}
    results = {c: [] for c in cells}
    with concurrent.futures.ProcessPoolExecutor(max_workers=width) as pool:
        futs = [pool.submit(_run_task, t, corner, root, levels, timing, char_dir, config)
                for t in tasks]
        for f in futs:
            cell, kind, n, cpu, res = f.result()
            out[cell]["runs"] += n
            out[cell]["cpu_s"] += cpu
            if res is not None:
                out[cell]["timing_runs"] += n
                out[cell]["timing_cpu_s"] += cpu
                results[cell].append((kind, res))
    for c in cells:
        entries = timing_entries(c, results[c], root)
        _record(benches[c], "timing_arcs", None, entries)
        out[c]["timing_arcs"] = len(entries)
    return out


# --- Liberty ----------------------------------------------------------------------------

def _area_um2(gds, cell):
    import klayout.db as db
    if not Path(gds).is_file():
        raise GobiError(f"no GDS of {cell} (python3 -m gobi_slice.build gds {cell})",
                        path=str(gds))
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise GobiError(f"no cell {cell} in it", path=str(gds))
    li = ly.find_layer(189, 0)
    shapes = [] if li is None else [s for s in top.shapes(li).each()]
    if len(shapes) != 1 or not shapes[0].is_box():
        raise GobiError(f"{cell}: prBoundary (189/0) is {len(shapes)} shapes, not one box",
                        path=str(gds))
    box = shapes[0].dbox
    return round(box.width() * box.height(), 6)


def liberty(corner, root=".", char_dir=None, out=None, partial=False):
    """Write build/lib/gobi_slice_CORNER.lib from CORNER/CELL.json of every cell in
    gobi_slice.build.CELLS, the prBoundary of build/gds/CELL.gds and the recipes'
    PINS and FUNCTIONS; a cell with logic gets its "timing_arcs" as timing groups. A
    missing JSON, a missing figure, a cell with logic and no timing tables, or a JSON
    measured on another netlist than build/extracted/CELL.spice raises GobiError and
    writes nothing. partial=True (a scratch library, never the build's) writes a cell
    without timing tables as it is, and the header names it."""
    from gobi_slice.build import CELLS
    from gobi_slice.liberty import write_liberty
    root = Path(root)
    char = Path(char_dir) if char_dir else root / "build" / "char"
    cells = []
    for cell in CELLS:
        path = char / corner / f"{cell}.json"
        if not path.is_file():
            raise GobiError(f"no characterisation of {cell} at {corner} (python3 -m "
                            f"gobi_slice.characterise {corner} {cell})", path=str(path))
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as e:
            raise GobiError(f"not JSON: {e}", path=str(path))
        netlist = root / "build" / "extracted" / f"{cell}.spice"
        if not netlist.is_file():
            raise GobiError("no extracted netlist to check the figures against",
                            path=str(netlist))
        if data.get("netlist_sha256") != _sha256(netlist):
            raise GobiError(f"measured on another netlist than {netlist}", path=str(path))
        if data.get("corner") != corner:
            raise GobiError(f"corner {data.get('corner')!r}, not {corner}", path=str(path))
        sp = data.get("static_power")
        if not sp or sp.get("leakage_uw") is None:
            raise GobiError(f"{cell}: no static power", path=str(path))
        pins = cell_pins(cell, root)
        figs = data.get("pins") or {}
        lib_pins = []
        for name in pins["order"]:
            if name in pins["outputs"]:
                lib_pins.append({"name": name, "direction": "output",
                                 "function": pins["functions"].get(name)})
            elif name in pins["signal_inputs"] or name in pins["bias"]:
                if name not in figs:
                    raise GobiError(f"{cell}: no capacitance of pin {name}", path=str(path))
                p = {"name": name, "direction": "input",
                     "capacitance": round(figs[name]["capacitance_pf"], 6)}
                if name in pins["bias"]:
                    p["bias"] = True
                lib_pins.append(p)
            elif name in pins["power"]:
                lib_pins.append({"name": name, "pg": "power"})
            else:
                lib_pins.append({"name": name, "pg": "ground"})
        area = _area_um2(root / "build" / "gds" / f"{cell}.gds", cell)
        # cell_leakage_power: the mean of the legal states' static power (uW)
        entry = {"name": cell, "area": area, "leakage": round(sp["leakage_uw"], 6),
                 "pins": lib_pins}
        if pins["functions"]:
            timing = data.get("timing_arcs")
            if not isinstance(timing, list) or not timing:
                if not partial:
                    raise GobiError(f"{cell}: no timing tables (\"timing_arcs\"; python3 -m "
                                    f"gobi_slice.characterise {corner} {cell})",
                                    path=str(path))
            else:
                entry["timing"] = timing
        if pins["latch"]:
            entry["latch"] = pins["latch"]
        if pins["flop"]:
            entry["flop"] = pins["flop"]
        cells.append(entry)
    out = Path(out) if out else root / "build" / "lib" / f"gobi_slice_{corner}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    return write_liberty(out, corner, cells,
                         source=f"{char / corner}/*.json (measured by {MODULE})")


# --- command line -----------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m gobi_slice.characterise")
    ap.add_argument("corner")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--root", default=".")
    ap.add_argument("--char-dir", default=None,
                    help="where CORNER/CELL.json and the run folders go "
                         "(default ROOT/build/char)")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--config", default=None,
                    help="the signoff configuration with the cells' levels, bias and "
                         "fixture (default ROOT/signoff/gobi.toml)")
    ap.add_argument("--level", action="append", default=[],
                    metavar="NAME=VALUE|PIN=LOW,HIGH")
    a = ap.parse_args(argv)
    try:
        levels = {}
        for item in a.level:
            k, sep, v = item.partition("=")
            if not sep:
                raise GobiError(f"--level {item!r}: not NAME=VALUE")
            try:
                levels[k] = ([float(x) for x in v.split(",")] if "," in v
                             else float(v))
            except ValueError:
                raise GobiError(f"--level {item!r}: {v!r} is no number") from None
        res = characterise(a.corner, a.cells or None, a.root, levels or None,
                           char_dir=a.char_dir, jobs=a.jobs, config=a.config)
    except GobiError as e:
        print(f"characterise: ERROR {e}", file=sys.stderr)
        return 1
    for cell, r in res.items():
        # every run of the cell, the timing tables' among them
        print(f"{cell} {a.corner}: {r['runs']} ngspice runs, {r['cpu_s']:.2f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
