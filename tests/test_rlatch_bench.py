"""benches/rlatch.sp's own logic (hold check, fmax search, swing, clock to Q) on stand-ins.

Each test runs the bench deck as signoff would (the kit's tt models, vdd = 2.5 V, the
cells included before the deck), with ngspice in its own folder under
build/h_rlatch/pytest/ and the kit's .spiceinit beside it. The cells are
cells/gobi_tail_1/gobi_tail_1.spice and one gobi_rlatch_1: the schematic as drawn, or a
stand-in of tests/cases/rlatch/ (feedback cut; loads shortened to put the held swing
just under or just over the bench's 150 mV threshold; a garbled cell file).
ngspice and the kit under $PDK_ROOT must be there: without them these tests fail.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "rlatch"
WORK = REPO / "build" / "h_rlatch" / "pytest"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUM})\s*$", re.M)

HEADER = """* rlatch bench under test, tt, 2.5 V, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.option seed=1
.temp 27
.param vdd=2.5
.include cells.spice
"""


def kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    k = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    if not (k / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        pytest.fail(f"the kit is not at {k} (set PDK_ROOT)")
    return k


def run_bench(name, latch):
    """Run benches/rlatch.sp with `latch` (a path) as gobi_rlatch_1; (output, {name: [values]})."""
    folder = WORK / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit() / "libs.tech" / "ngspice" / ".spiceinit", folder)
    cells = (REPO / "cells" / "gobi_tail_1" / "gobi_tail_1.spice").read_text() + "\n" + Path(latch).read_text()
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(HEADER + (REPO / "benches" / "rlatch.sp").read_text())
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"), timeout=1200)
    out = run.stdout + run.stderr
    (folder / "run.log").write_text(out)
    values = {}
    for m in _PRINTED.finditer(run.stdout):
        values.setdefault(m.group(1), []).append(float(m.group(2)))
    return out, values


MAY_FAIL = ("tck1", "tq1", "tck2", "tq2")   # the bench's may_fail: clock-to-Q crossings


def errors(out):
    """ngspice's error lines, less the failed measures that the bench may lose."""
    lines = re.findall(r"(?im)^.*\berror\b.*$", out)
    return [x for x in lines if not re.match(rf"Error: measure +({'|'.join(MAY_FAIL)}) ", x)]


def test_sound_latch_stores():
    out, v = run_bench("sound", REPO / "cells" / "gobi_rlatch_1" / "gobi_rlatch_1.spice")
    assert not errors(out), errors(out)[:3]
    assert v["holdok"] == [1, 1]
    assert len(v["fmax_ghz"]) == 2 and min(v["fmax_ghz"]) >= 10
    assert len(v["swing_mv"]) == 4 and min(v["swing_mv"]) >= 150
    # both output directions in both passes, each a positive delay under a clock period
    assert len(v["clk_q_ps"]) == 4 and all(0 < x < 50 for x in v["clk_q_ps"])
    assert len(v["tail_ua"]) == 2 and len(v["power_mw"]) == 2


def test_feedback_cut_prints_zero_not_an_error():
    out, v = run_bench("nofb", CASES / "rlatch_nofb.spice")
    assert not errors(out), errors(out)[:3]
    assert v["holdok"] == [0, 0]
    assert v["fmax_ghz"] == [0, 0]


def test_held_swing_just_under_threshold_fails_hold():
    out, v = run_bench("swing_under", CASES / "rlatch_swing_under.spice")
    assert not errors(out), errors(out)[:3]
    # the held |Q - Q_N| lies just under 150 mV: hold fails, so fmax is 0
    assert all(0.13 < abs(x) < 0.15 for x in v["hold1"] + v["hold0"]), (v["hold1"], v["hold0"])
    assert v["holdok"] == [0, 0]
    assert v["fmax_ghz"] == [0, 0]


def test_held_swing_just_over_threshold_holds():
    out, v = run_bench("swing_over", CASES / "rlatch_swing_over.spice")
    assert not errors(out), errors(out)[:3]
    assert all(0.15 < abs(x) < 0.17 for x in v["hold1"] + v["hold0"]), (v["hold1"], v["hold0"])
    assert v["holdok"] == [1, 1]
    assert min(v["fmax_ghz"]) > 0


def test_garbled_cell_fails():
    out, v = run_bench("garbled", CASES / "rlatch_garbled.spice")
    assert errors(out)
    assert "swing_mv" not in v


def test_missing_cell_fails():
    WORK.mkdir(parents=True, exist_ok=True)
    empty = WORK / "empty_latch.spice"
    empty.write_text("* no gobi_rlatch_1 here\n")
    out, v = run_bench("missing", empty)
    assert errors(out)
    assert "fmax_ghz" not in v
