"""The latches' timing tables (gobi_rlatch_1, gobi_tislatch_1): D to Q while transparent,
CK to Q at the opening edge, and setup and hold of D against the closing edge, measured
by ngspice on the extracted netlist (build/extracted/CELL.spice) with the benches of
gobi_slice.characterise (_Bench: the kit's corner models, VB from the 250 uA reference,
the pins' levels from signoff/gobi.toml).

    python3 -m gobi_slice.latch_arcs CORNER [CELL ...] [-j N] [--char-dir DIR]
                                     [--root DIR] [--config FILE]

runs every task of the cells (both latches if none is named) in a process pool, prints
the ngspice run count and CPU time per cell, and merges the entries into
CHAR_DIR/CORNER/CELL.json under "timing_arcs". The characteriser's orchestration calls
the same three functions:

    tasks(cell, root=".")  -> a list of task parameters (tuples; one per independent job)
    run_task(cell, param, corner, root, levels, timing, char_dir, config)
                           -> {"entries": [...], "runs": n, "cpu_s": x}
    collect(cell, results) -> the complete timing entries, in a fixed order

The entries (the schema of build/char/CORNER/CELL.json's "timing_arcs"):
- D -> Q (positive_unate) and D -> Q_N (negative_unate), timing_type combinational,
  with CK high (transparent): cell_rise, rise_transition, cell_fall, fall_transition
  over index_1 = D's transition (SLEWS) x index_2 = the load on each output (LOADS).
- CK -> Q and CK -> Q_N, timing_type rising_edge, timing_sense non_unate, over the
  clock's transition x load: the opening edge with the latch holding the value opposite
  to D (Q rising: stored 0, D high; Q falling: stored 1, D low).
- D against CK falling (the closing edge), timing_type setup_falling and hold_falling,
  rise_constraint (D rising) and fall_constraint (D falling) over index_1 = the clock's
  transition (SLEWS) only.

The bench (one deck per ngspice run; each run in a folder of its own under
CHAR_DIR/CORNER/runs/CELL/TASK/):
- _Bench's supplies, bias reference and DUT; the signal inputs on piecewise-linear
  sources: each pair (CK/CK_N, D/D_N) switches together between its two levels of
  signoff/gobi.toml, a straight ramp of 0 to 100 % over slew / 0.6 (the index slew is
  20-80 %), centred on the edge's 50 % time;
- the delay runs: one run per load, the load on Q and on Q_N alike (a CML pair drives a
  differential input), each edge from a settled state (WINDOW, 300 ps, between edges).
  The complement's load matters: the TIS-latch's D -> Q_N transition at ss, 5 ps and
  15 fF, is 15.7 ps with Q loaded alike and 17.6 ps with Q unloaded (scratch runs of
  2026-12-22). signoff 1.6c's arcs check compares a table first with its own run with
  all outputs loaded alike, and where that misses, prints the range over the
  complement unloaded or at 5 fF;
- the setup and hold runs: the first load (5 fF) on Q and on Q_N;
- `set num_threads=1`, the transient's time step at most max_step (0.5 ps), the
  outputs and inputs written to a binary raw file that gobi_slice.raw reads.
Thresholds, by the Liberty header's percentages (50 % delay, 20 % and 80 % transition):
an input's of its two driven levels; an output's of its own swing on the edge, from its
settled value before the edge to its settled value at the end of the window. That
swing must reach past the output's stated levels in signoff/gobi.toml (its highest 0
and lowest 1), or the run fails. (The stated levels themselves would put the R-latch's
50 % at vdd - 0.10 V, two thirds up its 0.26 V swing while tracking. signoff 1.6c's arcs
check measures on the simulated swing: a scratch run of its own arcs deck for
gobi_rlatch_1 at tt on 2026-12-22 gave 22.64 ps and 40.60 ps at 50 % and 20-80 % of the
simulated swing for D -> Q rising at 5 ps and 15 fF, where its report said 22.67 ps and
40.59 ps; at the stated levels the tables missed its figures by up to 80 %.) A crossing is the last
one of the level inside the edge's window, and it must go the edge's way; one that is not
there is an error, not a figure.

Setup and hold (design review R9): for each data edge (D rising, D falling) and kind, a
bisection over the time between D's 50 % and CK's 50 % (falling) crossing, D and CK both
at the index slew, clock slew by clock slew in SLEWS order, each search after the first
starting from its neighbour's result (the previous clock slew's):
- the first search's bracket is BRACKET (-32 .. +32 ps) with FIRST_STEPS (7) bisection
  steps; each later one's is the neighbour's result +- NEIGHBOUR (8 ps) with
  NEIGHBOUR_STEPS (5) steps; both end at RESOLUTION (0.5 ps). Both ends of the bracket are
  run first: a bracket that does not hold the pass/fail boundary is an error and gives no
  result; a search that has not narrowed to RESOLUTION in its step count is an error.
- setup passes (one run; CK falls at t_ck with the latch tracking the old value, D
  switches to the new value `setup` before t_ck) when from t_ck + LATCH_FROM (50 ps:
  half the period of the 10 GHz fmax rows) to t_ck + LATCH_TO (250 ps) the output pair
  shows the new value with s (Q - Q_N) >= HOLD_SWING (0.150 V, the 150 mV swing rows)
  everywhere, s = +1 for 1 and -1 for 0.
- hold passes (D switches `hold` after t_ck) when the latch keeps the old value: from
  t_ck to t_ck + LATCH_TO, s (Q - Q_N) stays above GLITCH_SHARE (one half) of its value
  at the same time in a reference run in which D does not switch (one more run per clock
  slew), and at t_ck + LATCH_TO it is >= HOLD_SWING. (Through the latching phase alone,
  as for setup, a disturbance that pulls an output more than half its swing within the
  first 50 ps would pass, and a slow latch's own settling after the closing edge, the
  TIS-latch's at ss, would fail without any disturbance.)
- the figure is the bracket's passing end after the last step: the least setup (hold) in
  the search's grid at which the latch works. It lies within RESOLUTION of the boundary
  of the definition, so the latch works at it and fails a full RESOLUTION short of it.
- rise_constraint is D rising (setup: 1 stored; hold: 0 kept), fall_constraint D falling.
- signoff's arcs check wants the cell to work at each setup and hold and to be
  disturbed 30 % short of it. The definitions above put the figure where the stored
  value is still whole; the latch is disturbed (its outputs pulled off, or the capture
  pushed out) over a band of a few ps beyond it. In a scratch run of 2026-12-22 (signoff
  1.6c, --only liberty,arcs, on a Liberty written from these entries at tt and ss) its
  24 setup and hold items of the two latches passed; the configuration was a scratch
  copy, so that run is not one the repository repeats.
The names in capitals are LATCH_TIMING's keys (bracket, first_steps, ...); a caller's
`timing` may set them.

Any run that cannot give its figure raises GobiError naming the run folder: a missing
netlist, an ngspice error or a transient that stopped short (no convergence), a raw file
that gobi_slice.raw refuses or that lacks a vector, a threshold never crossed.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

from gobi_slice import GobiError
from gobi_slice.characterise import _Bench, _num, _record, cell_config, run_ngspice
from gobi_slice.raw import read_raw
from gobi_slice.arcs import LOADS, SLEWS
from gobi_slice.liberty import THRESHOLDS

__all__ = ["SLEWS", "LOADS", "LATCH_TIMING", "tasks", "run_task", "collect", "search",
           "read_waves", "crossing", "latch_bench", "characterise_latches", "main"]

MODULE = "gobi_slice.latch_arcs"
LATCHES = ("gobi_rlatch_1", "gobi_tislatch_1", "gobi_rlatch_lp1", "gobi_tislatch_lp1")
# Index points (fixed by the lead, char_common): 20-80 % transition (s) and load (F).
# The index points are the library's (gobi_slice.arcs), the thresholds its Liberty header's.
SLEW_LOW, SLEW_HIGH, DELAY_AT = (THRESHOLDS["slew_lower"] / 100, THRESHOLDS["slew_upper"] / 100,
                                 THRESHOLDS["output"] / 100)
# Timing of the benches and of the searches, in s (hold_swing in V). A caller's
# `timing` may set any of these; the other keys go to characterise's _Bench.
LATCH_TIMING = {
    "settle": 50e-12,        # from the DC point to the first edge's ramp
    "window": 300e-12,       # from a measured edge to the next edge (D -> Q, CK -> Q)
    "hold_phase": 400e-12,   # CK low before it opens again, in the CK -> Q runs; D
                             # turns over a quarter of it after CK falls
    "data_slew": 15e-12,     # D's 20-80 % transition in the CK -> Q runs
    "lead": 100e-12,         # from the first possible D edge to CK's 50 % (setup, hold)
    "latch_from": 50e-12,    # the latching phase that is checked: from t_ck + this
    "latch_to": 250e-12,     # ... to t_ck + this
    "hold_swing": 0.150,     # s (Q - Q_N) at least this through that window
    "glitch_share": 0.5,     # hold: s (Q - Q_N) above this share of the reference's
    "bracket": (-32e-12, 32e-12),
    "first_steps": 7,
    "neighbour": 8e-12,
    "neighbour_steps": 5,
    "resolution": 0.5e-12,
    "max_step": 0.5e-12,
    "print_step": 0.1e-12,
}
KINDS = ("dq", "ckq", "setup", "hold")


# --- the cell ---------------------------------------------------------------------------

def _split_timing(timing, defaults=None):
    defaults = LATCH_TIMING if defaults is None else defaults
    own, rest = dict(defaults), {}
    for k, v in (timing or {}).items():
        if k in defaults:
            own[k] = v
        else:
            rest[k] = v
    return own, rest


class LatchBench:
    """A latch at a corner: _Bench with the latch's pins, levels and thresholds.
    gobi_slice.ff_arcs.FlopBench is the same for a flop (its class attributes)."""

    SEQ, KEYS, NOUN, MODULE, PREFIX = "latch", ("enable", "data_in"), "latches", MODULE, "latch"
    TIMING = LATCH_TIMING

    def __init__(self, cell, corner, root=".", levels=None, timing=None, char_dir=None,
                 config=None, netlist=None, recipe=None, extracted=None):
        from gobi_slice.characterise import recipe_timing
        self.t, rest = _split_timing({**recipe_timing(cell, root, recipe), **(timing or {})},
                                     self.TIMING)
        self.b = _Bench(cell, corner, root, levels, rest or None, netlist, char_dir,
                        config, recipe, extracted)
        b = self.b
        latch = b.pins.get(self.SEQ)
        label = self.SEQ.upper()
        if not latch:
            raise GobiError(f"{cell}: no {label} in its recipe: {self.MODULE} "
                            f"measures {self.NOUN} only")
        pairs = {p: q for p, q in b.pins["pairs"]}
        for key in self.KEYS:
            name = latch[key].strip()
            if name not in pairs or not pairs[name]:
                raise GobiError(f"{cell}: {label} {key} {latch[key]!r} is not one input "
                                f"of a complementary pair (X and X_N)")
        clock, data = (latch[k].strip() for k in self.KEYS)
        self.ck, self.ck_n = clock, pairs[clock]
        self.d, self.d_n = data, pairs[data]
        iq = latch["state"][0]
        outs = b.pins["outputs"]
        sense = {}
        for o in outs:
            f = b.pins["functions"].get(o, "").strip()
            if f == iq:
                sense[o] = 1
            elif len(latch["state"]) > 1 and f == latch["state"][1]:
                sense[o] = -1
        pos = [o for o in outs if sense.get(o) == 1]
        neg = [o for o in outs if sense.get(o) == -1]
        if len(pos) != 1 or len(neg) != 1:
            raise GobiError(f"{cell}: outputs {outs} with functions "
                            f"{b.pins['functions']}: need one output of the state and "
                            f"one of its complement")
        self.q, self.q_n = pos[0], neg[0]
        conf = cell_config(cell, None, root, config)
        self.out_levels = {}
        for o in (self.q, self.q_n):
            lv = conf["levels"].get(o)
            if not lv:
                raise GobiError(f"{cell}: no levels of output {o} in the configuration "
                                f"(its highest 0 and lowest 1, the stated swing that "
                                f"sets the thresholds)", path=conf["path"],
                                line=conf["lines"].get("levels"))
            vdd = b.corner["vdd"]
            self.out_levels[o] = (vdd + lv[0], vdd + lv[1])

    # levels and thresholds (V)
    def level(self, pin, high):
        return self.b.level(pin, "high" if high else "low")

    def threshold(self, pin, share):
        if pin in self.out_levels:
            lo, hi = self.out_levels[pin]
        else:
            lo, hi = self.level(pin, False), self.level(pin, True)
        return lo + share * (hi - lo)

    # deck
    def source(self, pin, start_high, edges):
        """A pwl source of `pin`: starts at its high (low) level, and each edge
        (t50, slew 20-80 %, to_high) is a straight ramp over slew / 0.6 around t50."""
        pts = [(0.0, self.level(pin, start_high))]
        state = start_high
        for t50, slew, to_high in edges:
            full = slew / (SLEW_HIGH - SLEW_LOW)
            a, z = t50 - full / 2, t50 + full / 2
            if a <= pts[-1][0]:
                raise GobiError(f"{self.b.cell}: edges of {pin} overlap at "
                                f"{t50 * 1e12:.4g} ps")
            pts += [(a, self.level(pin, state)), (z, self.level(pin, to_high))]
            state = to_high
        return (f"{self.b.src(pin)} {self.b.net(pin)} 0 pwl("
                + " ".join(f"{_num(x)} {_num(y)}" for x, y in pts) + ")")

    def pair(self, p, q, start_high, edges):
        return [self.source(p, start_high, edges),
                self.source(q, not start_high, [(t, s, not h) for t, s, h in edges])]

    def run(self, name, what, ck, d, loads, t_end):
        """One transient: ck and d are (start_high, edges), loads {output: F} (an
        output not named has none); returns the waves {time, Q, Q_N, D, CK} and the
        run's info."""
        b, t = self.b, self.t
        body = (b.supplies() + b.bias_static() + self.pair(self.ck, self.ck_n, *ck)
                + self.pair(self.d, self.d_n, *d)
                + [f"Cload_{o.lower()} {b.net(o)} 0 {_num(c)}"
                   for o, c in sorted(loads.items()) if c])
        vecs = {p: f"v({b.net(p)})" for p in (self.q, self.q_n, self.d, self.ck)}
        control = [f"save {' '.join(vecs.values())}",
                   f"tran {_num(t['print_step'])} {_num(t_end)} 0 {_num(t['max_step'])}",
                   f"write waves.raw {' '.join(vecs.values())}",
                   "let gobi_t_end = time[length(time) - 1]", "print gobi_t_end"]
        deck = b.deck(what, body, control)
        run_dir = b.run_dir(name)
        try:
            fig, info = run_ngspice(deck, run_dir, ["t_end"])
        except GobiError as e:
            raise GobiError(_no_convergence(run_dir) or str(e)) from None
        if fig["t_end"] < t_end * (1 - 1e-6):
            raise GobiError(f"the transient stopped at {fig['t_end'] * 1e12:.6g} ps, "
                            f"short of {t_end * 1e12:.6g} ps (it did not converge)",
                            path=str(run_dir / "ngspice.log"))
        waves = read_waves(run_dir / "waves.raw",
                           {p: v for p, v in vecs.items()}, t_end)
        return waves, info


