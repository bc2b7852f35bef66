"""Reader for ngspice raw files (the `write` command's output and `ngspice -b -r`).

Both encodings ngspice writes are read: ASCII (`Values:`) and binary (`Binary:`,
little-endian IEEE doubles, one per variable and point for a real plot and two, real
then imaginary, for a complex plot). A file may hold several plots one after the
other (for instance `op`, then `tran`, then `ac`, written with `set appendwrite`).

    plots = read_raw("rc.raw")
    tran = next(p for p in plots if p.name.lower().startswith("transient"))
    v_out = tran.node("xdut.out")

The reader is strict: a missing or empty file, a header line it does not know, a
variable list whose length differs from `No. Variables:`, a data section shorter
or longer than `No. Points:` says, or a value that is not a number raises
`GobiError` naming the file (and the line, for the ASCII parts). It never returns
part of a plot.

Variable names are lower-cased, as ngspice writes them. ngspice 45 writes a node
voltage as `v(xdut.out)`; older versions write the bare `xdut.out`. `Plot.node()`
takes either spelling and finds either.
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass, field

import numpy as np

from gobi_slice import GobiError

__all__ = ["Plot", "read_raw", "node_key"]

# Header keys ngspice writes before the data (rawfile.c raw_write and outitf.c).
_HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables",
                "no. points", "dimensions", "option")
_DATA_KEYS = ("values", "binary")
_V_RE = re.compile(r"^v\((.*)\)$")


def node_key(name: str) -> str:
    """The name of a node without ngspice's `v(...)`, lower-cased."""
    name = name.strip().lower()
    m = _V_RE.match(name)
    return m.group(1) if m else name


@dataclass
class Plot:
    """One plot of a raw file: `data[point, variable]`, float64 or complex128."""

    name: str
    variables: list[tuple[str, str]]
    data: np.ndarray
    path: str = ""
    title: str = ""
    date: str = ""
    flags: tuple[str, ...] = ()
    dims: tuple[int, ...] = ()
    _index: dict[str, int] = field(default_factory=dict, repr=False)
    _nodes: dict[str, list[int]] = field(default_factory=dict, repr=False)

    def __post_init__(self):
        for i, (vname, vtype) in enumerate(self.variables):
            self._index.setdefault(vname, i)
            if vtype == "voltage":
                self._nodes.setdefault(node_key(vname), []).append(i)

    @property
    def is_complex(self) -> bool:
        return np.iscomplexobj(self.data)

    @property
    def points(self) -> int:
        return self.data.shape[0]

    @property
    def names(self) -> list[str]:
        return [v[0] for v in self.variables]

    @property
    def scale_name(self) -> str:
        """The first variable, the plot's scale (time, frequency, the sweep)."""
        return self.variables[0][0]

    @property
    def scale(self) -> np.ndarray:
        return self.data[:, 0]

    def vector(self, name: str) -> np.ndarray:
        """A variable by its exact (case-insensitive) name, e.g. `i(vdd)`, `time`."""
        i = self._index.get(name.strip().lower())
        if i is None:
            raise GobiError(f"plot '{self.name}' has no variable '{name}'", self.path)
        return self.data[:, i]

    def has_node(self, node: str) -> bool:
        return node_key(node) in self._nodes

    def node(self, node: str) -> np.ndarray:
        """The voltage of a node, given as `xdut.out` or `v(xdut.out)`."""
        idx = self._nodes.get(node_key(node))
        if not idx:
            raise GobiError(f"plot '{self.name}' has no node '{node_key(node)}'", self.path)
        if len(idx) > 1:
            names = ", ".join(self.variables[i][0] for i in idx)
            raise GobiError(f"plot '{self.name}': node '{node_key(node)}' is ambiguous ({names})",
                            self.path)
        return self.data[:, idx[0]]


class _Reader:
    """Walks the bytes of one raw file; ASCII lines are decoded as latin-1."""

    def __init__(self, path: str, blob: bytes):
        self.path = path
        self.blob = blob
        self.pos = 0
        self.line_no = 0

    def at_end(self) -> bool:
        return self.pos >= len(self.blob)

    def next_line(self) -> tuple[str, bool]:
        """The next line without its end, and whether it had a line end."""
        end = self.blob.find(b"\n", self.pos)
        if end < 0:
            raw, self.pos, had_end = self.blob[self.pos:], len(self.blob), False
        else:
            raw, self.pos, had_end = self.blob[self.pos:end], end + 1, True
        self.line_no += 1
        return raw.decode("latin-1").rstrip("\r"), had_end

    def peek_line(self) -> str:
        end = self.blob.find(b"\n", self.pos)
        raw = self.blob[self.pos:] if end < 0 else self.blob[self.pos:end]
        return raw.decode("latin-1").rstrip("\r")

    def error(self, message: str, line: int | None = None):
        return GobiError(message, self.path, self.line_no if line is None else line)


