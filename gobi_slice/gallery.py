"""Device gallery: one GDS per (device, path) at the sizes the cells use, each run
through the kit's DRC, and the layout extraction of the kit's KLayout LVS deck and of
Magic, so that gobi_slice.devices.PATHS can be chosen on figures.

    python3 -m gobi_slice.gallery --out build/gallery [--jobs 3]

Writes OUT/run_<UTC time>/ (GDS, Magic's files, the DRC and extraction runs, results.json)
and OUT/report.md (also copied into the run folder).  DRC: the kit's run_drc.py with
--no_density --mp=1 --density_thr=2 (antenna is off unless asked; density aside; the
last option is only the decks' thread count); every other rule is run, recommended
rules included.  At most --jobs (3 at most) GDS are checked at once.

Exit status: 0 when every build, DRC run and extraction ran and its report was read
(whatever the errors found); 1 when one of them could not run or its report could not
be read; 2 on bad arguments.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, asdict
from datetime import datetime, timezone
from pathlib import Path

import klayout.db as db

from gobi_slice import GobiError
from gobi_slice import devices, docgen

# (kind, sizes in SI units, note).  Sizes the cells use; the rhigh size is none of the
# bleeds' (they are bent), and is here so that PATHS['rhigh'] rests on a run too.
SIZES = [
    ("npn13G2", {"Nx": 1}, ""),
    ("npn13G2", {"Nx": 2}, ""),
    ("npn13G2", {"Nx": 4}, ""),
    ("rppd", {"w": 1e-6, "l": 2.9e-6}, ""),
    ("rppd", {"w": 0.5e-6, "l": 2e-6}, ""),
    ("rppd", {"w": 1e-6, "l": 4.8e-6}, ""),
    ("rsil", {"w": 0.5e-6, "l": 5e-6}, ""),
    ("rhigh", {"w": 0.5e-6, "l": 2e-6}, "not used by the cells"),
    ("ptap1", {"w": 0.78e-6, "l": 0.78e-6}, ""),
    ("ptap1", {"w": 1e-6, "l": 1e-6}, ""),
    ("ntap1", {"w": 1e-6, "l": 1e-6}, ""),
]
PATH_NAMES = ("klayout", "magic")
TOP = "TOP"
MAX_JOBS = 3
# run_drc.py hands --density_thr to every deck as its thread count (default: all cores);
# 2 threads a run keeps 3 runs at once within this 8-core machine's share.
DRC_THREADS = 2
DRC_TIMEOUT_S = 1800
EXTRACT_TIMEOUT_S = 600

# The name each extraction gives the device (model name, lower case).
MODEL = {"npn13G2": "npn13g2", "rsil": "rsil", "rppd": "rppd", "rhigh": "rhigh",
         "ptap1": "ptap1", "ntap1": "ntap1"}


@dataclass
class Entry:
    kind: str
    size: str
    path: str
    note: str = ""
    gds: str = ""
    cell: str = ""
    bbox_um: str = ""
    terminals: str = ""
    build_error: str = ""
    drc_ran: bool = False
    drc_problem: str = ""
    drc_errors: dict = field(default_factory=dict)
    drc_wall_s: float = 0.0
    drc_cmd: str = ""
    lvs_ran: bool = False
    lvs_problem: str = ""
    lvs_devices: dict = field(default_factory=dict)
    magic_ran: bool = False
    magic_problem: str = ""
    magic_devices: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.kind}_{self.size}_{self.path}".replace(".", "p").replace("=", "").replace(" ", "_")

    def runs_ok(self):
        return (not self.build_error and self.drc_ran and self.lvs_ran and self.magic_ran)


def size_text(kind, sizes):
    if kind == "npn13G2":
        return f"Nx={sizes['Nx']}"
    s = f"w={sizes['w'] * 1e6:g}u l={sizes['l'] * 1e6:g}u"
    if sizes.get("b"):
        s += f" b={sizes['b']}"
    return s


def kit_klayout():
    return devices.kit_dir() / "libs.tech" / "klayout"


# ------------------------------------------------------------------------ build

def build(entry, sizes, run):
    """Draw one device into its own layout under TOP and write its GDS."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    try:
        dev = devices.make_device(ly, entry.kind, sizes, entry.path, workdir=(run / "magic").resolve())
    except GobiError as exc:
        entry.build_error = str(exc)
        return
    top.insert(db.CellInstArray(dev.cell.cell_index(), db.Trans()))
    gds = (run / "gds" / f"{entry.name}.gds").resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False   # plain geometry: the GDS does not need the PCell library
    ly.write(str(gds), opt)
    entry.gds = str(gds)
    entry.cell = dev.cell.name
    b = dev.bbox
    entry.bbox_um = f"{b.width():.3f} x {b.height():.3f}"
    entry.terminals = ", ".join(f"{k}:{v.count()}" for k, v in dev.terminals.items())