def _no_convergence(run_dir):
    """A clear message if the run's log shows that ngspice did not converge."""
    log = Path(run_dir) / "ngspice.log"
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return None
    for line in text.splitlines():
        low = line.lower()
        if "timestep too small" in low or "no convergence" in low or \
                "iteration limit reached" in low or "simulation(s) aborted" in low:
            return (f"{log}: ngspice did not converge: {line.strip()}")
    return None


def latch_bench(cell, corner, root=".", levels=None, timing=None, char_dir=None,
                config=None, netlist=None, recipe=None, extracted=None):
    """The LatchBench of `cell` at `corner` (its pins, levels and thresholds), for a
    caller that builds its own runs."""
    return LatchBench(cell, corner, root, levels, timing, char_dir, config, netlist,
                      recipe, extracted)


# --- raw files and crossings ------------------------------------------------------------

def read_waves(path, vectors, t_end=None):
    """{name: array} of the raw file's time axis ("time") and the vectors
    {name: "v(node)"}, read with gobi_slice.raw (the project's strict reader: the README
    says why not a kept library). A missing or unreadable file, a file that is not one
    transient plot, a missing vector or a time axis that does not reach t_end raises
    GobiError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise GobiError("no raw file: ngspice wrote none", path=str(path))
    plots = read_raw(path)
    trans = [p for p in plots if p.scale_name == "time"]
    if len(trans) != 1:
        raise GobiError(f"the raw file holds {len(trans)} transient plots (of "
                        f"{len(plots)}); one is needed", path=str(path))
    plot = trans[0]
    out = {"time": np.abs(np.asarray(plot.scale, dtype=float))}
    for key, vec in vectors.items():
        try:
            out[key] = np.asarray(plot.vector(vec), dtype=float)
        except GobiError:
            raise GobiError(f"the raw file has no vector {vec} (it has "
                            f"{', '.join(sorted(plot.names))})", path=str(path)) from None
    n = len(out["time"])
    if n < 2 or any(len(v) != n for v in out.values()) \
            or not np.all(np.isfinite(np.concatenate(list(out.values())))) \
            or np.any(np.diff(out["time"]) < 0):
        raise GobiError("the raw file's vectors are not one finite, ordered transient",
                        path=str(path))
    if t_end is not None and out["time"][-1] < t_end * (1 - 1e-6):
        raise GobiError(f"the raw file ends at {out['time'][-1] * 1e12:.6g} ps, short of "
                        f"{t_end * 1e12:.6g} ps", path=str(path))
    return out


def crossing(time, wave, level, rising, t0, t1, what="", where=None):
    """The time of the last crossing of `level` in [t0, t1], linearly interpolated; it
    must go the given way (rising: from below to above). None of them, or a last one
    the other way, raises GobiError."""
    sel = np.nonzero((time >= t0) & (time <= t1))[0]
    if len(sel) < 2:
        raise GobiError(f"{what}: no points between {t0 * 1e12:.6g} and "
                        f"{t1 * 1e12:.6g} ps", path=where)
    i0, i1 = max(sel[0] - 1, 0), sel[-1]
    x, y = time[i0:i1 + 1], wave[i0:i1 + 1] - level
    s = np.sign(y)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    zero = np.nonzero(s == 0)[0]
    way = "rising" if rising else "falling"
    if len(idx) == 0 and len(zero) == 0:
        raise GobiError(f"{what}: the threshold {level:.6g} V is never crossed "
                        f"{way} between {t0 * 1e12:.6g} and {t1 * 1e12:.6g} ps "
                        f"(it stays between {y.min() + level:.6g} and "
                        f"{y.max() + level:.6g} V)", path=where)
    k = idx[-1] if len(idx) else zero[-1]
    if len(idx) and len(zero) and zero[-1] > k:
        k = zero[-1]
    if s[k] == 0:
        tc = x[k]
        after = y[k + 1:] if k + 1 < len(y) else np.array([0.0])
        up = after[-1] > 0 if len(after) else rising
    else:
        tc = x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
        up = y[k + 1] > y[k]
    if bool(up) != bool(rising) or (y[-1] > 0) != bool(rising):
        raise GobiError(f"{what}: the last crossing of {level:.6g} V between "
                        f"{t0 * 1e12:.6g} and {t1 * 1e12:.6g} ps goes the other way "
                        f"(wanted {way})", path=where)
    return float(tc)


def _edge(lb, waves, pin, rising, t0, t1, where, label):
    """(t at 50 %, transition 20-80 %) of `pin` rising or falling in [t0, t1].

    An input's thresholds are those of its two driven levels. An output's are those of
    its own swing on this edge: from its value at t0 (settled from the last edge) to its
    value at t1 (settled before the next one); that swing must reach past both of the
    output's stated levels of signoff/gobi.toml (its highest 0 and lowest 1), else the
    edge did not switch the output to a logic level, which is an error."""
    tm, w = waves["time"], waves[pin]
    if pin in lb.out_levels:
        v0, v1 = float(np.interp(t0, tm, w)), float(np.interp(t1, tm, w))
        lo, hi = lb.out_levels[pin]
        start, end = (v0, v1)
        if rising and not (start <= lo and end >= hi) or \
                not rising and not (start >= hi and end <= lo):
            raise GobiError(f"{label}: {pin} goes from {start:.6g} to {end:.6g} V "
                            f"between {t0 * 1e12:.6g} and {t1 * 1e12:.6g} ps: it does not "
                            f"cross its stated levels {lo:.6g} V (highest 0) and "
                            f"{hi:.6g} V (lowest 1) {'rising' if rising else 'falling'}",
                            path=where)
        level = lambda share: start + share * (end - start)
    else:
        a, z = lb.level(pin, not rising), lb.level(pin, rising)
        level = lambda share: a + share * (z - a)
    t50 = crossing(tm, w, level(DELAY_AT), rising, t0, t1, f"{label}: {pin} 50 %", where)
    t20 = crossing(tm, w, level(SLEW_LOW), rising, t0, t1, f"{label}: {pin} 20 %", where)
    t80 = crossing(tm, w, level(SLEW_HIGH), rising, t0, t1, f"{label}: {pin} 80 %", where)
    return t50, t80 - t20


# --- the measurements -------------------------------------------------------------------

def _full(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def _delay_runs(lb, kind, i_slew, ck, d, edges, related, t_end, what):
    """One run per load, the load on Q and on Q_N alike (a CML pair drives a
    differential input). Each run's measured edges are `edges`: [(t50 of the related
    pin's edge, related rising, Q rising)]. Returns (rows {(output, rising): [(delay,
    transition) per load]}, infos)."""
    t, slew = lb.t, SLEWS[i_slew]
    full = _full(slew)
    rows, infos = {}, []
    for j, load in enumerate(LOADS):
        name = f"{lb.PREFIX}_{kind}/s{i_slew}_l{j}"
        waves, info = lb.run(name, f"{what}, slew {slew * 1e12:g} ps, load "
                             f"{load * 1e15:g} fF on Q and on Q_N", ck, d,
                             {lb.q: load, lb.q_n: load}, t_end)
        where = info["run_dir"]
        infos.append(info)
        for k, (te, rel_up, q_up) in enumerate(edges):
            lo, hi = te - full / 2, te + t["window"] - full / 2
            tr, _ = _edge(lb, waves, related, rel_up, lo, hi, where, f"edge {k + 1}")
            for o, s in ((lb.q, 1), (lb.q_n, -1)):
                up = q_up if s == 1 else not q_up
                to, tt = _edge(lb, waves, o, up, lo, hi, where, f"edge {k + 1}")
                rows.setdefault((o, up), []).append((to - tr, tt))
    return rows, infos


def _dq(lb, i_slew):
    """D -> Q and Q_N with CK high: D rising, then falling."""
    t, slew = lb.t, SLEWS[i_slew]
    e1 = t["settle"] + _full(slew)
    e2 = e1 + t["window"]
    t_end = e2 + t["window"]
    rows, infos = _delay_runs(lb, "dq", i_slew, (True, []),
                              (False, [(e1, slew, True), (e2, slew, False)]),
                              [(e1, True, True), (e2, False, False)], lb.d, t_end,
                              "D -> Q while transparent")
    return _delay_entries(lb, lb.d, "combinational", i_slew, rows, infos,
                          "D -> Q with CK high, D/D_N ramp up then down")


def _ckq(lb, i_slew):
    """CK -> Q and Q_N at the opening edge, both stored values: CK high with D high
    (tracking 1), CK falls (holds 1), D falls, CK rises (Q falls); CK falls (holds 0),
    D rises, CK rises (Q rises). D's edges at DATA_SLEW, CK's at the index slew; CK low
    for HOLD_PHASE (400 ps), D turning over a quarter of it after CK falls, so that the
    held outputs have settled with D against them before the opening edge (with 150 ps
    and D halfway, gobi_rlatch_1's CK -> Q_N at ss, 15 ps and 40 fF, came out 0.8 ps
    short of the settled figure)."""
    t, slew = lb.t, SLEWS[i_slew]
    c1 = t["settle"] + _full(slew)
    d1 = c1 + t["hold_phase"] / 4
    o1 = c1 + t["hold_phase"]
    c2 = o1 + t["window"]
    d2 = c2 + t["hold_phase"] / 4
    o2 = c2 + t["hold_phase"]
    t_end = o2 + t["window"]
    ds = t["data_slew"]
    rows, infos = _delay_runs(lb, "ckq", i_slew,
                              (True, [(c1, slew, False), (o1, slew, True),
                                      (c2, slew, False), (o2, slew, True)]),
                              (True, [(d1, ds, False), (d2, ds, True)]),
                              [(o1, True, False), (o2, True, True)], lb.ck, t_end,
                              "CK -> Q at the opening edge")
    return _delay_entries(lb, lb.ck, "rising_edge", i_slew, rows, infos,
                          "CK -> Q at the opening edge (CK/CK_N up), the latch holding "
                          "the value opposite to D")


def _delay_entries(lb, related, ttype, i_slew, rows, infos, method):
    """The Q and Q_N entries of one input slew. The runs (both outputs measured in
    each) are counted with Q's entry."""
    out = []
    names = (("cell_rise", True, 0), ("rise_transition", True, 1),
             ("cell_fall", False, 0), ("fall_transition", False, 1))
    for o, s in ((lb.q, 1), (lb.q_n, -1)):
        sense = ("non_unate" if ttype == "rising_edge" else
                 "positive_unate" if s == 1 else "negative_unate")
        tables = {n: [[r[k] for r in rows[(o, up)]]] for n, up, k in names}
        out.append({"pin": o, "related_pin": related, "timing_type": ttype,
                    "timing_sense": sense, "index_1": [SLEWS[i_slew]],
                    "index_2": list(LOADS), "tables": tables,
                    "method": _method(lb, method),
                    "runs": len(infos) if s == 1 else 0,
                    "cpu_s": round(sum(i["cpu_s"] for i in infos), 3) if s == 1 else 0.0,
                    "run_dirs": [i["run_dir"] for i in infos]})
    return out