def _key_of(line: str) -> tuple[str | None, str]:
    """Split `Key: value`; key lower-cased, or None when the line has no known key."""
    head, sep, rest = line.partition(":")
    if not sep:
        return None, line
    key = head.strip().lower()
    if key in _HEADER_KEYS or key in _DATA_KEYS or key == "variables":
        return key, rest.strip()
    return None, line


def _int(rd: _Reader, text: str, what: str) -> int:
    try:
        n = int(text.strip())
    except ValueError:
        raise rd.error(f"'{what}' is not a whole number: '{text.strip()}'") from None
    if n < 0:
        raise rd.error(f"'{what}' is negative: {n}")
    return n


def _read_plot(rd: _Reader) -> Plot:
    head: dict[str, str] = {}
    head_line: dict[str, int] = {}
    first_line = rd.line_no + 1
    variables: list[tuple[str, str]] | None = None
    while True:
        if rd.at_end():
            raise rd.error("file ends inside a plot header (no 'Values:' or 'Binary:' line)")
        line, _ = rd.next_line()
        if not line.strip():
            continue
        key, value = _key_of(line)
        if key is None:
            raise rd.error(f"unknown header line '{line.strip()[:60]}'")
        if key in ("command", "option"):
            continue
        if key in ("title", "date", "plotname", "flags", "no. variables", "no. points",
                   "dimensions"):
            if key in head:
                raise rd.error(f"'{key}' given twice in one plot header "
                               "(a plot with no data before it?)")
            head[key] = value
            head_line[key] = rd.line_no
            continue
        if key == "variables":
            variables = _read_variables(rd, head, value)
            continue
        # 'values' or 'binary': the data section.
        if variables is None:
            raise rd.error(f"'{line.strip()}' before 'Variables:'")
        for need in ("plotname", "flags", "no. points"):
            if need not in head:
                raise rd.error(f"plot header starting at line {first_line} has no "
                               f"'{need}:' line")
        flags = tuple(head["flags"].lower().split())
        for f in flags:
            if f not in ("real", "complex", "padded", "unpadded"):
                raise rd.error(f"unknown flag '{f}' in 'Flags: {head['flags']}'",
                               head_line["flags"])
        if "unpadded" in flags:
            raise rd.error("'unpadded' raw files (vectors of unequal length) are not read",
                           head_line["flags"])
        is_complex = "complex" in flags
        if is_complex == ("real" in flags):
            raise rd.error(f"'Flags: {head['flags']}' must say exactly one of real, complex",
                           head_line["flags"])
        npoints = _int(rd, head["no. points"], "No. Points")
        dims: tuple[int, ...] = ()
        if "dimensions" in head:
            try:
                dims = tuple(int(d) for d in head["dimensions"].split(","))
            except ValueError:
                raise rd.error(f"bad 'Dimensions: {head['dimensions']}'") from None
            if int(np.prod(dims)) != npoints:
                raise rd.error(f"'Dimensions: {head['dimensions']}' does not match "
                               f"'No. Points: {npoints}'")
        if key == "binary":
            data = _read_binary(rd, npoints, len(variables), is_complex)
        else:
            data = _read_ascii(rd, npoints, len(variables), is_complex)
        return Plot(name=head["plotname"], variables=variables, data=data, path=rd.path,
                    title=head.get("title", ""), date=head.get("date", ""), flags=flags,
                    dims=dims)