# -------------------------------------------------------------------------- DRC

def read_lyrdb(path):
    """{rule: count} from a KLayout report database."""
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(str(path))
    counts = {}
    for item in r.each_item():
        cat = r.category_by_id(item.category_id())
        name = cat.name() if cat is not None else "?"
        counts[name] = counts.get(name, 0) + 1
    return counts


def _fresh(rdir):
    """An empty run folder of its own for one tool run."""
    if rdir.exists():
        shutil.rmtree(rdir)
    rdir.mkdir(parents=True)
    return rdir


def run_drc(entry, run):
    rdir = _fresh(run / "drc" / entry.name)
    script = kit_klayout() / "tech" / "drc" / "run_drc.py"
    cmd = [sys.executable, str(script), f"--path={entry.gds}", f"--topcell={TOP}",
           f"--run_dir={rdir}", "--no_density", "--mp=1", f"--density_thr={DRC_THREADS}"]
    entry.drc_cmd = " ".join(["python3", "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py",
                              f"--path={Path(entry.gds).name}", f"--topcell={TOP}",
                              "--run_dir=DIR", "--no_density", "--mp=1", f"--density_thr={DRC_THREADS}"])
    t0 = time.monotonic()
    try:
        r = subprocess.run(cmd, cwd=rdir, capture_output=True, text=True,
                           timeout=DRC_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as exc:
        entry.drc_problem = f"DRC did not run: {exc}"
        return
    entry.drc_wall_s = time.monotonic() - t0
    (rdir / "run_drc.out").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    # run_drc.py exits 0 on no violations and 1 on violations, and also 1 when a deck
    # fails: read its report and its logs, never the exit code alone.
    stem = Path(entry.gds).stem
    reports = sorted(rdir.glob("*.lyrdb"))
    full = rdir / f"{stem}_{TOP}_full.lyrdb"
    if full.exists():
        report = full
    elif len(reports) == 1:
        report = reports[0]
    else:
        entry.drc_problem = (f"DRC exit {r.returncode}, no single report "
                             f"({[p.name for p in reports]}); see {rdir / 'run_drc.out'}")
        return
    if "Traceback" in r.stderr or "exception" in r.stderr.lower():
        entry.drc_problem = f"DRC raised an exception (exit {r.returncode}); see {rdir / 'run_drc.out'}"
        return
    # the two decks run with --mp=1: main and sg13g2_maximal; both must have logged
    logs = {p.name for p in rdir.glob(f"{stem}_{TOP}_*.log")}
    for deck in ("main", "sg13g2_maximal"):
        if f"{stem}_{TOP}_{deck}.log" not in logs:
            entry.drc_problem = f"DRC deck {deck} left no log in {rdir}"
            return
    try:
        counts = read_lyrdb(report)
    except Exception as exc:
        entry.drc_problem = f"DRC report {report} unreadable: {exc}"
        return
    total = sum(counts.values())
    if r.returncode not in (0, 1) or (r.returncode == 0) != (total == 0):
        entry.drc_problem = (f"DRC exit {r.returncode} does not match its report "
                             f"({total} errors in {report.name})")
        return
    entry.drc_errors = counts
    entry.drc_ran = True


# ------------------------------------------------------------------- extraction

def _spice_devices(text):
    """{model: count} of device lines in a SPICE netlist (subckt calls left out)."""
    lines, cur = [], ""
    for raw in text.splitlines():
        if raw.startswith("+"):
            cur += " " + raw[1:]
            continue
        if cur:
            lines.append(cur)
        cur = raw
    if cur:
        lines.append(cur)
    subckts = {l.split()[1] for l in lines if l.lower().startswith(".subckt") and len(l.split()) > 1}
    out = {}
    for l in lines:
        s = l.strip()
        if not s or s[0] in "*.":
            continue
        toks = [t for t in s.split() if "=" not in t]
        if len(toks) < 2:
            continue
        # a call of a subckt has no parameters; a device has (w=, l=, Nx=, A= ...).
        # Both extractions name a subckt after its cell, which for a PCell is the
        # device's own name (rppd, npn13G2).
        if toks[-1] in subckts and len(toks) == len(s.split()):
            continue
        model = toks[-1].lower()
        out[model] = out.get(model, 0) + 1
    return out


def run_lvs_extract(entry, run):
    rdir = _fresh(run / "lvs" / entry.name)
    script = kit_klayout() / "tech" / "lvs" / "run_lvs.py"
    cmd = [sys.executable, str(script), f"--layout={entry.gds}", f"--topcell={TOP}",
           f"--run_dir={rdir}", "--net_only"]
    try:
        r = subprocess.run(cmd, cwd=rdir, capture_output=True, text=True,
                           timeout=EXTRACT_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as exc:
        entry.lvs_problem = f"LVS extraction did not run: {exc}"
        return
    (rdir / "run_lvs.out").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    cirs = sorted(rdir.glob("*_extracted.cir"))
    if r.returncode != 0 or len(cirs) != 1:
        entry.lvs_problem = f"LVS extraction exit {r.returncode}, netlists {[c.name for c in cirs]}"
        return
    entry.lvs_devices = _spice_devices(cirs[0].read_text())
    entry.lvs_ran = True


_MAGIC_EXT_TCL = """\
gds readonly true
if {[catch {gds read %(gds)s} err]} { puts "GOBI_ERROR $err"; quit -noprompt }
if {[catch {load %(top)s -silent} err]} { puts "GOBI_ERROR $err"; quit -noprompt }
if {[catch {extract all; ext2spice lvs; ext2spice -o %(top)s.spice} err]} {
    puts "GOBI_ERROR $err"; quit -noprompt
}
puts "GOBI_DONE"
quit -noprompt
"""


def run_magic_extract(entry, run):
    rdir = _fresh(run / "magic_ext" / entry.name)
    (rdir / "ext.tcl").write_text(_MAGIC_EXT_TCL % {"gds": Path(entry.gds).resolve(), "top": TOP})
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(devices.magic_rcfile()), "ext.tcl"]
    try:
        r = subprocess.run(cmd, cwd=rdir, capture_output=True, text=True,
                           timeout=EXTRACT_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as exc:
        entry.magic_problem = f"Magic extraction did not run: {exc}"
        return
    (rdir / "magic.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    spice = rdir / f"{TOP}.spice"
    if r.returncode != 0 or "GOBI_DONE" not in r.stdout or not spice.is_file():
        m = re.search(r"GOBI_ERROR (.*)", r.stdout)
        entry.magic_problem = f"Magic extraction failed: {m.group(1) if m else 'exit ' + str(r.returncode)}"
        return
    entry.magic_devices = _spice_devices(spice.read_text())
    entry.magic_ran = True


def check(entry, run):
    if entry.build_error:
        return entry
    for step, problem in ((run_drc, "drc_problem"), (run_lvs_extract, "lvs_problem"),
                          (run_magic_extract, "magic_problem")):
        try:
            step(entry, run)
        except Exception as exc:  # recorded as a run that could not run, never a pass
            setattr(entry, problem, f"{step.__name__} raised {exc!r}")
    return entry


# ----------------------------------------------------------------------- choice

def _recognised(devs, kind):
    return devs == {MODEL[kind]: 1}


def choose(entries):
    """{kind: (path or None, reason)} from the gallery's figures.

    A path qualifies for a kind when, at every gallery size, it built, the DRC ran with
    0 errors, and the kit's LVS extraction found exactly one device of the kind.  The
    kit's PCell is taken when it qualifies (it is what the LVS deck is written for);
    else Magic's when it does."""
    out = {}
    for kind in dict.fromkeys(e.kind for e in entries):
        ok = {}
        why = {}
        for path in PATH_NAMES:
            es = [e for e in entries if e.kind == kind and e.path == path]
            bad = []
            for e in es:
                if e.build_error:
                    bad.append(f"{e.size}: did not build")
                elif not e.runs_ok():
                    bad.append(f"{e.size}: a run failed")
                else:
                    if e.drc_errors:
                        bad.append(f"{e.size}: DRC " + ", ".join(sorted(e.drc_errors)))
                    if not _recognised(e.lvs_devices, kind):
                        bad.append(f"{e.size}: LVS extraction gives {e.lvs_devices or 'no device'}")
            ok[path] = bool(es) and not bad
            why[path] = "; ".join(bad)
        if ok["klayout"]:
            reason = "0 DRC errors and one " + MODEL[kind] + " from the kit's LVS extraction at every size"
            if not ok["magic"]:
                reason += "; magic: " + why["magic"]
            out[kind] = ("klayout", reason)
        elif ok["magic"]:
            out[kind] = ("magic", "klayout: " + why["klayout"])
        else:
            out[kind] = (None, "klayout: " + why["klayout"] + " | magic: " + why["magic"])
    return out


# ----------------------------------------------------------------------- report

def _fmt_devs(d, ran, problem):
    if not ran:
        return f"RUN FAILED ({problem})" if problem else "not run"
    return ", ".join(f"{k} x{v}" for k, v in sorted(d.items())) or "no device"


def report(entries, choice, run, argv, started, wall):
    lines = [
        "# Device gallery",
        "",
        f"Run: `python3 -m gobi_slice.gallery {' '.join(argv)}`, started {started} UTC, "
        f"{wall:.0f} s wall; files in `{os.path.relpath(run)}`.",
        "DRC: the kit's `run_drc.py --no_density --mp=1 --density_thr=2` (antenna off, density aside; all other "
        "rules on, recommended included). LVS extr.: the kit's `run_lvs.py --net_only`. "
        "Magic extr.: Magic 8.3 `extract all; ext2spice lvs` on the GDS read with `gds readonly true`.",
        "",
        "| device | size | path | DRC errors | DRC errors by rule | DRC wall s | LVS extr. | Magic extr. |",
        "| --- | --- | --- | ---: | --- | ---: | --- | --- |",
    ]
    lines += [_entry_row(e, wall=True) for e in entries]
    lines += ["", "## Choice", ""] + _choice_rows(choice)
    return "\n".join(lines) + "\n"


def _entry_row(e, wall):
    """One GDS's row; with `wall`, the DRC run's wall time too (report.md only)."""
    note = f" ({e.note})" if e.note else ""
    wall_cell = " |" if wall else ""
    if e.build_error:
        return f"| {e.kind} | {e.size}{note} | {e.path} | BUILD FAILED | {e.build_error} |{wall_cell} | |"
    if e.drc_ran:
        total = str(sum(e.drc_errors.values()))
        by_rule = ", ".join(f"{k}: {v}" for k, v in sorted(e.drc_errors.items())) or "-"
    else:
        total, by_rule = "RUN FAILED", e.drc_problem
    wall_cell = f" {e.drc_wall_s:.0f} |" if wall else ""
    return (f"| {e.kind} | {e.size}{note} | {e.path} | {total} | {by_rule} |{wall_cell} "
            f"{_fmt_devs(e.lvs_devices, e.lvs_ran, e.lvs_problem)} | "
            f"{_fmt_devs(e.magic_devices, e.magic_ran, e.magic_problem)} |")


def _choice_rows(choice):
    rows = ["| kind | path | why | gobi_slice.devices.PATHS |", "| --- | --- | --- | --- |"]
    for kind, (path, why) in choice.items():
        cur = devices.PATHS.get(kind)
        same = "same" if cur == path else f"**{cur}: differs**"
        rows.append(f"| {kind} | {path or 'none'} | {why} | {same} |")
    for kind in devices.KINDS:
        if kind not in choice:
            rows.append(f"| {kind} | (not in the gallery) | | {devices.PATHS.get(kind)} |")
    return rows


def page_tables(entries, choice):
    """The tables of docs/devices.md: every GDS's DRC and extraction results, and the choice
    of path per kind. No wall times: the page is compared by signoff's `rebuilt` check, so
    it holds only what the same GDS and decks give again."""
    rows = ["| device | size | path | DRC errors | DRC errors by rule | LVS extr. | Magic extr. |",
            "| --- | --- | --- | ---: | --- | --- | --- |"]
    rows += [_entry_row(e, wall=False) for e in entries]
    pick = _choice_rows(choice)
    return {"gallery": "\n".join(rows), "choice": "\n".join(pick)}


# ------------------------------------------------------------------------- main

def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="python3 -m gobi_slice.gallery", description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default="build/gallery", help="output folder (a run folder is made in it)")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"GDS checked at once, 1..{MAX_JOBS}")
    ap.add_argument("--only", action="append", default=[], help="only these device kinds (repeatable)")
    ap.add_argument("--page", help="a page with generated regions `gallery` and `choice` (docs/devices.md)")
    ap.add_argument("--page-out", help="where the filled page is written (with --page)")
    args = ap.parse_args(argv)
    if bool(args.page) != bool(args.page_out):
        ap.error("--page and --page-out go together")
    if args.page and args.only:
        ap.error("--page needs the whole gallery, not --only")
    if not 1 <= args.jobs <= MAX_JOBS:
        ap.error(f"--jobs must be 1..{MAX_JOBS}")
    unknown = set(args.only) - set(devices.KINDS)
    if unknown:
        ap.error(f"unknown kind(s) {sorted(unknown)}")

    started_dt = datetime.now(timezone.utc)
    started = started_dt.strftime("%Y-%m-%d %H:%M:%S")
    out = Path(args.out)
    run = out / started_dt.strftime("run_%Y%m%d_%H%M%S")
    run.mkdir(parents=True, exist_ok=False)
    run = run.resolve()
    t0 = time.monotonic()

    entries, sizes_of = [], {}
    for kind, sizes, note in SIZES:
        if args.only and kind not in args.only:
            continue
        for path in PATH_NAMES:
            e = Entry(kind=kind, size=size_text(kind, sizes), path=path, note=note)
            entries.append(e)
            sizes_of[id(e)] = sizes
    try:
        devices.load_kit()
    except GobiError as exc:
        print(f"gallery: {exc}", file=sys.stderr)
        return 1
    for e in entries:
        build(e, sizes_of[id(e)], run)
        print(f"built {e.name}: {e.build_error or e.bbox_um + ' um'}", flush=True)

    with ThreadPoolExecutor(max_workers=args.jobs) as ex:
        for e in ex.map(lambda x: check(x, run), entries):
            if not e.build_error:
                drc = (f"{sum(e.drc_errors.values())} DRC errors in {e.drc_wall_s:.0f} s"
                       if e.drc_ran else f"DRC RUN FAILED: {e.drc_problem}")
                print(f"checked {e.name}: {drc}", flush=True)

    choice = choose(entries)
    text = report(entries, choice, run, argv, started, time.monotonic() - t0)
    (run / "report.md").write_text(text)
    (out / "report.md").write_text(text)
    (run / "results.json").write_text(json.dumps(
        {"started_utc": started, "argv": argv, "entries": [asdict(e) for e in entries],
         "choice": {k: list(v) for k, v in choice.items()}}, indent=1))
    print(text)
    failed = [e.name for e in entries if not e.runs_ok()]
    if args.page and not failed:
        try:
            page = Path(args.page).read_text(encoding="utf-8")
            filled = docgen.fill(page, page_tables(entries, choice),
                                 generator="`python3 -m gobi_slice.gallery`",
                                 run="the gallery's GDS through the kit's DRC and LVS decks and Magic",
                                 where=args.page)
        except (OSError, docgen.DocGenError) as exc:
            print(f"gallery: {exc}", file=sys.stderr)
            return 1
        Path(args.page_out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.page_out).write_text(filled, encoding="utf-8")
    if failed:
        print(f"gallery: {len(failed)} run(s) could not run or be read: {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
