"""The two device paths behind one call.

    dev = make_device(layout, "npn13G2", {"Nx": 2})                  # path from PATHS
    dev = make_device(layout, "rppd", {"w": 1e-6, "l": 2.9e-6}, path="magic",
                      workdir="build/gallery/run_x/magic")

path 'klayout': the kit's own PCell from the SG13_dev library (sg13g2_pycell_lib, run
inside klayout.db from plain python3; KLAYOUT_PATH is not needed for that), placed in
the given klayout.db.Layout as a library proxy cell.
path 'magic': Magic 8.3 with the kit's ihp-sg13g2.magicrc, run in batch in `workdir`;
the kit's Tcl generator (magic::gencell_makecell sg13g2::<kind>) draws the cell, Magic
writes GDS, and the GDS is read back into the layout as a cell tree.  Magic has no
ptap1/ntap1 generator: ptap1 uses the kit's sg13g2::subconn_draw (psc/psd/m1), ntap1
paints the same with nsc/nsd plus nwell at the Tcl ruleset's sub_surround.

Params are the schematic's sizes in SI units: npn13G2 {Nx}; rsil {w, l};
rppd, rhigh {w, l, b}; ptap1, ntap1 {w, l}.  Lengths are metres (1e-6 is 1 um).

A Device gives the cell, its bounding box (um), and each terminal's Metal1 shapes as a
klayout.db.Region in the cell's own coordinates (database units):
    npn13G2: c, b, e   (from the pins and labels the generator made; the emitter pin
                        is on Metal2, its Metal1 is the strips under its Via1)
    rsil, rppd, rhigh: 1 = the lower contact, 2 = the upper one (cell not rotated)
    ptap1, ntap1: 1 = the Metal1 tie; 2 = the substrate / well, which has no Metal1,
                  so its Region is empty
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from gobi_slice import GobiError

KIT = "sg13g2"            # the technology name in the kit's sg13g2.lyt
LIBRARY = "SG13_dev"      # the kit's PCell library
KINDS = ("npn13G2", "rsil", "rppd", "rhigh", "ptap1", "ntap1")

# The choice made by the device gallery (python3 -m gobi_slice.gallery, run of
# 2026-12-22 08:33 UTC); figures and rule names in docs/devices.md.
PATHS = {
    # Magic's GDS fails CntB.g/h1, NBL.a/b/e/f, nSDB.c/e and the kit's LVS finds no npn13G2 in it
    "npn13G2": "klayout",
    # both are extracted as rsil; Magic's fails M1.d at w=0.5u, the PCell has 0 DRC errors
    "rsil": "klayout",
    # Magic's has no EXTBlock 111/0, so neither the kit's LVS nor Magic finds an rppd in it
    "rppd": "klayout",
    # as rppd (no EXTBlock, no rhigh found), and M1.d at w=0.5u
    "rhigh": "klayout",
    # Magic has no ptap1 generator; its substrate contact lacks Substrate 40/0 and 'sub!', no ptap1 to the LVS
    "ptap1": "klayout",
    # Magic has no ntap1 generator; the NWell tap drawn in Magic has no 'well' label, no ntap1 to the LVS
    "ntap1": "klayout",
}

# Which sizes each kind takes: (required, optional with default).
_SIZES = {
    "npn13G2": (("Nx",), {}),
    "rsil": (("w", "l"), {}),
    "rppd": (("w", "l"), {"b": 0}),
    "rhigh": (("w", "l"), {"b": 0}),
    "ptap1": (("w", "l"), {}),
    "ntap1": (("w", "l"), {}),
}

# Layers (GDS layer, datatype) of the kit, as in sg13g2.lyp / sg13g2.map.
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
METAL2, METAL2_PIN, METAL2_TEXT = (10, 0), (10, 2), (10, 25)
VIA1 = (19, 0)
TEXT = (63, 0)

_MAGIC_TIMEOUT_S = 300


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GobiError("PDK_ROOT is not set: the kit is looked for under $PDK_ROOT/ihp-sg13g2")
    return Path(root)


def kit_dir(tech=KIT):
    """$PDK_ROOT/ihp-<tech>, checked to hold the KLayout technology file <tech>.lyt."""
    kdir = pdk_root() / f"ihp-{tech}"
    lyt = kdir / "libs.tech" / "klayout" / "tech" / f"{tech}.lyt"
    if not lyt.is_file():
        raise GobiError(f"no kit for technology {tech!r}: {lyt} does not exist", path=str(lyt))
    return kdir


_loaded = {}


def load_kit(tech=KIT):
    """Register the kit's technology and load its PCell library; returns the Library."""
    if tech in _loaded:
        return _loaded[tech]
    kdir = kit_dir(tech)
    kl = kdir / "libs.tech" / "klayout"
    lyt = kl / "tech" / f"{tech}.lyt"
    if not db.Technology.has_technology(tech):
        t = db.Technology.create_technology(tech)
        t.load(str(lyt))
        if t.name != tech:
            raise GobiError(f"{lyt} names technology {t.name!r}, not {tech!r}", path=str(lyt))
    # What the kit's tech/pymacros/autorun.lym does inside KLayout.
    for p in (kl / "python", kl / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    # The kit's loader writes preprocessed copies of its modules to the temp folder under
    # fixed names; two builds loading it at once (make -j) would overwrite each other's,
    # so each process loads it through a temp folder of its own.
    import shutil
    import tempfile
    own_tmp, saved = tempfile.mkdtemp(prefix="gobi-kit-"), tempfile.tempdir
    tempfile.tempdir = own_tmp
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)
    except Exception as exc:  # the kit's own code failed: say so, with its message
        raise GobiError(f"the kit's sg13g2_pycell_lib did not load: {exc}", path=str(kl / "python"))
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(own_tmp, ignore_errors=True)
    lib = db.Library.library_by_name(LIBRARY)
    if lib is None:
        raise GobiError(f"the kit loaded but registered no library {LIBRARY!r}", path=str(kl / "python"))
    _loaded[tech] = lib
    return lib


