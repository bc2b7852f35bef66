"""Bad input to the tool stops the build with the file and line, and leaves no view."""

import shutil
from pathlib import Path

import pytest

from gobi_slice import GobiError
from gobi_slice import build

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "build"


def project(tmp_path, spice_case=None, cell="gobi_tail_1"):
    """A copy of the project's tail cell in tmp_path, its schematic replaced by a case."""
    dst = tmp_path / "cells" / cell
    dst.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "gobi_tail_1" / "layout.py", dst / "layout.py")
    if spice_case is not None:
        shutil.copy(CASES / spice_case, dst / f"{cell}.spice")
    return tmp_path


def views(root):
    return [p for p in (root / "build").rglob("*") if p.is_file()] if (root / "build").exists() else []


@pytest.mark.parametrize("case, words", [
    ("unknown_device.spice", "unknown device kind"),
    ("no_size.spice", "l"),
])
def test_bad_schematic_stops_gds_with_file_and_line(tmp_path, case, words):
    root = project(tmp_path, case)
    with pytest.raises(GobiError) as e:
        build.gds("gobi_tail_1", str(root))
    text = str(e.value)
    line = next(i for i, l in enumerate((CASES / case).read_text().splitlines(), 1) if "error here" in l)
    assert f"gobi_tail_1.spice:{line}:" in text
    assert words in text
    assert views(root) == []


def test_no_schematic_names_the_missing_file(tmp_path):
    root = project(tmp_path, None)
    with pytest.raises(GobiError) as e:
        build.gds("gobi_tail_1", str(root))
    assert "cells/gobi_tail_1/gobi_tail_1.spice" in str(e.value)
    assert views(root) == []


def test_cli_exit_code_and_message(tmp_path, capsys):
    root = project(tmp_path, "unknown_device.spice")
    assert build.main(["gds", "gobi_tail_1", "--root", str(root)]) == 1
    assert "build: ERROR" in capsys.readouterr().err
    assert views(root) == []


def test_wrong_kit_is_refused(tmp_path):
    root = project(tmp_path, None)
    shutil.copy(ROOT / "cells" / "gobi_tail_1" / "gobi_tail_1.spice", root / "cells" / "gobi_tail_1")
    with pytest.raises(GobiError):
        build.gds("gobi_tail_1", str(root), kit="nokit")
    assert views(root) == []


def test_failed_recipe_leaves_the_old_view(tmp_path):
    """A recipe that raises midway leaves the previous GDS as it was."""
    root = project(tmp_path, None)
    shutil.copy(ROOT / "cells" / "gobi_tail_1" / "gobi_tail_1.spice", root / "cells" / "gobi_tail_1")
    out = build.gds("gobi_tail_1", str(root))
    before = out.read_bytes()
    recipe = root / "cells" / "gobi_tail_1" / "layout.py"
    recipe.write_text(recipe.read_text().replace("    cv.write(out)", "    raise GobiError('planted stop before the write')\n    cv.write(out)")
                      .replace("from gobi_slice import floorplan as fp", "from gobi_slice import floorplan as fp\nfrom gobi_slice import GobiError"))
    with pytest.raises(GobiError):
        build.gds("gobi_tail_1", str(root))
    assert out.read_bytes() == before
