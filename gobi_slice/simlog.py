"""Whether a `signoff sim` run gave every figure of its benches, whatever its rows say.

`signoff sim` exits 1 when a run broke and also when a binding row is missed. The
datasheets need the figures of a run with a missed row (signoff's spec check and
signoff/pending hold the row), so `make datasheets` takes a run that exited 1 only when
`python3 -m gobi_slice.simlog LOG` finds in its log a figure summary for every run group,
a verdict of met or missed for every row and signoff's last line, and no other line.
signoff writes a broken run's fault where its figures would stand, so such a run is
refused.
"""

import re
import sys
from pathlib import Path

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"[A-Za-z_]\w*=(?:{NUM}(?:\.\.{NUM})?)(?:\(sigma {NUM}\))?")
GROUP = re.compile(r"^(?P<label>[A-Za-z_]\w*(?: [^:\s]+)*): (?P<summary>.*)$")
ROW = re.compile(r"^row (?P<row>\S+), (?P<status>\w+): ")
LAST = "Not a sign-off."


class SimLogError(ValueError):
    """The run is not usable: the reason, with the line."""


def check(text):
    """(groups, rows) of a usable log, {label: figure count} and {row: status}; raises
    SimLogError otherwise."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(LAST):
        raise SimLogError(f"the log does not end with signoff's line '{LAST} ...': the run did not finish")
    groups, rows = {}, {}
    for n, line in enumerate(lines[:-1], 1):
        row = ROW.match(line)
        if row:
            if row["status"] not in ("met", "missed"):
                raise SimLogError(f"line {n}: row {row['row']} is {row['status']}, neither met nor missed: {line}")
            rows[row["row"]] = row["status"]
            continue
        group = GROUP.match(line)
        if not group:
            raise SimLogError(f"line {n}: not a run summary, a row or signoff's last line: {line}")
        items = group["summary"].split(", ")
        bad = [item for item in items if not FIGURE.fullmatch(item)]
        if bad:
            raise SimLogError(f"line {n}: run {group['label']} gave no figures ({bad[0]!r}): {line}")
        groups[group["label"]] = len(items)
    if not groups:
        raise SimLogError("the log holds no run summary")
    return groups, rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m gobi_slice.simlog LOG", file=sys.stderr)
        return 2
    path = Path(argv[0])
    try:
        groups, rows = check(path.read_text())
    except OSError as e:
        print(f"simlog: {path}: {e}", file=sys.stderr)
        return 1
    except SimLogError as e:
        print(f"simlog: {path}: {e}", file=sys.stderr)
        return 1
    missed = sorted(name for name, status in rows.items() if status == "missed")
    print(f"simlog: {path}: {len(groups)} run groups gave figures; rows missed: {', '.join(missed) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