@dataclass
class Device:
    kind: str
    path: str                      # 'klayout' or 'magic'
    params: dict                   # the sizes as given (SI units), defaults filled in
    layout: db.Layout
    cell: db.Cell
    terminals: dict = field(default_factory=dict)   # name -> db.Region (Metal1, dbu)
    gds: Path = None               # the GDS Magic wrote (magic path only)

    @property
    def bbox(self):
        """Bounding box of the cell in um."""
        return self.cell.dbbox()

    def terminal_box(self, name):
        """Bounding box (um) of one terminal's Metal1 shapes."""
        if name not in self.terminals:
            raise GobiError(f"{self.kind} has no terminal {name!r}; it has {sorted(self.terminals)}")
        return self.terminals[name].bbox().to_dtype(self.layout.dbu)


def check_params(kind, params):
    """Check kind and sizes; return the sizes with defaults filled in."""
    if kind not in _SIZES:
        raise GobiError(f"unknown device kind {kind!r}; known: {', '.join(KINDS)}")
    required, optional = _SIZES[kind]
    params = dict(params or {})
    extra = sorted(set(params) - set(required) - set(optional))
    if extra:
        raise GobiError(f"{kind} takes sizes {list(required) + list(optional)}, not {extra}")
    missing = [k for k in required if params.get(k) is None]
    if missing:
        raise GobiError(f"{kind} needs size(s) {missing}")
    out = dict(optional)
    out.update(params)
    for k, v in out.items():
        if k in ("Nx", "b"):
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v != int(v):
                raise GobiError(f"{kind} {k} must be a whole number, got {v!r}")
            out[k] = int(v)
            if k == "Nx" and out[k] < 1:
                raise GobiError(f"{kind} Nx must be at least 1, got {v!r}")
            if k == "b" and out[k] < 0:
                raise GobiError(f"{kind} b must be 0 or more, got {v!r}")
        else:
            if isinstance(v, bool) or not isinstance(v, (int, float)):
                raise GobiError(f"{kind} {k} must be a length in metres, got {v!r}")
            if not (0 < v < 1e-3):
                raise GobiError(f"{kind} {k}={v!r} is not a length in metres (1e-6 is 1 um)")
    return out


def _um(v):
    """metres -> um on the kit's 5 nm grid, as a plain number"""
    um = round(v * 1e6 / 0.005) * 0.005
    return float(f"{um:.3f}")


def _um_str(v):
    return f"{_um(v):g}u"