def _method(lb, what):
    t = lb.t
    return (f"{what}; {lb.MODULE} on {lb.b.netlist}; delay at 50 %, transition 20-80 % of "
            f"the input's levels and of the output's own swing on the edge; straight "
            f"input ramps; the load on Q and on Q_N alike; max step "
            f"{t['max_step'] * 1e12:g} ps")


def search(passes, lo, hi, steps, resolution, what="search"):
    """Bisection of a monotone pass/fail over x in [lo, hi]: passes(hi) must be True and
    passes(lo) False (the bracket holds the boundary), both run first; then at most
    `steps` bisection steps until hi - lo <= resolution. Returns (hi, trail), trail the
    list of (x, passed). A bracket that does not hold the boundary, or a search still
    wider than resolution after `steps` steps, raises GobiError."""
    if not lo < hi:
        raise GobiError(f"{what}: bracket {lo * 1e12:.6g} .. {hi * 1e12:.6g} ps is empty")
    trail = []
    p_hi = passes(hi)
    trail.append((hi, p_hi))
    if not p_hi:
        raise GobiError(f"{what}: the bracket {lo * 1e12:.6g} .. {hi * 1e12:.6g} ps does "
                        f"not hold the pass/fail boundary: it fails at its passing end "
                        f"{hi * 1e12:.6g} ps (no result)")
    p_lo = passes(lo)
    trail.append((lo, p_lo))
    if p_lo:
        raise GobiError(f"{what}: the bracket {lo * 1e12:.6g} .. {hi * 1e12:.6g} ps does "
                        f"not hold the pass/fail boundary: it passes at its failing end "
                        f"{lo * 1e12:.6g} ps too (no result)")
    n = 0
    while hi - lo > resolution * (1 + 1e-9):
        if n >= steps:
            raise GobiError(f"{what}: step count reached: after {steps} steps the "
                            f"bracket is {lo * 1e12:.6g} .. {hi * 1e12:.6g} ps, wider "
                            f"than the resolution {resolution * 1e12:g} ps (no result)")
        mid = (lo + hi) / 2
        ok = passes(mid)
        trail.append((mid, ok))
        if ok:
            hi = mid
        else:
            lo = mid
        n += 1
    return hi, trail


