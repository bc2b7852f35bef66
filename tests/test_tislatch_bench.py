"""The control code of benches/tislatch.sp (op check, hold test, swing, rate search, least of
the two data level sets) on behavioural stand-ins of gobi_tislatch_1 (tests/cases/tislatch).

Each case runs the bench's own lines once in ngspice (one thread) in a fresh folder under
build/tislatch_bench/pytest/, after a header with the kit's typical models (the bench's load
and reference are npn13G2 and gobi_tail_1). ngspice and the kit under $PDK_ROOT must be
there: without them these tests fail, they do not skip.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "tislatch"
BENCH = REPO / "benches" / "tislatch.sp"
WORK = REPO / "build" / "tislatch_bench" / "pytest"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUM})\s*$", re.M)
MAY_FAIL = ("tqf", "tqnr", "tqr", "tqnf")   # the bench's may_fail list in signoff's [[bench]]


class RunFailed(Exception):
    pass


def kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    k = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    if not (k / "libs.tech" / "ngspice" / "models" / "cornerHBT.lib").is_file():
        pytest.fail(f"the kit's ngspice models are not under {k}")
    return k


def may_fail(line):
    """An error line that only a failed measure of MAY_FAIL (or a line using it) gives."""
    m = re.search(r"measure\s+(\w+)\s", line) or re.search(r'RHS "\((\w+) ', line)
    return bool(m) and m.group(1).lower() in MAY_FAIL


def run_bench(tag, standin, **params):
    """Run the bench on a stand-in; return {name: [values]} of its printed figures."""
    k = kit()
    models = k / "libs.tech" / "ngspice" / "models"
    folder = WORK / tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi '{k / 'libs.tech' / 'ngspice' / 'osdi' / 'r3_cmc.osdi'}'\n")
    lines = BENCH.read_text().splitlines(True)
    head = [f"* test run of benches/tislatch.sp on {standin}\n",
            f".lib {models / 'cornerRES.lib'} res_typ\n",
            f".lib {models / 'cornerCAP.lib'} cap_typ\n",
            f".lib {models / 'cornerHBT.lib'} hbt_typ\n",
            ".temp 27\n",
            ".param vdd=2.5 " + " ".join(f"{n}={v}" for n, v in params.items()) + "\n",
            f".include {REPO / 'cells' / 'gobi_tail_1' / 'gobi_tail_1.spice'}\n",
            f".include {CASES / standin}\n"]
    (folder / "run.sp").write_text("".join(head + lines[1:]))
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = p.stdout + p.stderr
    (folder / "run.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if re.search(r"error|aborted|could not", ln, re.I) and not may_fail(ln)]
    if p.returncode != 0 or bad:
        raise RunFailed(f"ngspice failed on {standin}: {bad[:1]}; see {folder / 'run.log'}")
    figures = {}
    for name, value in PRINTED.findall(log):
        figures.setdefault(name, []).append(float(value))
    if "fmax_ghz" not in figures:
        raise RunFailed(f"no fmax_ghz printed; see {folder / 'run.log'}")
    return figures


def test_ideal_latch_stores_at_every_rate():
    f = run_bench("ideal", "ideal.spice", sw=0.16, gate=0)
    assert f["fmax_ghz"] == [30.0]
    assert len(f["swing_mv"]) == 4 and all(abs(s - 160) < 3 for s in f["swing_mv"])
    assert len(f["clk_q_ps"]) == 8 and all(0 < t < 10 for t in f["clk_q_ps"])
    assert abs(f["tail_ua"][0] - 975) < 1 and f["tail_err_pct"][0] < 0.2


def test_swing_just_past_the_limit_either_way():
    # vmin is 150 mV of |Q - Q_N| at the sample points: 148 mV of swing fails, 152 mV passes
    assert run_bench("sw148", "ideal.spice", sw=0.148, gate=0)["fmax_ghz"] == [0.0]
    assert run_bench("sw152", "ideal.spice", sw=0.152, gate=0)["fmax_ghz"] == [30.0]


@pytest.mark.parametrize("gate", [1, -1])
def test_least_of_the_two_level_sets(gate):
    # stores at only one of the two data level sets, in either order: the least (0) is printed
    f = run_bench(f"gate{gate}", "ideal.spice", sw=0.16, gate=gate)
    assert f["fmax_ghz"] == [0.0]
    assert len(f["swing_mv"]) == 2       # only the set that passed the op check ran its transient


def test_latch_that_does_not_hold_gives_zero():
    f = run_bench("transparent", "transparent.spice", sw=0.16)
    assert f["fmax_ghz"] == [0.0]


def test_garbled_standin_fails():
    with pytest.raises(RunFailed):
        run_bench("garbled", "garbled.spice", sw=0.16)
