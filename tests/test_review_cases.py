"""Second review of the plan, case 1: one VB line cannot serve the EF sinks.

The shortest simulation of the case: an npn13G2 emitter follower with its base at VCC
(its output high, the sink's worst VCE) sunk by gobi_tail_1 on the tails' own VB, at
2.625 V. On 2026-12-22 ngspice gave the sink's VCE as 1.641 V at tt and 1.667 V at ss,
above the 1.6 V row: the case holds, which is why every row cell reserves the second
bias track VB_EF (docs/floorplan.md). This test keeps that reason measured.
"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "review" / "case1_sink_vb.sp"


@pytest.mark.parametrize("hbt, res, temp", [("hbt_typ", "res_typ", 27), ("hbt_wcs", "res_wcs", 85)])
def test_sink_on_tail_vb_exceeds_bvceo(tmp_path, hbt, res, temp):
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(pdk / ".spiceinit", tmp_path / ".spiceinit")
    body = DECK.read_text().splitlines()
    body = [l.replace("../../../cells", str(ROOT / "cells")) for l in body[1:]]
    deck = ["* case 1 run", f".lib cornerHBT.lib {hbt}", f".lib cornerRES.lib {res}", f".temp {temp}"] + body
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=120).stdout
    vals = [l.split("=")[1] for l in out.splitlines() if l.startswith("sink_vce")]
    assert len(vals) == 1, out
    assert float(vals[0]) > 1.6