def _diff(lb, waves, value):
    """s (Q - Q_N) over time, s = +1 for a stored 1 and -1 for a stored 0."""
    return (waves[lb.q] - waves[lb.q_n]) * (1 if value else -1)


def _setup_margin(lb, waves, t_ck, value, where):
    """Setup: the least s (Q - Q_N) from t_ck + latch_from to t_ck + latch_to, less
    hold_swing (>= 0: the latch holds the new value through the latching phase)."""
    t = lb.t
    tm = waves["time"]
    sel = (tm >= t_ck + t["latch_from"]) & (tm <= t_ck + t["latch_to"])
    if sel.sum() < 2:
        raise GobiError("no points in the latching window", path=where)
    return float(_diff(lb, waves, value)[sel].min()) - t["hold_swing"]


def _hold_margin(lb, waves, ref, t_ck, value, where):
    """Hold: the latch keeps the old value. The least, from t_ck to t_ck + latch_to, of
    s (Q - Q_N) less glitch_share of the reference run's (D not switching) at the same
    time, and at t_ck + latch_to s (Q - Q_N) less hold_swing; the smaller of the two
    (>= 0: passes)."""
    t = lb.t
    grid = np.arange(t_ck, t_ck + t["latch_to"], t["print_step"])
    run = np.interp(grid, waves["time"], _diff(lb, waves, value))
    base = np.interp(grid, ref["time"], _diff(lb, ref, value))
    if base.min() <= 0:
        raise GobiError(f"the reference run (D not switching) does not keep the value "
                        f"{int(value)} after the closing edge (s (Q - Q_N) down to "
                        f"{base.min() * 1e3:.4g} mV)", path=where)
    end = float(np.interp(t_ck + t["latch_to"], waves["time"], _diff(lb, waves, value)))
    return min(float((run - t["glitch_share"] * base).min()), end - t["hold_swing"])


