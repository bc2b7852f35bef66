"""Stand-in netlists of the flip-flops: the schematic over the extracted lp latch."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LATCH = {"gobi_msr_1": "gobi_rlatch_lp1", "gobi_mstis_1": "gobi_tislatch_lp1"}


def standin(cell, folder):
    """FOLDER/CELL.spice: build/extracted/LATCH.spice and the cell's schematic subckt.
    Until the drawn cell is extracted, its wiring between the two latches is ideal."""
    latch = ROOT / "build" / "extracted" / f"{LATCH[cell]}.spice"
    if not latch.is_file():
        raise FileNotFoundError(f"{latch} (signoff extract signoff/gobi.toml {LATCH[cell]})")
    schematic = ROOT / "cells" / cell / f"{cell}.spice"
    body = [ln for ln in schematic.read_text().splitlines()
            if ln.strip() and not ln.startswith("*")]
    out = Path(folder) / f"{cell}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {cell}: stand-in, {schematic.relative_to(ROOT)} over "
                   f"{latch.relative_to(ROOT)}\n" + latch.read_text() + "\n".join(body) + "\n")
    return out


if __name__ == "__main__":
    import sys
    for name in sys.argv[2:]:
        print(standin(name, sys.argv[1]))