def make_device(layout, kind, params, path=None, *, tech=KIT, workdir=None, name=None):
    """Draw one device into `layout` and return a Device.

    path: 'klayout' (the kit's SG13_dev PCell) or 'magic' (Magic's generator, run in
    batch in `workdir`, which must be given for that path); None takes PATHS[kind].
    The layout's technology name must be `tech` (it is set when empty) and its dbu the
    kit's (0.001 um).  name: the cell name for the magic path (default: Magic's own);
    a PCell keeps the name the library gives it.
    """
    sizes = check_params(kind, params)
    if path is None:
        path = PATHS[kind]
    if path not in ("klayout", "magic"):
        raise GobiError(f"device path must be 'klayout' or 'magic', not {path!r}")
    if layout.technology_name and layout.technology_name != tech:
        raise GobiError(f"layout is of technology {layout.technology_name!r}, the kit is {tech!r}")
    lib = load_kit(tech)
    if not layout.technology_name:
        layout.technology_name = tech
    kit_dbu = db.Technology.technology_by_name(tech).dbu
    if abs(layout.dbu - kit_dbu) > 1e-12:
        raise GobiError(f"layout dbu is {layout.dbu} um, the kit's is {kit_dbu} um")

    if path == "klayout":
        cell, gds = _pcell(layout, lib, kind, sizes), None
    else:
        if workdir is None:
            raise GobiError("path 'magic' needs a workdir for Magic's files (a folder under build/)")
        cell, gds = _magic(layout, kind, sizes, Path(workdir), tech, name)
    dev = Device(kind=kind, path=path, params=sizes, layout=layout, cell=cell, gds=gds)
    dev.terminals = find_terminals(layout, cell, kind)
    return dev


# --------------------------------------------------------------------- klayout path

def _pcell(layout, lib, kind, sizes):
    decl = lib.layout().pcell_declaration(kind)
    if decl is None:
        raise GobiError(f"the kit's {LIBRARY} has no PCell {kind!r}")
    defaults = {p.name: p.default for p in decl.get_parameters()}
    p = {}
    if kind == "npn13G2":
        p["Nx"] = sizes["Nx"]
    else:
        for k in ("w", "l"):
            p[k] = _um_str(sizes[k])
        mins = {"w": defaults.get("Wmin"), "l": defaults.get("Lmin")}
        for k in ("w", "l"):
            lo = _si(mins[k])
            if lo is not None and sizes[k] < lo * (1 - 1e-9):
                raise GobiError(f"{kind} {k}={sizes[k]:g} m is below the kit's minimum {mins[k]}")
        if "b" in sizes:
            p["b"] = str(sizes["b"])
    cell = layout.create_cell(kind, LIBRARY, p)
    if cell is None:
        raise GobiError(f"{LIBRARY} did not make {kind} {p}")
    return cell


def _si(s):
    """'0.50u' -> 5e-7; None when the string is not a number with a suffix"""
    if s is None:
        return None
    m = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([munpf]?)\s*", str(s))
    if not m:
        return None
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[m.group(2)]
    return float(m.group(1)) * scale


# ----------------------------------------------------------------------- magic path

_MAGIC_TCL = r"""
# gobi_slice.devices: one device from the kit's Magic generator, batch mode.
proc gobi_fail {msg} {
    puts "GOBI_ERROR $msg"
    quit -noprompt
}
if {[catch {
%(body)s
} err]} {
    gobi_fail $err
}
if {[catch {load $gname} err]} { gobi_fail $err }
if {[catch {gds write %(gds)s} err]} { gobi_fail $err }
puts "GOBI_CELL $gname"
puts "GOBI_PARAMS $params"
quit -noprompt
"""

_MAGIC_GENCELL = r"""
    set params [sg13g2::%(dev)s_check [magic::gencell_defaults %(dev)s sg13g2 {%(args)s}]]
    set gname [magic::gencell_makecell sg13g2::%(dev)s {*}$params]
"""