def _constraint_times(lb, i_slew):
    t, slew = lb.t, SLEWS[i_slew]
    t_ck = t["settle"] + t["lead"] + _full(slew)
    return t_ck, t_ck + t["latch_to"] + 10 * t["print_step"]


def _reference(lb, kind, d_up, i_slew):
    """The hold's reference run: the latch tracks the old value and CK falls; D stays."""
    slew = SLEWS[i_slew]
    t_ck, t_end = _constraint_times(lb, i_slew)
    name = f"latch_{kind}_{'rise' if d_up else 'fall'}/s{i_slew}_ref"
    return lb.run(name, f"reference of the hold of D {'rising' if d_up else 'falling'}: "
                  f"CK falling, CK slew {slew * 1e12:g} ps, D stays",
                  (True, [(t_ck, slew, False)]), (not d_up, []),
                  {lb.q: LOADS[0], lb.q_n: LOADS[0]}, t_end)


def _constraint_run(lb, kind, d_up, i_slew, x, tag, ref=None):
    """One setup (hold) run: the latch tracks the old value, CK falls at t_ck; D
    switches at t_ck - x (setup) or t_ck + x (hold), with the clock's slew. Returns
    (passed, margin in V, info)."""
    t, slew = lb.t, SLEWS[i_slew]
    t_ck, t_end = _constraint_times(lb, i_slew)
    t_d = t_ck - x if kind == "setup" else t_ck + x
    if t_d - _full(slew) / 2 <= t["settle"] / 2 or \
            t_d + _full(slew) / 2 >= t_ck + t["latch_to"]:
        raise GobiError(f"{lb.b.cell}: {kind} {x * 1e12:.6g} ps puts D's edge outside "
                        f"the run ({t['lead'] * 1e12:g} ps lead, latching window to "
                        f"{t['latch_to'] * 1e12:g} ps)")
    old = not d_up
    name = f"latch_{kind}_{'rise' if d_up else 'fall'}/s{i_slew}_{tag}"
    waves, info = lb.run(name, f"{kind} of D {'rising' if d_up else 'falling'} against "
                         f"CK falling, slews {slew * 1e12:g} ps, D at CK "
                         f"{'-' if kind == 'setup' else '+'} {x * 1e12:.6g} ps",
                         (True, [(t_ck, slew, False)]), (old, [(t_d, slew, d_up)]),
                         {lb.q: LOADS[0], lb.q_n: LOADS[0]}, t_end)
    if kind == "setup":
        margin = _setup_margin(lb, waves, t_ck, d_up, info["run_dir"])
    else:
        margin = _hold_margin(lb, waves, ref, t_ck, old, info["run_dir"])
    return margin >= 0, margin, info


