"""Schematic sweep of gobi_tislatch_lp1's split I_1 / I_2, R_C and R_F on bench tislatch_lp."""

import argparse
import csv
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gobi_slice import headroom

NAME = "gobi_tislatch_lp1"
SCHEMATIC = Path(__file__).with_name(NAME + ".spice")
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"

# kit's rppd at tt: rsh_rppd 260 Ohm, weff = w + 6 nm, rzspec 35 Ohm um at each contact
RSH = 260.0
DW = 0.006
RZ = 35.0

# tail current against RE on VB from 250 uA into gobi_tail_1: I RE = VX + VT ln(250 uA / I),
# VX fitted to each tail on the schematic at tt
VX1 = 0.1705
VX2 = 0.1678
VT = 0.02585
I_REF = 250.0

FIGURES = ("tail_ua", "swing_mv", "clk_q_ps", "clk_q_diff_ps", "fmax_ghz")
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class SweepError(Exception):
    pass


def rppd_length(ohms, w_um, bends=0):
    """Length (um) of each of the bends + 1 legs of an rppd of `ohms` at tt; a bend adds
    2 weff / kappa + ps (kappa 1.85, ps 0.18 um) to the body."""
    body = ohms - 2 * RZ / w_um
    if body <= 0:
        raise SweepError(f"rppd of {ohms:.0f} Ohm at w {w_um} um is below its contacts' resistance")
    leff = body * (w_um + DW) / RSH
    leg = (leff - bends * (2 / 1.85 * (w_um + DW) + 0.18)) / (bends + 1)
    if leg <= 0:
        raise SweepError(f"rppd of {ohms:.0f} Ohm is too short for {bends} bends")
    return leg


def tail_ohms(i_ua, vx):
    return (vx + VT * math.log(I_REF / i_ua)) / (i_ua * 1e-6)


# bent as drawn: R_F stands in its column, I_1's emitter resistor lies beside XRE2
BENDS = {"XRE1": 2, "XRFA": 2, "XRFB": 2}


def sizes(i1_ua, total_ua, rc_ohms, rf_ohms):
    """Lengths (um, rounded to 10 nm) of the cell's resistors for one point."""
    i2_ua = total_ua - i1_ua
    return {
        "XRE1": (round(rppd_length(tail_ohms(i1_ua, VX1), 0.5, BENDS["XRE1"]), 2), BENDS["XRE1"]),
        "XRE2": (round(rppd_length(tail_ohms(i2_ua, VX2), 1.0), 2), 0),
        "XRCA": (round(rppd_length(rc_ohms, 0.5), 2), 0),
        "XRCB": (round(rppd_length(rc_ohms, 0.5), 2), 0),
        "XRFA": (round(rppd_length(rf_ohms, 0.5, BENDS["XRFA"]), 2), BENDS["XRFA"]),
        "XRFB": (round(rppd_length(rf_ohms, 0.5, BENDS["XRFB"]), 2), BENDS["XRFB"]),
    }


def resized(text, lengths):
    """The schematic with each named instance's l= and b= set from (length, bends);
    every name must occur once, with one l= and one b=."""
    out = []
    seen = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in lengths:
            length, bends = lengths[words[0]]
            new, n = re.subn(r"\bl=\S+", f"l={length}u", line)
            new, m = re.subn(r"\bb=\S+", f"b={bends}", new)
            if n != 1 or m != 1:
                raise SweepError(f"{words[0]}: no single l= and b= on its card")
            seen.add(words[0])
            line = new
        out.append(line)
    missing = set(lengths) - seen
    if missing:
        raise SweepError(f"not in the schematic: {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def figures(log_text):
    """Every `name = number` the bench printed, in order, by name."""
    found = {}
    for line in log_text.splitlines():
        m = LINE.match(line.strip())
        if m:
            try:
                value = float(m.group(2))
            except ValueError:
                raise SweepError(f"garbled figure line: {line.strip()}") from None
            if not math.isfinite(value):
                raise SweepError(f"figure not finite: {line.strip()}")
            found.setdefault(m.group(1), []).append(value)
    for name in FIGURES:
        if name not in found:
            raise SweepError(f"run log has no {name}")
    if len(found["clk_q_ps"]) != 4 or len(found["swing_mv"]) != 4:
        raise SweepError("run log lacks one of the two passes' edges")
    return found


def judge(point, limits):
    """Reasons why a measured point is out (none: it is admissible)."""
    if point.get("error"):
        return [point["error"]]
    out = []
    if point["vbc_max_v"] > limits["vbc_max_v"]:
        out.append(f"VBC {point['vbc_max_v']:.3f} V")
    if point["swing_min_mv"] < limits["swing_min_mv"]:
        out.append(f"swing {point['swing_min_mv']:.1f} mV")
    if point["vce_max_v"] > limits["vce_max_v"]:
        out.append(f"VCE {point['vce_max_v']:.3f} V")
    if point["tail_ua"] > limits["tail_max_ua"]:
        out.append(f"current {point['tail_ua']:.1f} uA")
    return out


MEASURED = ("tail_ua", "swing_min_mv", "clk_q_ps", "clk_q_diff_ps", "fmax_ghz", "vbc_max_v",
            "vbc_hbt", "vce_max_v")


def merge(runs):
    """One point's runs (corners, supplies) as one: the worst of each figure."""
    if not runs:
        raise SweepError("a point with no runs")
    for r in runs:
        if r.get("error"):
            return {"error": r["error"]}
    out = dict(max(runs, key=lambda r: r["vbc_max_v"]))
    for key in ("tail_ua", "clk_q_ps", "clk_q_diff_ps", "vce_max_v"):
        out[key] = max(r[key] for r in runs)
    for key in ("swing_min_mv", "fmax_ghz"):
        out[key] = min(r[key] for r in runs)
    return out


def _cell(v):
    if v is None:
        return ""
    return f"{v:.4g}" if isinstance(v, float) else str(v)


def fastest(points, limits):
    """The admissible point of least clk_q_ps (the worst of its edges and passes)."""
    if not points:
        raise SweepError("no points")
    ok = [p for p in points if not judge(p, limits)]
    if not ok:
        raise SweepError("no admissible point")
    return min(ok, key=lambda p: p["clk_q_ps"])


def run_point(template, folder, text):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(template / "run.sp", folder / "run.sp")
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "cells.spice").write_text(cell_library(template, text))
    with open(folder / "run.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"),
                            timeout=900).returncode
    if rc != 0:
        raise SweepError(f"ngspice exited {rc} in {folder}")
    raw = folder / "tislatch_lp.raw"
    try:
        found = figures((folder / "run.log").read_text())
    except SweepError as e:
        raw.unlink(missing_ok=True)
        return {"error": str(e)}
    rows = headroom.headroom(str(raw), [str(folder / "run.sp"), str(folder / "cells.spice")],
                             [("xdut", NAME)], t_from=1e-9)
    raw.unlink()
    worst_vbc = max(rows, key=lambda r: r.vbc_max.value)
    return {
        "tail_ua": max(found["tail_ua"]),
        "swing_min_mv": min(found["swing_mv"]),
        "clk_q_ps": max(found["clk_q_ps"]),
        "clk_q_diff_ps": max(found["clk_q_diff_ps"]),
        "fmax_ghz": min(found["fmax_ghz"]),
        "vbc_max_v": worst_vbc.vbc_max.value,
        "vbc_hbt": worst_vbc.hbt.path,
        "vce_max_v": max(r.vce_max.value for r in rows),
    }


