"""Run small ngspice decks of the tests with the kit's models (shared by the tests of
gobi_slice.vce and gobi_slice.headroom)."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest


def run_kit_decks(work, cases, decks):
    """Copy every file of `cases` and the kit's .spiceinit into the folder `work`, run
    each deck NAME.sp of `decks` there with ngspice in batch, and return `work`.
    A missing ngspice or kit, a nonzero exit or a missing NAME.raw fails the test."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    spiceinit = Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                     "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not spiceinit.is_file():
        pytest.fail(f"the kit's .spiceinit is not at {spiceinit} (set PDK_ROOT)")
    for f in Path(cases).iterdir():
        shutil.copy(f, work)
    shutil.copy(spiceinit, work)
    env = dict(os.environ, PDK="ihp-sg13g2")
    for deck in decks:
        run = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=work, env=env,
                             capture_output=True, text=True, timeout=300)
        assert run.returncode == 0 and (Path(work) / f"{deck}.raw").is_file(), \
            run.stdout + run.stderr
    return work