def constraint_method(t):
    b0 = t["bracket"]
    return (f"D's 50 % time against CK's falling 50 %, D and CK at the index slew, "
            f"{LOADS[0] * 1e15:g} fF on Q and Q_N; bisection, first bracket "
            f"{b0[0] * 1e12:g} .. {b0[1] * 1e12:g} ps in {t['first_steps']} steps, then "
            f"the previous slew's result +- {t['neighbour'] * 1e12:g} ps in "
            f"{t['neighbour_steps']} steps, to {t['resolution'] * 1e12:g} ps; the figure "
            f"is the passing end. setup passes when s (Q - Q_N) >= "
            f"{t['hold_swing'] * 1e3:g} mV for the new value from CK + "
            f"{t['latch_from'] * 1e12:g} to CK + {t['latch_to'] * 1e12:g} ps; hold passes "
            f"when s (Q - Q_N) for the old value stays above {t['glitch_share']:g} of a "
            f"reference run's (D not switching) from CK to CK + "
            f"{t['latch_to'] * 1e12:g} ps and ends >= {t['hold_swing'] * 1e3:g} mV")


def _constraint_chain(lb, kind, d_up, ops=None):
    """The search over the three clock slews, each after the first from its
    neighbour's result. `ops` (gobi_slice.ff_arcs: a flop's) gives the runs: {"run":
    _constraint_run, "reference": _reference, "method": constraint_method, "edge":
    "falling"}."""
    ops = ops or {"run": _constraint_run, "reference": _reference,
                  "method": constraint_method, "edge": "falling"}
    t = lb.t
    results, infos, trails = [], [], []
    prev = None
    for i in range(len(SLEWS)):
        if prev is None:
            lo, hi = t["bracket"]
            steps = t["first_steps"]
        else:
            lo, hi = prev - t["neighbour"], prev + t["neighbour"]
            steps = t["neighbour_steps"]
        ref = None
        if kind == "hold":
            ref, info = ops["reference"](lb, kind, d_up, i)
            infos.append(info)
        count = [0]

        def passes(x, i=i, count=count, ref=ref):
            ok, margin, info = ops["run"](lb, kind, d_up, i, x, f"r{count[0]:02d}", ref)
            count[0] += 1
            infos.append(info)
            trails.append({"clock_slew": SLEWS[i], "x": x, "passed": ok,
                           "margin_v": margin, "run_dir": info["run_dir"]})
            return ok

        what = (f"{lb.b.cell} {kind} of D {'rising' if d_up else 'falling'}, clock slew "
                f"{SLEWS[i] * 1e12:g} ps")
        x, _ = search(passes, lo, hi, steps, t["resolution"], what)
        results.append(x)
        prev = x
    table = "rise_constraint" if d_up else "fall_constraint"
    return [{"pin": lb.d, "related_pin": lb.ck, "timing_type": f"{kind}_{ops['edge']}",
             "index_1": list(SLEWS), "tables": {table: results},
             "method": ops["method"](t) + f"; {lb.MODULE} on {lb.b.netlist}",
             "runs": len(infos), "cpu_s": round(sum(i["cpu_s"] for i in infos), 3),
             "trail": trails}]