# Magic has no ptap1/ntap1 generator.  ptap1: the kit's substrate contact
# (sg13g2::subconn_draw paints psc on the box, psd 0.07 around it, m1 over it).
# ntap1: the same with nsc/nsd, and nwell around the diffusion by the Tcl ruleset's
# sub_surround.  Activ (psd/nsd) is w x l, as the PCell's.
_MAGIC_TAP = r"""
    set params {w %(w)s l %(l)s}
    set gname %(cell)s
    cellname create $gname
    load $gname
    units microns
    box values 0.07 0.07 [expr {%(w)s - 0.07}] [expr {%(l)s - 0.07}]
    %(draw)s
"""

_NTAP_DRAW = r"""tech unlock *
    paint nsc
    pushbox
    box grow c 0.07
    paint nsd
    box grow c [dict get $sg13g2::ruleset sub_surround]
    paint nwell
    popbox
    if {[box width] > [box height]} {
        box grow e 0.05
        box grow w 0.05
    } else {
        box grow n 0.05
        box grow s 0.05
    }
    paint m1
    tech revert"""


def magic_rcfile(tech=KIT):
    rc = kit_dir(tech) / "libs.tech" / "magic" / f"ihp-{tech}.magicrc"
    if not rc.is_file():
        raise GobiError(f"no Magic rcfile {rc}", path=str(rc))
    return rc


def _size_tag(kind, sizes):
    if kind == "npn13G2":
        return f"Nx{sizes['Nx']}"
    tag = f"w{_um(sizes['w']):g}_l{_um(sizes['l']):g}"
    if sizes.get("b"):
        tag += f"_b{sizes['b']}"
    return tag.replace(".", "p")


def _magic(layout, kind, sizes, workdir, tech, name):
    tag = f"{kind}_{_size_tag(kind, sizes)}"
    rundir = workdir / tag
    rundir.mkdir(parents=True, exist_ok=True)
    gds = rundir / f"{tag}.gds"
    if gds.exists():
        gds.unlink()
    if kind == "npn13G2":
        args = f"nx {sizes['Nx']}"
        body = _MAGIC_GENCELL % {"dev": "npn13g2", "args": args}
    elif kind in ("rsil", "rppd", "rhigh"):
        if sizes.get("b"):
            raise GobiError(f"path 'magic' draws {kind} without bends only (b=0), got b={sizes['b']}")
        # bar 0: contact arrays, not bar contacts; guard 0: no guard ring, and vias 0:
        # no Via1/Metal2 on the contacts, so that it is the PCell's device (Metal1 ends)
        args = f"w {_um(sizes['w']):g} l {_um(sizes['l']):g} bar 0 guard 0 vias 0"
        body = _MAGIC_GENCELL % {"dev": kind, "args": args}
    else:
        draw = "sg13g2::subconn_draw" if kind == "ptap1" else _NTAP_DRAW
        body = _MAGIC_TAP % {"w": f"{_um(sizes['w']):g}", "l": f"{_um(sizes['l']):g}",
                             "cell": f"{kind}_{_size_tag(kind, sizes)}", "draw": draw}
    tcl = rundir / "gen.tcl"
    tcl.write_text(_MAGIC_TCL % {"body": body, "gds": gds.name})
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile(tech)), tcl.name]
    try:
        r = subprocess.run(cmd, cwd=rundir, capture_output=True, text=True,
                           timeout=_MAGIC_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise GobiError(f"Magic did not run: {exc}", path=str(tcl))
    (rundir / "magic.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    err = re.search(r"^GOBI_ERROR (.*)$", r.stdout, re.M)
    if err:
        raise GobiError(f"Magic: {err.group(1)}", path=str(rundir / "magic.log"))
    m = re.search(r"^GOBI_CELL (\S+)$", r.stdout, re.M)
    if r.returncode != 0 or not m or not gds.is_file():
        raise GobiError(f"Magic run failed (exit {r.returncode})", path=str(rundir / "magic.log"))
    # The generator's _check clamps sizes it refuses (and says so on stderr): make
    # sure it drew what was asked.
    pm = re.search(r"^GOBI_PARAMS (.*)$", r.stdout, re.M)
    got = _tcl_dict(pm.group(1)) if pm else {}
    want = {"nx": sizes["Nx"]} if kind == "npn13G2" else {"w": _um(sizes["w"]), "l": _um(sizes["l"])}
    for k, v in want.items():
        try:
            ok = abs(float(got.get(k)) - float(v)) < 1e-6
        except (TypeError, ValueError):
            ok = False
        if not ok:
            raise GobiError(f"Magic drew {kind} with {k}={got.get(k)!r}, asked {v!r}",
                            path=str(rundir / "magic.log"))
    return _read_back(layout, gds, m.group(1), name), gds


def _tcl_dict(s):
    words = s.split()
    return {words[i]: words[i + 1] for i in range(0, len(words) - 1, 2)
            if not words[i].startswith("{")}


def _read_back(layout, gds, cellname, name):
    src = db.Layout()
    src.read(str(gds))
    top = src.cell(cellname)
    if top is None:
        raise GobiError(f"{gds} has no cell {cellname!r}", path=str(gds))
    want = name or cellname
    new_name = want
    i = 1
    while layout.has_cell(new_name):
        new_name = f"{want}${i}"
        i += 1
    cell = layout.create_cell(new_name)
    cell.copy_tree(top)   # brings the child cells along, in the layout's dbu
    return cell


# -------------------------------------------------------------------- terminals

def _layer_region(layout, cell, ld):
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def _labels(layout, cell):
    out = []
    for ld in (TEXT, METAL1_TEXT, METAL2_TEXT):
        li = layout.find_layer(*ld)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, db.Point(t.x, t.y), ld))
            it.next()
    return out


