"""Timing tables of the master-slave flip-flops: CK rising to Q, setup and hold."""

from __future__ import annotations

import argparse
import concurrent.futures
import os
import sys

from gobi_slice import GobiError
from gobi_slice import latch_arcs as la
from gobi_slice.arcs import LOADS, SLEWS

__all__ = ["FF_TIMING", "FlopBench", "tasks", "run_task", "collect", "characterise_flops",
           "main"]

MODULE = "gobi_slice.ff_arcs"
FLOPS = ("gobi_msr_1", "gobi_mstis_1")

# The next stage reads Q one clock period after the edge, so the capture is judged from
# CK + 100 ps (10 GHz) on, where a latch's is judged from half a period.
FF_TIMING = dict(la.LATCH_TIMING, latch_from=100e-12, latch_to=300e-12,
                 high_phase=300e-12)
KINDS = ("ckq", "setup", "hold")


class FlopBench(la.LatchBench):
    """A flop at a corner: the clock is FLOP's clocked_on pair, the data its next_state."""

    SEQ, KEYS, NOUN, MODULE, PREFIX = ("flop", ("clocked_on", "next_state"), "flip-flops",
                                       MODULE, "ff")
    TIMING = FF_TIMING


# --- CK -> Q ----------------------------------------------------------------------------

def _ckq(fb, i_slew):
    """Three rising edges: the first stores 0 from the DC point, the second (Q rising)
    and third (Q falling) are measured; D turns over a quarter of the low phase after
    each falling edge."""
    t, slew = fb.t, SLEWS[i_slew]
    r0 = t["settle"] + la._full(slew)
    f0 = r0 + t["window"]
    r1 = f0 + t["hold_phase"]
    f1 = r1 + t["window"]
    r2 = f1 + t["hold_phase"]
    t_end = r2 + t["window"]
    ds = t["data_slew"]
    d1, d2 = f0 + t["hold_phase"] / 4, f1 + t["hold_phase"] / 4
    ck = (False, [(r0, slew, True), (f0, slew, False), (r1, slew, True), (f1, slew, False),
                  (r2, slew, True)])
    d = (False, [(d1, ds, True), (d2, ds, False)])
    rows, infos = la._delay_runs(fb, "ckq", i_slew, ck, d, [(r1, True, True),
                                                           (r2, True, False)],
                                 fb.ck, t_end, "CK -> Q at the rising edge")
    return la._delay_entries(fb, fb.ck, "rising_edge", i_slew, rows, infos,
                             "CK -> Q at CK/CK_N rising, D turned over in the low phase "
                             "before it")


# --- setup and hold ---------------------------------------------------------------------

def _times(fb, i_slew):
    """(first rise, fall, measured rise, end) of a constraint run."""
    t = fb.t
    r0 = t["settle"] + la._full(SLEWS[i_slew])
    f0 = r0 + t["high_phase"]
    t_ck = f0 + t["hold_phase"]
    return r0, f0, t_ck, t_ck + t["latch_to"] + 10 * t["print_step"]


def _clock(fb, i_slew):
    r0, f0, t_ck, _ = _times(fb, i_slew)
    slew = SLEWS[i_slew]
    return (False, [(r0, slew, True), (f0, slew, False), (t_ck, slew, True)])


def _reference(fb, kind, d_up, i_slew):
    """The hold's reference: D stays at the old value through the measured edge."""
    _, _, _, t_end = _times(fb, i_slew)
    name = f"ff_{kind}_{'rise' if d_up else 'fall'}/s{i_slew}_ref"
    return fb.run(name, f"reference of the hold of D {'rising' if d_up else 'falling'}: "
                  f"CK rising, CK slew {SLEWS[i_slew] * 1e12:g} ps, D stays",
                  _clock(fb, i_slew), (not d_up, []), {fb.q: LOADS[0], fb.q_n: LOADS[0]},
                  t_end)


def _constraint_run(fb, kind, d_up, i_slew, x, tag, ref=None):
    """One run: the first rise stores the old value, CK falls, and D switches to the
    new value at t_ck - x (setup) or t_ck + x (hold). Returns (passed, margin, info)."""
    t, slew = fb.t, SLEWS[i_slew]
    _, f0, t_ck, t_end = _times(fb, i_slew)
    full = la._full(slew)
    t_d = t_ck - x if kind == "setup" else t_ck + x
    if t_d - full / 2 <= f0 + full / 2 or t_d + full / 2 >= t_ck + t["latch_to"]:
        raise GobiError(f"{fb.b.cell}: {kind} {x * 1e12:.6g} ps puts D's edge outside "
                        f"the clock's low phase and the capture window "
                        f"({t['hold_phase'] * 1e12:g} ps low, window to "
                        f"{t['latch_to'] * 1e12:g} ps)")
    old = not d_up
    name = f"ff_{kind}_{'rise' if d_up else 'fall'}/s{i_slew}_{tag}"
    waves, info = fb.run(name, f"{kind} of D {'rising' if d_up else 'falling'} against "
                         f"CK rising, slews {slew * 1e12:g} ps, D at CK "
                         f"{'-' if kind == 'setup' else '+'} {x * 1e12:.6g} ps",
                         _clock(fb, i_slew), (old, [(t_d, slew, d_up)]),
                         {fb.q: LOADS[0], fb.q_n: LOADS[0]}, t_end)
    if kind == "setup":
        margin = la._setup_margin(fb, waves, t_ck, d_up, info["run_dir"])
    else:
        margin = la._hold_margin(fb, waves, ref, t_ck, old, info["run_dir"])
    return margin >= 0, margin, info