def _read_variables(rd: _Reader, head: dict[str, str], rest: str) -> list[tuple[str, str]]:
    if "no. variables" not in head:
        raise rd.error("'Variables:' before 'No. Variables:'")
    nvars = _int(rd, head["no. variables"], "No. Variables")
    if nvars == 0:
        raise rd.error("'No. Variables: 0'")
    variables: list[tuple[str, str]] = []
    pending = rest  # spice3 may put the first variable on the 'Variables:' line
    while True:
        if pending:
            text, pending = pending, ""
        else:
            nxt = rd.peek_line()
            if rd.at_end() or _key_of(nxt)[0] is not None:
                break
            text, _ = rd.next_line()
            if not text.strip():
                continue
        fields = text.split()
        if len(fields) < 3:
            raise rd.error(f"bad variable line '{text.strip()}'")
        try:
            idx = int(fields[0])
        except ValueError:
            raise rd.error(f"bad variable line '{text.strip()}'") from None
        if idx != len(variables):
            raise rd.error(f"variable numbered {idx} where {len(variables)} was expected")
        for extra in fields[3:]:
            if "=" not in extra:
                raise rd.error(f"bad variable line '{text.strip()}'")
        variables.append((fields[1].lower(), fields[2].lower()))
    if len(variables) != nvars:
        raise rd.error(f"'No. Variables: {nvars}' but {len(variables)} variable lines")
    return variables


def _read_binary(rd: _Reader, npoints: int, nvars: int, is_complex: bool) -> np.ndarray:
    per_value = 16 if is_complex else 8
    size = npoints * nvars * per_value
    have = len(rd.blob) - rd.pos
    if have < size:
        raise rd.error(f"binary data truncated: {have} bytes where 'No. Points: {npoints}' "
                       f"x {nvars} variables needs {size}")
    arr = np.frombuffer(rd.blob, dtype="<f8", count=size // 8, offset=rd.pos)
    rd.pos += size
    rest = rd.blob[rd.pos:].lstrip(b"\r\n")
    if rest:
        nxt = rest.split(b"\n", 1)[0].decode("latin-1")
        if _key_of(nxt)[0] is None:
            raise rd.error(f"binary data does not end where 'No. Points: {npoints}' x "
                           f"{nvars} variables says: what follows is not a plot header")
    if is_complex:
        arr = arr[0::2] + 1j * arr[1::2]
    else:
        arr = arr.astype(np.float64)  # a copy that does not hold the file's bytes
    return arr.reshape(npoints, nvars)


def _read_ascii(rd: _Reader, npoints: int, nvars: int, is_complex: bool) -> np.ndarray:
    start = rd.line_no + 1
    tokens: list[tuple[str, int]] = []
    last_had_end = True
    while not rd.at_end():
        nxt = rd.peek_line()
        if nxt and not nxt[0].isspace() and _key_of(nxt)[0] is not None:
            break  # the next plot's header
        line, last_had_end = rd.next_line()
        if is_complex:
            line = re.sub(r"\s*,\s*", ",", line)
        tokens.extend((t, rd.line_no) for t in line.split())
    if not last_had_end:
        raise rd.error("ASCII data truncated: the last line has no line end")
    per_point = nvars + 1  # the point number, then one value per variable
    if len(tokens) != npoints * per_point:
        found = len(tokens) / per_point
        raise rd.error(f"ASCII data has {found:g} points' worth of values where "
                       f"'No. Points: {npoints}' was given (values start at line {start})")
    dtype = np.complex128 if is_complex else np.float64
    data = np.empty((npoints, nvars), dtype=dtype)
    for p in range(npoints):
        base = p * per_point
        tok, ln = tokens[base]
        if tok != str(p):
            raise rd.error(f"point number '{tok}' where {p} was expected", ln)
        for v in range(nvars):
            tok, ln = tokens[base + 1 + v]
            try:
                if is_complex:
                    re_s, sep, im_s = tok.partition(",")
                    if not sep:
                        raise ValueError
                    data[p, v] = complex(float(re_s), float(im_s))
                else:
                    data[p, v] = float(tok)
            except ValueError:
                raise rd.error(f"'{tok}' is not a {'complex ' if is_complex else ''}number",
                               ln) from None
    return data


def read_raw(path) -> list[Plot]:
    """All plots of an ngspice raw file, in file order."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as fh:
            blob = fh.read()
    except OSError as exc:
        raise GobiError(f"cannot read raw file: {exc.strerror}", path) from None
    if not blob.strip():
        raise GobiError("raw file is empty", path)
    rd = _Reader(path, blob)
    plots: list[Plot] = []
    while True:
        # Skip blank lines between plots; stop at the end of the file.
        while not rd.at_end() and not rd.peek_line().strip():
            rd.next_line()
        if rd.at_end():
            break
        plots.append(_read_plot(rd))
    return plots
