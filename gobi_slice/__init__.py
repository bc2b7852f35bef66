"""gobi_slice: pitch-matched SiGe HBT CML cells for IHP SG13G2.

The package draws the cells (klayout.db, the kit's SG13_dev PCells or Magic 8.3's
device generators, chosen per device kind by the device gallery), writes their LEF,
Liberty and Verilog views, and holds the project's own measurements (VCE of every HBT
from a run's raw file). Sign-off is the machine's `signoff` command, not this package.
"""

class GobiError(Exception):
    """An error in the project's inputs, with the file and line that caused it."""

    def __init__(self, message, path=None, line=None):
        self.path = path
        self.line = line
        where = ""
        if path is not None:
            where = f"{path}:{line}: " if line is not None else f"{path}: "
        super().__init__(where + message)