# --- the interface of the orchestration -------------------------------------------------

def tasks(cell, root="."):
    """The independent jobs of a latch: D -> Q and CK -> Q per input slew (each runs
    the three loads), and one setup or hold chain per data edge (the three clock slews
    in order, each search from its neighbour's result)."""
    out = [("dq", i) for i in range(len(SLEWS))]
    out += [("ckq", i) for i in range(len(SLEWS))]
    out += [(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]
    return out


def run_task(cell, param, corner, root=".", levels=None, timing=None, char_dir=None,
             config=None, netlist=None, recipe=None, extracted=None):
    """Run one task of tasks(); {"entries": [...], "runs": n, "cpu_s": x}."""
    lb = LatchBench(cell, corner, root, levels, timing, char_dir, config, netlist,
                    recipe, extracted)
    kind, arg = param
    if kind == "dq":
        entries = _dq(lb, arg)
    elif kind == "ckq":
        entries = _ckq(lb, arg)
    elif kind in ("setup", "hold"):
        if arg not in ("rise", "fall"):
            raise GobiError(f"task {param!r}: the data edge is 'rise' or 'fall'")
        entries = _constraint_chain(lb, kind, arg == "rise")
    else:
        raise GobiError(f"task {param!r}: unknown kind (known: {', '.join(KINDS)})")
    runs = sum(e["runs"] for e in entries)
    cpu = round(sum(e["cpu_s"] for e in entries), 3)
    return {"entries": entries, "runs": runs, "cpu_s": cpu}


_ORDER = {"combinational": 0, "rising_edge": 1, "setup_falling": 2, "hold_falling": 3,
          "setup_rising": 2, "hold_rising": 3}


def collect(cell, results):
    """The complete entries from the results of every task of tasks(cell): delay rows
    joined over the input slews into 3 x 3 tables, the constraint entries' two edges
    joined into one entry. A missing or duplicated row raises GobiError."""
    delay, cons = {}, {}
    for res in results:
        for e in res["entries"]:
            key = (e["pin"], e["related_pin"], e["timing_type"])
            if "index_2" in e:
                d = delay.setdefault(key, {"rows": {}, "entry": e, "runs": 0,
                                           "cpu_s": 0.0})
                slew = e["index_1"][0]
                if slew in d["rows"]:
                    raise GobiError(f"{cell}: {key} has two rows of slew {slew}")
                d["rows"][slew] = e["tables"]
                d["runs"] += e["runs"]
                d["cpu_s"] += e["cpu_s"]
            else:
                c = cons.setdefault(key, {"tables": {}, "entry": e, "runs": 0,
                                          "cpu_s": 0.0, "methods": []})
                for k, v in e["tables"].items():
                    if k in c["tables"]:
                        raise GobiError(f"{cell}: {key} has two {k} tables")
                    c["tables"][k] = v
                c["runs"] += e["runs"]
                c["cpu_s"] += e["cpu_s"]
                c["methods"].append(e["method"])
                c.setdefault("search", {}).update(
                    {k: [{x: r[x] for x in ("clock_slew", "x", "passed", "margin_v")}
                         for r in e.get("trail", [])] for k in e["tables"]})
    out = []
    for key, d in delay.items():
        missing = [s for s in SLEWS if s not in d["rows"]]
        if missing:
            raise GobiError(f"{cell}: {key}: no rows of slews {missing}")
        e = d["entry"]
        tables = {k: [d["rows"][s][k][0] for s in SLEWS] for k in e["tables"]}
        entry = {"pin": e["pin"], "related_pin": e["related_pin"],
                 "timing_type": e["timing_type"], "timing_sense": e["timing_sense"],
                 "index_1": list(SLEWS), "index_2": list(LOADS), "tables": tables}
        entry.update({"method": e["method"], "runs": d["runs"],
                      "cpu_s": round(d["cpu_s"], 3)})
        out.append(entry)
    for key, c in cons.items():
        need = {"rise_constraint", "fall_constraint"}
        if set(c["tables"]) != need:
            raise GobiError(f"{cell}: {key}: tables {sorted(c['tables'])}, not both "
                            f"rise_constraint and fall_constraint")
        e = c["entry"]
        out.append({"pin": e["pin"], "related_pin": e["related_pin"],
                    "timing_type": e["timing_type"], "index_1": list(SLEWS),
                    "tables": {k: c["tables"][k] for k in sorted(need, reverse=True)},
                    "search": c.get("search", {}),
                    "method": c["methods"][0], "runs": c["runs"],
                    "cpu_s": round(c["cpu_s"], 3)})
    out.sort(key=lambda e: (_ORDER[e["timing_type"]], e["pin"], e["related_pin"]))
    return out


# --- standalone -------------------------------------------------------------------------

def _pool_task(cell, param, corner, root, levels, timing, char_dir, config):
    return cell, param, run_task(cell, param, corner, root, levels, timing, char_dir,
                                 config)


def characterise_latches(corner, cells=None, root=".", char_dir=None, jobs=None,
                         config=None, levels=None, timing=None):
    """Every task of `cells` at `corner` in a process pool; merges each cell's entries
    into CHAR_DIR/CORNER/CELL.json under "timing_arcs". Returns {cell: {"runs",
    "cpu_s", "entries"}}."""
    cells = list(cells or LATCHES)
    work = [(c, p) for c in cells for p in tasks(c, root)]
    width = max(1, min(len(work), os.cpu_count() or 1, jobs or len(work)))
    results = {c: [] for c in cells}
    with concurrent.futures.ProcessPoolExecutor(max_workers=width) as pool:
        futs = [pool.submit(_pool_task, c, p, corner, root, levels, timing, char_dir,
                            config) for c, p in work]
        for f in futs:
            cell, _, res = f.result()
            results[cell].append(res)
    out = {}
    for cell in cells:
        entries = collect(cell, results[cell])
        lb = LatchBench(cell, corner, root, levels, timing, char_dir, config)
        _record(lb.b, "timing_arcs", None, entries)
        out[cell] = {"runs": sum(r["runs"] for r in results[cell]),
                     "cpu_s": sum(r["cpu_s"] for r in results[cell]),
                     "entries": entries}
    return out


def print_tables(res, corner):
    """Each cell's run count and CPU time, then its tables, one line a table, in ps."""
    for cell, r in res.items():
        print(f"{cell} {corner}: {r['runs']} ngspice runs, {r['cpu_s']:.2f} s CPU")
        for e in r["entries"]:
            for k, v in e["tables"].items():
                flat = [x for row in v for x in (row if isinstance(row, list) else [row])]
                print(f"  {e['pin']:4s} <- {e['related_pin']:3s} {e['timing_type']:14s} "
                      f"{k:16s} " + " ".join(f"{x * 1e12:7.2f}" for x in flat) + " ps")


def main(argv=None):
    ap = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    ap.add_argument("corner")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--root", default=".")
    ap.add_argument("--char-dir", default=None)
    ap.add_argument("--config", default=None)
    ap.add_argument("-j", "--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    try:
        res = characterise_latches(a.corner, a.cells or None, a.root, a.char_dir,
                                   a.jobs, a.config)
    except GobiError as e:
        print(f"latch_arcs: ERROR {e}", file=sys.stderr)
        return 1
    print_tables(res, a.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