def cell_library(template, text):
    """The template's cells.spice with this cell's subcircuit replaced."""
    lib = (template / "cells.spice").read_text()
    body = re.search(rf"^\.subckt {NAME} .*?^\.ends {NAME}$", text, re.M | re.S | re.I)
    if not body:
        raise SweepError(f"no subcircuit {NAME}")
    new, n = re.subn(rf"^\.subckt {NAME} .*?^\.ends {NAME}$", lambda _: body.group(0), lib,
                     flags=re.M | re.S | re.I)
    if n != 1:
        raise SweepError(f"{template}/cells.spice holds no single {NAME}")
    return new


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--template", action="append", required=True, type=Path,
                    help="a run folder of `signoff sim ... tislatch_lp --schematic` (repeatable)")
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--total", type=float, default=250.0)
    ap.add_argument("--i1", default="50,60,70,80", help="I_1 targets, uA")
    ap.add_argument("--swing", default="0.17,0.185", help="R_C (I_2 - I_1) targets at tt, V")
    ap.add_argument("--drop", default="0.30,0.33,0.36,0.39", help="I_1 (R_C + R_F) targets at tt, V")
    ap.add_argument("--point", action="append", default=[],
                    help="an explicit point I1,RC,RF (uA, Ohm, Ohm) in place of the grid")
    ap.add_argument("--vbc-max", type=float, default=0.4)
    ap.add_argument("--swing-min", type=float, default=160.0)
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)

    if args.point:
        grid = [tuple(float(v) for v in p.split(",")) for p in args.point]
    else:
        grid = []
        for i1, sw, drop in itertools.product(*(map(float, s.split(",")) for s in (args.i1, args.swing, args.drop))):
            rc = sw / ((args.total - 2 * i1) * 1e-6)
            rf = drop / (i1 * 1e-6) - rc
            grid.append((i1, round(rc), round(rf)))
    limits = {"vbc_max_v": args.vbc_max, "swing_min_mv": args.swing_min, "vce_max_v": 1.6,
              "tail_max_ua": 260.0}

    text = SCHEMATIC.read_text()
    jobs = []
    for n, (i1, rc, rf) in enumerate(grid):
        lengths = sizes(i1, args.total, rc, rf)
        for template in args.template:
            folder = args.out / f"p{n:03d}" / template.name
            jobs.append(((n, i1, rc, rf, template.name, lengths), template, folder, resized(text, lengths)))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda j: (j[0], run_point(j[1], j[2], j[3])), jobs))

    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / "sweep.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["point", "i1_ua", "rc_ohm", "rf_ohm", "run", "re1_um", "re2_um", "rc_um",
                    "rf_um", *MEASURED, "out"])
        for (n, i1, rc, rf, run, lengths), r in results:
            w.writerow([n, i1, rc, rf, run, *(lengths[k][0] for k in ("XRE1", "XRE2", "XRCA", "XRFA")), *(_cell(r.get(k)) for k in MEASURED),
                        "; ".join(judge(r, limits))])
    print((args.out / "sweep.csv").read_text(), end="")

    runs = {}
    for (n, i1, rc, rf, run, lengths), r in results:
        runs.setdefault((n, i1, rc, rf), []).append(r)
    points = [{"i1_ua": i1, "rc_ohm": rc, "rf_ohm": rf, **merge(rs)} for (n, i1, rc, rf), rs in runs.items()]
    try:
        best = fastest(points, limits)
    except SweepError as e:
        print(f"sweep: {e}")
        return 1
    print(f"fastest admissible: I_1 {best['i1_ua']:g} uA, R_C {best['rc_ohm']} Ohm, R_F {best['rf_ohm']} Ohm, "
          f"clk_q {best['clk_q_ps']:.2f} ps, swing {best['swing_min_mv']:.1f} mV, VBC {best['vbc_max_v']:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
