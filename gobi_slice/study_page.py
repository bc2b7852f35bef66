"""The generated tables of docs/study.md (the study's method on the paper's inputs and on
an ideal behavioural latch).

    python3 -m gobi_slice.study_page --page docs/study.md --out build/docs/study.md \\
        --run build/docs/study_run

Region `rc_paper`: `rc_bound`, `r_max` and the eq. (12) worst case of gobi_slice.study on
the paper's inputs (C = 20 fF, V_LSB = 30 mV, I_1 = 300 uA, V_K = 70 mV, T_clk = 78 ps),
at R = 1.1, 1.123 and 1.125 kOhm.
Region `ideal_latch`: ngspice runs tests/cases/study/ideal_latch.sp (one thread, in the
run folder given, which is emptied first), and `assess` reads its raw file at five storing
phase offsets over -T_clk/4 .. +T_clk/4 (N = 16, M = 7, 10 GHz, first counted CK rise at
100 ps, V_S = 0.3 V, circular correlation).

The figures are deterministic (closed forms; ngspice on a fixed deck with one thread), so
`make` writes the page to build/docs/ and signoff's `rebuilt` compares it with docs/study.md.
"""
from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from . import docgen, study, study_rc
from . import GobiError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "study" / "ideal_latch.sp"
GENERATOR = "`python3 -m gobi_slice.study_page`"
RUN = {"rc_paper": "`study.rc_bound`, `study.r_max` and `study.worst_case_vout` on the paper's inputs",
       "ideal_latch": "`ngspice -b ideal_latch.sp` (tests/cases/study/, one thread) read by "
                      "`study.assess`"}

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


def build(page: Path, out: Path, run_dir: Path) -> None:
    text = page.read_text(encoding="utf-8")
    regions = {"rc_paper": rc_table(), "ideal_latch": ideal_latch_table(run_dir)}
    regions |= study_rc.regions(study_rc.SIM, docgen.keys(text, str(page)))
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
    args = ap.parse_args(argv)
    try:
        build(args.page, args.out, args.run)
    except (GobiError, docgen.DocGenError, OSError) as exc:
        print(f"study_page: ERROR {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
