"""The measures of benches/ef_lp.sp, on a stand-in gobi_ef_lp1 of ideal parts whose figures are known.

tests/cases/ef_lp/fake_ef_lp.spice gives Y = vdd - 0.85 + g (A - vdd) after a delay td_y
(and Y_N from A_N after td_yn), and an ideal isum into its VEE pin. The deck is
benches/ef_lp.sp as it stands, run by ngspice (one thread) with the kit's typical models,
`.param vdd = 2.5`, the schematics of gobi_tail_1 and gobi_sink_1 for its two references,
and the stand-in for the device under test. Its printed figures (`name = value`, in
order) are checked:
- delay_ps is td for each output, in the deck's order (Y rise, Y_N fall, Y fall, Y_N rise,
  for the narrow set, then the wide set), with unequal delays in both orders, and a delay
  just past the ef_lp_delay row's 25 ps reads past it;
- swing_mv is g times the input swing (160 and 210 mV); g = 0.935 reads just under 150 mV;
- tail_ua is isum, tail_err_pct is measured against the stated 206 uA; 10.1 % either
  side reads so, and 210.2 uA reads past the ef_lp_current row's 210 uA;
- an output that never crosses leaves the deck with a failed measure and an error, never
  a delay figure for that run.
ngspice and the kit under $PDK_ROOT must be there: without them these tests fail.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ef_lp"
DECK = ROOT / "benches" / "ef_lp.sp"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUM})\s*$", re.M)


def kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    k = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (k / ".spiceinit").is_file():
        pytest.fail(f"the kit is not at {k} (set PDK_ROOT)")
    return k


def run_bench(tmp_path, td_y=5e-12, td_yn=5e-12, g=1.0, isum=206e-6, hold=0):
    k = kit()
    shutil.copy(k / ".spiceinit", tmp_path / ".spiceinit")
    body = DECK.read_text().splitlines()
    lines = ["* ef_lp bench on a stand-in gobi_ef_lp1",
             ".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ", ".temp 27",
             ".param vdd = 2.5",
             f".param td_y = {td_y} td_yn = {td_yn} g = {g} isum = {isum} hold = {hold}",
             f".include {ROOT / 'cells' / 'gobi_tail_1' / 'gobi_tail_1.spice'}",
             f".include {ROOT / 'cells' / 'gobi_sink_1' / 'gobi_sink_1.spice'}",
             f".include {CASES / 'fake_ef_lp.spice'}"] + body[1:]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env,
                       capture_output=True, text=True, timeout=300)
    out = p.stdout + p.stderr
    printed = [(n.lower(), float(v)) for n, v in PRINTED.findall(p.stdout)]
    return printed, out


def values(printed, name):
    return [v for n, v in printed if n == name]


def test_delay_equal(tmp_path):
    printed, out = run_bench(tmp_path, 5e-12, 5e-12)
    d = values(printed, "delay_ps")
    assert len(d) == 8, out
    assert d == pytest.approx([5.0] * 8, abs=0.05)


@pytest.mark.parametrize("ty, tyn", [(4e-12, 7e-12), (7e-12, 4e-12)])
def test_delay_unequal_both_orders(tmp_path, ty, tyn):
    printed, out = run_bench(tmp_path, ty, tyn)
    d = values(printed, "delay_ps")
    a, b = ty * 1e12, tyn * 1e12
    assert d == pytest.approx([a, b, a, b, a, b, a, b], abs=0.05), out
    assert max(d) == pytest.approx(max(a, b), abs=0.05)


def test_delay_just_past_limit(tmp_path):
    printed, out = run_bench(tmp_path, 25.2e-12, 25.2e-12)
    d = values(printed, "delay_ps")
    assert len(d) == 8, out
    assert min(d) > 25.0 and max(d) == pytest.approx(25.2, abs=0.05)


def test_swing_and_levels(tmp_path):
    printed, out = run_bench(tmp_path)
    s = values(printed, "swing_mv")
    assert s == pytest.approx([160, 160, 210, 210], abs=0.2), out
    assert values(printed, "y_high_drop_mv") == pytest.approx([930, 850], abs=0.2)
    assert values(printed, "y_low_drop_mv") == pytest.approx([1090, 1060], abs=0.2)


def test_swing_just_under_limit(tmp_path):
    printed, out = run_bench(tmp_path, g=0.935)
    s = values(printed, "swing_mv")
    assert len(s) == 4, out
    assert min(s) == pytest.approx(149.6, abs=0.2) and min(s) < 150


@pytest.mark.parametrize("isum, err", [(206e-6, 0.0), (226.806e-6, 10.1), (185.194e-6, 10.1),
                                       (210.2e-6, 2.039)])
def test_tail(tmp_path, isum, err):
    printed, out = run_bench(tmp_path, isum=isum)
    t = values(printed, "tail_ua")
    e = values(printed, "tail_err_pct")
    assert t == pytest.approx([isum * 1e6] * 2, rel=1e-4), out
    assert e == pytest.approx([err] * 2, abs=0.01)


def test_output_that_never_crosses_fails(tmp_path):
    printed, out = run_bench(tmp_path, hold=1)
    assert values(printed, "delay_ps") == [], out
    assert re.search(r"error", out, re.I), out
