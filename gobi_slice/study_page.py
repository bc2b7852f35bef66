"""The generated tables of docs/study.md: the study's method on the paper's inputs and on
an ideal behavioural latch, and the latch study's runs on the extracted latches.

    python3 -m gobi_slice.study_page --page docs/study.md --out build/docs/study.md \\
        --run build/docs/study_run --sim build/sim

Region `rc_paper`: `rc_bound`, `r_max` and the eq. (12) worst case of gobi_slice.study on
the paper's inputs (C = 20 fF, V_LSB = 30 mV, I_1 = 300 uA, V_K = 70 mV, T_clk = 78 ps),
at R = 1.1, 1.123 and 1.125 kOhm.
Region `ideal_latch`: ngspice runs tests/cases/study/ideal_latch.sp (one thread, in the
run folder given, which is emptied first), and `assess` reads its raw file at five storing
phase offsets over -T_clk/4 .. +T_clk/4 (N = 16, M = 7, 10 GHz, first counted CK rise at
100 ps, V_S = 0.3 V, circular correlation).
Regions `study_offsets`, `study_scales`, `study_qualify` and `study_pairs`: the figures
that the study benches (`signoff sim signoff/gobi.toml study_LATCH --corner C --out
SIM/study_LATCH.C`, study.mk) printed in run.log and post.log. A missing run, a figure
missing or printed twice, or one that is not a number stops the page.

The figures are deterministic (closed forms; ngspice on fixed decks with one thread), so
`make` writes the page to build/docs/ and signoff's `rebuilt` compares it with docs/study.md.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import docgen, study, study_rc
from . import GobiError
from .datasheet import read_printed

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "study" / "ideal_latch.sp"
GENERATOR = "`python3 -m gobi_slice.study_page`"
STUDY_RUN = ("`signoff sim signoff/gobi.toml study_LATCH --corner tt` and `... --corner ss` "
             "(LATCH: rlatch, tislatch, rlatch_lp, tislatch_lp), run.log and post.log")
RUN = {"rc_paper": "`study.rc_bound`, `study.r_max` and `study.worst_case_vout` on the paper's inputs",
       "ideal_latch": "`ngspice -b ideal_latch.sp` (tests/cases/study/, one thread) read by "
                      "`study.assess`",
       "study_offsets": STUDY_RUN, "study_scales": STUDY_RUN, "study_qualify": STUDY_RUN,
       "study_pairs": STUDY_RUN}

PAPER = dict(c=20e-15, v_lsb=30e-3, i1=300e-6, v_k=70e-3, t_clk=78e-12)
RS = (1.1e3, 1.123e3, 1.125e3)
NGSPICE_STEPS = 1  # one ngspice run; a failing run is an error, never retried


def rc_table() -> str:
    p = PAPER
    rc = study.rc_bound(p["t_clk"], p["v_lsb"], p["v_k"])
    r = study.r_max(p["c"], p["t_clk"], p["v_lsb"], p["v_k"])
    rows = ["| figure | value |", "|---|---|",
            f"| rc_max_ps | {rc * 1e12:.4f} |", f"| r_max_ohm | {r:.2f} |"]
    for res in RS:
        v = float(study.worst_case_vout(p["t_clk"] / 2, res, p["c"], p["i1"], p["v_lsb"],
                                        p["v_k"]))
        sense = "negative: stores right" if v < 0 else "not negative: stores wrong"
        rows.append(f"| v_out(T_clk/2) at R = {res / 1e3:g} kOhm (eq. (12) worst case) "
                    f"| {v * 1e3:+.4f} mV ({sense}) |")
    return "\n".join(rows)


def ideal_latch_table(run_dir: Path) -> str:
    if shutil.which("ngspice") is None:
        raise GobiError("ngspice is not on PATH")
    if not DECK.is_file():
        raise GobiError(f"{DECK}: no such deck")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(DECK, run_dir / DECK.name)
    proc = subprocess.run(["ngspice", "-b", DECK.name], cwd=run_dir, capture_output=True,
                          text=True)
    (run_dir / "ngspice.log").write_text(proc.stdout + proc.stderr)
    raw = run_dir / "ideal_latch.raw"
    if proc.returncode != 0 or not raw.is_file():
        raise GobiError(f"ngspice on {DECK.name} failed (exit {proc.returncode}); "
                        f"see {run_dir / 'ngspice.log'}")
    plan = study.coherent(10e9, 16, 7)
    time, v = study.read_waveform(raw, "q", "q_n")
    offs = study.offset_grid(plan.t_clk, 5)
    res = study.assess(time, v, plan, 100e-12, 0.3, offs, "ck_low", "circular")
    head = "| offset (ps) | " + " | ".join(f"{a.offset * 1e12:+g}".replace("+0", "0")
                                          for a in res) + " |"
    rule = "|---|" + "---|" * len(res)
    peak = "| peak / (V_S N) | " + " | ".join(f"{a.correlation.peak_norm:.5f}"
                                            for a in res) + " |"
    mpk = "| m_peak | " + " | ".join(str(a.correlation.m_peak) for a in res) + " |"
    return "\n".join([head, rule, peak, mpk])


# The study's latches, their benches, the scales of the bias reference and the pairs.
LATCHES = {"gobi_rlatch_1": "study_rlatch", "gobi_tislatch_1": "study_tislatch",
           "gobi_rlatch_lp1": "study_rlatch_lp", "gobi_tislatch_lp1": "study_tislatch_lp"}
SCALES = {"x75": "0.75", "x100": "1", "x150": "1.5", "x200": "2"}
CORNERS = ("tt", "ss")
OFFSETS = 9
# Design review R17: a latch is compared only if every HBT keeps VBC <= 0.4 V at ss.
VBC_LIMIT = 0.4
PAIRS = (("(a) the paper's current ratio", "gobi_tislatch_lp1", "gobi_rlatch_1"),
         ("(b) equal current and load", "gobi_tislatch_lp1", "gobi_rlatch_lp1"),
         ("fast pair", "gobi_tislatch_1", "gobi_rlatch_1"))


class Run:
    """The figures one study bench printed at one corner, and its HBT comments."""

    def __init__(self, sim: Path, bench: str, corner: str):
        sub = Path(sim) / f"{bench}.{corner}" / "spec" / bench / corner
        if not sub.is_dir():
            raise GobiError(f"no run folder {sub} (make it with `signoff sim "
                            f"signoff/gobi.toml {bench} --corner {corner} --out "
                            f"{Path(sim) / f'{bench}.{corner}'}`)")
        self.where = f"{bench} at {corner}"
        self.figures: dict[str, float] = {}
        for log in ("run.log", "post.log"):
            if not (sub / log).is_file():
                raise GobiError(f"{sub / log}: no such log")
            for name, value, at in read_printed(sub / log):
                if name in self.figures:
                    raise GobiError(f"{self.where}: '{name}' is printed twice ({at})")
                self.figures[name] = value
        self.hbt = dict(re.findall(r"^\* vbc_max_hbt_(\w+) (\S+) at ",
                                   (sub / "post.log").read_text(), re.M))

    def __getitem__(self, name: str) -> float:
        if name not in self.figures:
            raise GobiError(f"{self.where}: no figure '{name}' in run.log or post.log")
        return self.figures[name]

    def offsets(self) -> list[float]:
        return [self[f"offset_ps_o{k}"] for k in range(OFFSETS)]


def read_runs(sim: Path) -> dict:
    runs = {(cell, c): Run(sim, bench, c) for cell, bench in LATCHES.items() for c in CORNERS}
    grid = {key: r.offsets() for key, r in runs.items()}
    first = next(iter(grid.values()))
    for key, offs in grid.items():
        if offs != first:
            raise GobiError(f"{runs[key].where}: storing phase offsets {offs}, not {first}")
    for r in runs.values():
        if r["v_s_mv"] != 150:
            raise GobiError(f"{r.where}: V_S = {r['v_s_mv']:g} mV, not 150 mV")
    return runs


def _p(x: float) -> str:
    return f"{x:+.3f}"


def offsets_table(runs: dict) -> str:
    offs = next(iter(runs.values())).offsets()
    head = "| latch | corner | " + " | ".join(f"{o:+g}".replace("+0", "0") for o in offs) + " |"
    rows = [head, "|---|---|" + "---|" * len(offs)]
    for cell in LATCHES:
        for c in CORNERS:
            r = runs[cell, c]
            rows.append(f"| {cell} | {c} | " + " | ".join(
                _p(r[f"peak_x100_o{k}"]) for k in range(OFFSETS)) + " |")
    return "\n".join(rows)


def scales_table(runs: dict) -> str:
    rows = ["| latch | scale | tt: tail (uA) | tt: at 0 | tt: least | ss: tail (uA) | "
            "ss: at 0 | ss: least | ss: largest VBC (V) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for cell in LATCHES:
        tt, ss = runs[cell, "tt"], runs[cell, "ss"]
        for tag, scale in SCALES.items():
            vbc = ss[f"vbc_max_v_{tag}"]
            mark = "" if vbc <= VBC_LIMIT else " (over 0.4)"
            rows.append(f"| {cell} | {scale} | {tt[f'tail_ua_{tag}']:.0f} | "
                        f"{_p(tt[f'peak_{tag}_off0'])} | {_p(tt[f'peak_{tag}_min'])} | "
                        f"{ss[f'tail_ua_{tag}']:.0f} | {_p(ss[f'peak_{tag}_off0'])} | "
                        f"{_p(ss[f'peak_{tag}_min'])} | {vbc:+.3f}{mark} |")
    return "\n".join(rows)


def qualifies(runs: dict, cell: str) -> bool:
    return runs[cell, "ss"]["vbc_max_v_x100"] <= VBC_LIMIT


def qualify_table(runs: dict) -> str:
    rows = ["| latch | largest VBC at ss, scale 1 (V) | HBT | compared |", "|---|---|---|---|"]
    for cell in LATCHES:
        ss = runs[cell, "ss"]
        hbt = ss.hbt.get("x100")
        if hbt is None:
            raise GobiError(f"{ss.where}: post.log names no HBT for vbc_max_v_x100")
        word = "yes" if qualifies(runs, cell) else "no"
        rows.append(f"| {cell} | {ss['vbc_max_v_x100']:+.3f} | {hbt} | {word} |")
    return "\n".join(rows)


def pairs_table(runs: dict) -> str:
    rows = ["| pair | corner | current ratio | TIS-latch at 0 | TIS-latch least | "
            "R-latch at 0 | R-latch least | compared |",
            "|---|---|---|---|---|---|---|---|"]
    for label, tis, rl in PAIRS:
        out = [c for c in (tis, rl) if not qualifies(runs, c)]
        verdict = "yes" if not out else "no: " + ", ".join(
            f"{c} VBC {runs[c, 'ss']['vbc_max_v_x100']:+.2f} V at ss" for c in out)
        for c in CORNERS:
            a, b = runs[tis, c], runs[rl, c]
            ratio = a["tail_ua_x100"] / b["tail_ua_x100"]
            rows.append(f"| {label}: {tis} / {rl} | {c} | {ratio:.2f} | "
                        f"{_p(a['peak_x100_off0'])} | {_p(a['peak_x100_min'])} | "
                        f"{_p(b['peak_x100_off0'])} | {_p(b['peak_x100_min'])} | {verdict} |")
    return "\n".join(rows)


def build(page: Path, out: Path, run_dir: Path, sim: Path) -> None:
    text = page.read_text(encoding="utf-8")
    runs = read_runs(sim)
    regions = {"rc_paper": rc_table(), "ideal_latch": ideal_latch_table(run_dir),
               "study_offsets": offsets_table(runs), "study_scales": scales_table(runs),
               "study_qualify": qualify_table(runs), "study_pairs": pairs_table(runs)}
    regions |= study_rc.regions(sim, docgen.keys(text, str(page)))
    filled = docgen.fill(text, regions, generator=GENERATOR, run=RUN | study_rc.RUNS,
                         where=str(page))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(filled, encoding="utf-8")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m gobi_slice.study_page",
                                 description=__doc__.split("\n\n")[0])
    ap.add_argument("--page", type=Path, default=ROOT / "docs" / "study.md")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--run", type=Path, required=True, help="run folder (emptied first)")
    ap.add_argument("--sim", type=Path, required=True,
                    help="folder of the study benches' run folders (build/sim)")
    args = ap.parse_args(argv)
    try:
        build(args.page, args.out, args.run, args.sim)
    except (GobiError, docgen.DocGenError, OSError) as exc:
        print(f"study_page: ERROR {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