def _at(region, pt):
    return region.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)))


def find_terminals(layout, cell, kind):
    """Each terminal's Metal1 shapes, from the pins and labels the generator made."""
    m1 = _layer_region(layout, cell, METAL1)
    m1pin = _layer_region(layout, cell, METAL1_PIN)
    m2 = _layer_region(layout, cell, METAL2)
    m2pin = _layer_region(layout, cell, METAL2_PIN)
    via1 = _layer_region(layout, cell, VIA1)
    labels = _labels(layout, cell)
    where = f"{kind} cell {cell.name}"

    def metal1_of(pt, ld):
        """Metal1 that a label at pt names: through its pin, on Metal1 or on Metal2."""
        pin = _at(m1pin, pt)
        if not pin.is_empty() and ld != METAL2_TEXT:
            return m1.interacting(pin)
        pin2 = _at(m2pin, pt)
        if pin2.is_empty() and ld == METAL2_TEXT:
            pin2 = _at(m2, pt)
        if not pin2.is_empty():
            metal2 = m2.interacting(pin2)
            return m1.interacting(via1 & metal2)
        return _at(m1, pt)

    if kind == "npn13G2":
        terms = {}
        for tname in ("c", "b", "e"):
            reg = db.Region()
            for s, pt, ld in labels:
                if s.strip().lower() == tname:
                    reg += metal1_of(pt, ld)
            reg.merge()
            if reg.is_empty():
                raise GobiError(f"{where}: no Metal1 found for terminal {tname} "
                                f"(labels: {[l[0] for l in labels]})")
            terms[tname] = reg
        if (terms["c"] & terms["b"]).count() or (terms["c"] & terms["e"]).count() \
                or (terms["b"] & terms["e"]).count():
            raise GobiError(f"{where}: terminals c, b, e share Metal1")
        return terms

    if kind in ("rsil", "rppd", "rhigh"):
        if m1pin.count() >= 2:
            ends = [m1.interacting(db.Region(p)) for p in m1pin.each()]
        else:
            ends = []
            for s, pt, ld in labels:
                if ld == METAL1_TEXT:
                    r = _at(m1, pt)
                    if not r.is_empty():
                        ends.append(r)
        # one Region per Metal1 polygon, without repeats
        polys = {}
        for r in ends:
            for p in r.each():
                polys[str(p)] = p
        if len(polys) != 2:
            raise GobiError(f"{where}: expected 2 contact Metal1 shapes, found {len(polys)}")
        ordered = sorted(polys.values(), key=lambda p: (p.bbox().center().y, p.bbox().center().x))
        return {"1": db.Region(ordered[0]), "2": db.Region(ordered[1])}

    # ptap1, ntap1: the tie is the cell's Metal1 (under its pin where there is one)
    tie = m1.interacting(m1pin) if not m1pin.is_empty() else m1
    if tie.is_empty():
        raise GobiError(f"{where}: no Metal1 tie found")
    return {"1": tie, "2": db.Region()}