def constraint_method(t):
    b0 = t["bracket"]
    return (f"D's 50 % time against CK's rising 50 %, D and CK at the index slew, "
            f"{LOADS[0] * 1e15:g} fF on Q and Q_N, the old value stored by a rising edge "
            f"{t['high_phase'] * 1e12:g} + {t['hold_phase'] * 1e12:g} ps before; "
            f"bisection, first bracket {b0[0] * 1e12:g} .. {b0[1] * 1e12:g} ps in "
            f"{t['first_steps']} steps, then the previous slew's result +- "
            f"{t['neighbour'] * 1e12:g} ps in {t['neighbour_steps']} steps, to "
            f"{t['resolution'] * 1e12:g} ps; the figure is the passing end. setup passes "
            f"when s (Q - Q_N) >= {t['hold_swing'] * 1e3:g} mV for the new value from CK + "
            f"{t['latch_from'] * 1e12:g} to CK + {t['latch_to'] * 1e12:g} ps; hold passes "
            f"when s (Q - Q_N) for the old value stays above {t['glitch_share']:g} of a "
            f"reference run's (D not switching) from CK to CK + "
            f"{t['latch_to'] * 1e12:g} ps and ends >= {t['hold_swing'] * 1e3:g} mV")


OPS = {"run": _constraint_run, "reference": _reference, "method": constraint_method,
       "edge": "rising"}


# --- the interface of the orchestration -------------------------------------------------

def tasks(cell, root="."):
    """CK -> Q per input slew (three loads each), one setup or hold chain per data edge."""
    out = [("ckq", i) for i in range(len(SLEWS))]
    out += [(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]
    return out


def run_task(cell, param, corner, root=".", levels=None, timing=None, char_dir=None,
             config=None, netlist=None, recipe=None, extracted=None):
    """One task of tasks(): {"entries": [...], "runs": n, "cpu_s": x}."""
    fb = FlopBench(cell, corner, root, levels, timing, char_dir, config, netlist, recipe,
                   extracted)
    kind, arg = param
    if kind == "ckq":
        entries = _ckq(fb, arg)
    elif kind in ("setup", "hold"):
        if arg not in ("rise", "fall"):
            raise GobiError(f"task {param!r}: the data edge is 'rise' or 'fall'")
        entries = la._constraint_chain(fb, kind, arg == "rise", OPS)
    else:
        raise GobiError(f"task {param!r}: unknown kind (known: {', '.join(KINDS)})")
    return {"entries": entries, "runs": sum(e["runs"] for e in entries),
            "cpu_s": round(sum(e["cpu_s"] for e in entries), 3)}


def collect(cell, results):
    """The entries of every task's result: CK -> Q and Q_N, then setup and hold."""
    out = la.collect(cell, results)
    got = sorted(e["timing_type"] for e in out)
    want = ["hold_rising", "rising_edge", "rising_edge", "setup_rising"]
    if got != want:
        raise GobiError(f"{cell}: a flop's entries are CK -> Q and Q_N (rising_edge), "
                        f"setup_rising and hold_rising; these are {got}")
    return out


# --- standalone -------------------------------------------------------------------------

def _pool_task(cell, param, corner, root, levels, timing, char_dir, config, netlist, recipe):
    return cell, run_task(cell, param, corner, root, levels, timing, char_dir, config,
                          netlist, recipe)


def characterise_flops(corner, cells=None, root=".", char_dir=None, jobs=None, config=None,
                       levels=None, timing=None, netlist=None, recipe=None):
    """Every task of `cells` in a process pool; each cell's entries go into
    CHAR_DIR/CORNER/CELL.json as "timing_arcs". netlist and recipe serve one cell."""
    cells = list(cells or FLOPS)
    if (netlist or recipe) and len(cells) != 1:
        raise GobiError("--netlist and --recipe name the files of one cell")
    work = [(c, p) for c in cells for p in tasks(c, root)]
    width = max(1, min(len(work), os.cpu_count() or 1, jobs or len(work)))
    results = {c: [] for c in cells}
    with concurrent.futures.ProcessPoolExecutor(max_workers=width) as pool:
        futs = [pool.submit(_pool_task, c, p, corner, root, levels, timing, char_dir,
                            config, netlist, recipe) for c, p in work]
        for f in futs:
            cell, res = f.result()
            results[cell].append(res)
    out = {}
    for cell in cells:
        entries = collect(cell, results[cell])
        fb = FlopBench(cell, corner, root, levels, timing, char_dir, config, netlist, recipe)
        la._record(fb.b, "timing_arcs", None, entries)
        out[cell] = {"runs": sum(r["runs"] for r in results[cell]),
                     "cpu_s": sum(r["cpu_s"] for r in results[cell]), "entries": entries}
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog=f"python3 -m {MODULE}")
    ap.add_argument("corner")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--root", default=".")
    ap.add_argument("--char-dir", default=None)
    ap.add_argument("--config", default=None)
    ap.add_argument("--netlist", default=None)
    ap.add_argument("--recipe", default=None)
    ap.add_argument("-j", "--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    try:
        res = characterise_flops(a.corner, a.cells or None, a.root, a.char_dir, a.jobs,
                                 a.config, netlist=a.netlist, recipe=a.recipe)
    except GobiError as e:
        print(f"ff_arcs: ERROR {e}", file=sys.stderr)
        return 1
    la.print_tables(res, a.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
