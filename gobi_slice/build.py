"""Build steps of the library, one view at a time (the Makefile runs them in parallel).

    python3 -m gobi_slice.build gds CELL        build/gds/CELL.gds from cells/CELL/layout.py
    python3 -m gobi_slice.build lef CELL        build/lef/CELL.lef from that GDS
    python3 -m gobi_slice.build site            build/site/gobi_slice_site.lef
    python3 -m gobi_slice.build verilog CELL    build/verilog/CELL.v
    python3 -m gobi_slice.build liberty CORNER  build/lib/gobi_slice_CORNER.lib (needs build/char/)

Every step reads the cell's schematic first (sizes come from it), refuses bad input
with the file and line, and writes its view atomically, so a failed step leaves none.
"""

import argparse
import importlib.util
import sys
from pathlib import Path

from gobi_slice import GobiError
from gobi_slice.schematic import load_cell, check_kit

KIT = "ihp-sg13g2"
CELLS = ["gobi_tail_1", "gobi_cs_1", "gobi_sink_1", "gobi_ef_1", "gobi_rlatch_1",
         "gobi_tislatch_1", "gobi_rlatch_lp1", "gobi_tislatch_lp1", "gobi_msr_1", "gobi_mstis_1",
         "gobi_ckbuf_1", "gobi_cs_lp1", "gobi_ef_lp1"]


def recipe(name, root="."):
    """The layout recipe of cell `name`, cells/NAME/layout.py under `root`."""
    return load_recipe(name, Path(root) / "cells" / name / "layout.py")


def load_recipe(name, path):
    """The layout recipe of cell `name` from the file `path`, loaded as a module."""
    path = Path(path)
    if not path.is_file():
        raise GobiError(f"cell {name} has no layout recipe", path=str(path))
    spec = importlib.util.spec_from_file_location(f"{name}_layout", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def gds(name, root=".", out=None, kit=KIT):
    check_kit(kit)
    cell = load_cell(name, root)
    mod = recipe(name, root)
    out = Path(out or Path(root) / "build" / "gds" / f"{name}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    mod.build(cell, str(out), root=root)
    return out


def lef(name, root="."):
    from gobi_slice.lef import write_lef
    load_cell(name, root)
    mod = recipe(name, root)
    src = Path(root) / "build" / "gds" / f"{name}.gds"
    out = Path(root) / "build" / "lef" / f"{name}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    write_lef(str(src), name, mod.PINS, str(out))
    return out


def site(root="."):
    from gobi_slice.lef import write_site_lef
    out = Path(root) / "build" / "site" / "gobi_slice_site.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    write_site_lef(str(out))
    return out


def verilog(name, root="."):
    """build/verilog/NAME.v: the model from the recipe and schematic, with `specify` delays
    from the tt Liberty's tables (gobi_slice.verilog.build_model; `make` writes the
    Liberty first)."""
    from gobi_slice.verilog import build_model
    return build_model(name, "build/lib/gobi_slice_tt.lib", root)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m gobi_slice.build")
    ap.add_argument("step", choices=["gds", "lef", "site", "verilog", "liberty"])
    ap.add_argument("name", nargs="?")
    ap.add_argument("--root", default=".")
    ap.add_argument("--kit", default=KIT)
    a = ap.parse_args(argv)
    try:
        if a.step == "site":
            print(site(a.root))
        elif a.name is None:
            raise GobiError(f"step {a.step} needs a cell or corner name")
        elif a.step == "gds":
            print(gds(a.name, a.root, kit=a.kit))
        elif a.step == "lef":
            print(lef(a.name, a.root))
        elif a.step == "verilog":
            print(verilog(a.name, a.root))
        elif a.step == "liberty":
            from gobi_slice.characterise import liberty
            print(liberty(a.name, a.root))
    except GobiError as e:
        print(f"build: ERROR {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
