"""gobi_slice.datasheet: the generated tables of cells/*/datasheet.md.

The run tests read the tail bench's real run folders, build/sim/tail.tt and build/sim/tail.ss:
`signoff sim signoff/gobi.toml tail --corner tt|ss --out build/sim/tail.CORNER`, made by
`make datasheets` (datasheets.mk; `make test` makes build/sim/tail.tt/.done and
tail.ss/.done first). Without them the tests fail with a message naming `make datasheets`;
they do not skip. Waveforms, logs and extraction output are never committed, so no copy of
those runs lives in tests/cases.

Each figure that a test expects is read from that run's own file text by a small regex in
this file (the `name = value` lines of run.log and post.log, the `Circuit: * run at ...`
line of run.log, the lines of spec/values.csv and spec/table.md), not by the code under test
and not copied into the test, so the tests hold when the cells are redrawn. Tests that
garble a file do it on a private copy of tail.tt and tail.ss in tmp_path. The limits
(`<= 10 %`, `<= 5 %`) are the rows of the locked signoff/gobi.limits.toml.

The kit test reads the kit under $PDK_ROOT; without it it fails, it does not skip.
"""

import math
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from gobi_slice import datasheet as ds
from gobi_slice.docgen import DocGenError

REPO = Path(__file__).resolve().parent.parent
SIM = REPO / "build" / "sim"
CORNERS = ("tt", "ss")


@pytest.fixture(scope="module")
def config():
    return ds.read_config("signoff/gobi.toml", REPO)


def built() -> Path:
    """build/sim holding the tail bench's finished runs at tt and ss; a test fails without."""
    for c in CORNERS:
        top = SIM / f"tail.{c}"
        if not (top / "spec" / "tail" / c).is_dir():
            pytest.fail(f"no run folder {top}/spec/tail/{c}: make the runs with `make datasheets` "
                        f"(datasheets.mk makes build/sim/tail.{c}/.done)", pytrace=False)
        if not (top / ".done").is_file():
            pytest.fail(f"{top} has no .done (the run did not finish): make it again with "
                        "`make datasheets`", pytrace=False)
    return SIM


def private_copy(tmp_path, name="sim") -> Path:
    """A copy of build/sim/tail.tt and tail.ss only, free to garble."""
    sim = built()
    dest = tmp_path / name
    for c in CORNERS:
        shutil.copytree(sim / f"tail.{c}", dest / f"tail.{c}")
    return dest


def tail_sheet():
    return ds.SHEETS["gobi_tail_1"]


# ------------------------------------------------------------------ the test's own reading
# Small regexes over the run's files, independent of gobi_slice.datasheet.

def run_dir(sim, corner) -> Path:
    return Path(sim) / f"tail.{corner}" / "spec" / "tail" / corner


def printed_text(path, name) -> str:
    """The value text of the one `name = value` line of a log."""
    hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", Path(path).read_text(), re.M)
    assert len(hits) == 1, f"{path}: {len(hits)} lines print {name}, not 1"
    return hits[0]


def printed(path, name) -> float:
    return float(printed_text(path, name))


def all_printed(path) -> list:
    """(name, value) of every `name = number` line of a log, in file order."""
    return [(n, float(v)) for n, v in
            re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", Path(path).read_text(), re.M)]


def supply(sim, corner):
    """(corner, vdd text) of ngspice's `Circuit: * run at tt, 2.5 v, ...` line in run.log."""
    log = run_dir(sim, corner) / "run.log"
    hits = re.findall(r"^Circuit: \* run at (\w+), ([0-9.]+) v\b", log.read_text(), re.M)
    assert len(hits) == 1, f"{log}: {len(hits)} 'Circuit: * run at' lines, not 1"
    return hits[0]


def column(sim, corner) -> str:
    c, vdd = supply(sim, corner)
    return f"{c} {vdd} V"


def values_line(sim, corner, row):
    """(line, value text) of spec/values.csv's line of `row` at `corner`."""
    text = (Path(sim) / f"tail.{corner}" / "spec" / "values.csv").read_text()
    hits = re.findall(rf"^({re.escape(row)},{corner},([^,\n]*),[^\n]*)$", text, re.M)
    assert len(hits) == 1, f"values.csv of tail.{corner}: {len(hits)} lines of {row}, not 1"
    return hits[0]


def verdict_cells(sim, corner, about) -> list:
    """The cells of spec/table.md's line whose Row is `about`."""
    text = (Path(sim) / f"tail.{corner}" / "spec" / "table.md").read_text()
    hits = [l for l in text.splitlines() if l.startswith(f"| {about} |")]
    assert len(hits) == 1, f"table.md of tail.{corner}: {len(hits)} lines of '{about}', not 1"
    return [c.strip() for c in hits[0].strip().strip("|").split("|")]


# ------------------------------------------------------------------ run folders

def test_reads_the_run_folder(config):
    sim = built()
    corners, _ = config
    for c in CORNERS:
        runs = ds.read_bench(sim, "tail", c, corners)
        assert [r.where for r in runs] == [c]
        run = runs[0]
        log, post = run_dir(sim, c) / "run.log", run_dir(sim, c) / "post.log"
        name, vdd = supply(sim, c)
        assert name == c
        assert run.vdd == float(vdd) and run.column == column(sim, c)
        for fig in ("tail_ua", "tail_err_pct", "compliance_pct"):
            assert run.values(fig) == [printed(log, fig)], (c, fig)
        assert run.values("vce_max_v") == [printed(post, "vce_max_v")]
        # every `name = number` line of run.log, then post.log, in the order printed
        assert [(n, v) for n, v, _ in run.printed] == all_printed(log) + all_printed(post)


def test_measured_table_of_the_runs(config):
    sim = built()
    corners, specs = config
    runs = {c: ds.read_bench(sim, "tail", c, corners) for c in CORNERS}
    verdicts = {c: ds.read_verdicts(sim, "tail", c, specs) for c in CORNERS}
    text = ds._measured(tail_sheet(), "tail", runs, specs, verdicts, "test")
    log = {c: run_dir(sim, c) / "run.log" for c in CORNERS}
    assert f"| figure | name | {column(sim, 'tt')} | {column(sim, 'ss')} | rows |" in text
    row = next(l for l in text.splitlines() if "`tail_ua`" in l)
    assert " | ".join(f"{printed(log[c], 'tail_ua'):.2f}" for c in CORNERS) in row
    row = next(l for l in text.splitlines() if "`compliance_pct`" in l)
    assert " | ".join(f"{printed(log[c], 'compliance_pct'):.3f}" for c in CORNERS) in row
    assert "`tail_compliance` <= 5 %" in row
    about = next(s.about for s in specs if s.name == "tail_current")
    cells = {c: verdict_cells(sim, c, about) for c in CORNERS}
    assert all(cells[c][4] == c for c in CORNERS)
    assert ("| `tail_current` | <= 10 % | "
            + " | ".join(f"{cells[c][2]} {cells[c][3]} at {cells[c][4]}: {cells[c][7]}"
                         for c in CORNERS) + " |") in text
    # the intermediates are named, not dropped silently
    assert "`i05`, `i12`, `inom`" in text


def test_the_table_does_not_depend_on_where_the_runs_are(tmp_path, config):
    corners, specs = config
    texts = []
    for name in ("a", "b"):
        dest = private_copy(tmp_path, f"{name}/deeper")
        runs = {c: ds.read_bench(dest, "tail", c, corners) for c in CORNERS}
        verdicts = {c: ds.read_verdicts(dest, "tail", c, specs) for c in CORNERS}
        texts.append(ds._measured(tail_sheet(), "tail", runs, specs, verdicts, "test")
                     + ds._headroom_table(tail_sheet(), tail_sheet().headroom[0],
                                          [r for c in CORNERS for r in runs[c]], "test"))
    assert texts[0] == texts[1]
    assert str(tmp_path) not in texts[0]


def test_missing_run_folder_fails(tmp_path, config):
    corners, _ = config
    with pytest.raises(ds.DatasheetError, match="no run folder .*tail.tt/spec/tail.*signoff sim"):
        ds.read_bench(tmp_path, "tail", "tt", corners)


def test_missing_run_folder_fails_the_command(tmp_path, capsys):
    out = tmp_path / "page.md"
    rc = ds.main(["gobi_tail_1", "--sim", str(tmp_path), "--out", str(out), "--root", str(REPO)])
    assert rc == 1
    assert "datasheet: ERROR" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_values_file_fails(tmp_path, config):
    sim = private_copy(tmp_path)
    corners, _ = config
    values = sim / "tail.tt" / "spec" / "values.csv"
    good = values.read_text()
    line, value = values_line(sim, "tt", "tail_current")
    ds.read_bench(sim, "tail", "tt", corners)
    values.write_text("row;where;value\n" + good)
    with pytest.raises(ds.DatasheetError, match="values file's header"):
        ds.read_bench(sim, "tail", "tt", corners)
    values.write_text(good.replace(line, line.replace(f",{value},", f",{value[0]}l{value[1:]},")))
    with pytest.raises(ds.DatasheetError, match="is not a number"):
        ds.read_bench(sim, "tail", "tt", corners)
    values.write_text(good + "tail_current,tt\n")
    with pytest.raises(ds.DatasheetError, match="fields, not 5"):
        ds.read_bench(sim, "tail", "tt", corners)


def test_values_file_must_match_the_printed_figures_just_past_the_tolerance(tmp_path, config):
    sim = private_copy(tmp_path)
    corners, _ = config
    values = sim / "tail.tt" / "spec" / "values.csv"
    good = values.read_text()
    line, _ = values_line(sim, "tt", "tail_compliance")
    figures = all_printed(run_dir(sim, "tt") / "run.log") + all_printed(run_dir(sim, "tt") / "post.log")
    p = printed(run_dir(sim, "tt") / "run.log", "compliance_pct")
    # the check holds within 1e-4 relative (abs_tol 1e-9, negligible at this size)
    assert abs(p) > 1e-3, f"compliance_pct {p} is too small for a relative-tolerance case"
    near, past = p * (1 + 0.99e-4), p * (1 + 1.01e-4)
    assert not any(math.isclose(v, past, rel_tol=2e-4) for n, v in figures if n != "compliance_pct")
    values.write_text(good.replace(line, f"tail_compliance,tt,{near!r},%,layout"))
    ds.read_bench(sim, "tail", "tt", corners)
    values.write_text(good.replace(line, f"tail_compliance,tt,{past!r},%,layout"))
    with pytest.raises(ds.DatasheetError, match="not among the figures"):
        ds.read_bench(sim, "tail", "tt", corners)


def test_garbled_run_log_fails(tmp_path, config):
    sim = private_copy(tmp_path)
    corners, _ = config
    log = run_dir(sim, "ss") / "run.log"
    text, n = re.subn(r"^tail_ua = .*$", "tail_ua = nan", log.read_text(), flags=re.M)
    assert n == 1
    log.write_text(text)
    with pytest.raises(ds.DatasheetError, match=r"run.log:\d+: 'tail_ua' is printed as 'nan'"):
        ds.read_bench(sim, "tail", "ss", corners)


def test_garbled_verdict_table_fails(tmp_path, config):
    sim = private_copy(tmp_path)
    _, specs = config
    ds.read_verdicts(sim, "tail", "ss", specs)
    table = sim / "tail.ss" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| Row |", "| Rows |"))
    with pytest.raises(ds.DatasheetError, match="table's header"):
        ds.read_verdicts(sim, "tail", "ss", specs)


def test_figure_missing_at_one_corner_fails(tmp_path, config):
    sim = private_copy(tmp_path)
    corners, specs = config
    log = run_dir(sim, "ss") / "post.log"
    text, n = re.subn(r"^vce_max_v = ", "* vce_max_v = ", log.read_text(), flags=re.M)
    assert n == 1
    log.write_text(text)
    runs = {c: ds.read_bench(sim, "tail", c, corners) for c in CORNERS}
    verdicts = {c: ds.read_verdicts(sim, "tail", c, specs) for c in CORNERS}
    with pytest.raises(ds.DatasheetError,
                       match=re.escape(f"'vce_max_v' is not printed at {column(sim, 'ss')}")):
        ds._measured(tail_sheet(), "tail", runs, specs, verdicts, "test")


def test_same_supply_run_is_one_column_only_when_it_prints_the_same(tmp_path, config):
    sim = private_copy(tmp_path)
    corners, _ = config
    tt = sim / "tail.tt" / "spec" / "tail"
    again = f"tt_vdd_{supply(sim, 'tt')[1]}"
    shutil.copytree(tt / "tt", tt / again)
    runs = {"tt": ds.read_bench(sim, "tail", "tt", corners)}
    assert [r.folder.name for r in ds._columns(runs)] == ["tt"]
    log = tt / again / "run.log"
    ua = printed(log, "tail_ua")
    other = f"{ua * (1 + 1e-8):.10e}"
    assert float(other) != ua
    text, n = re.subn(r"^tail_ua = .*$", f"tail_ua = {other}", log.read_text(), flags=re.M)
    assert n == 1
    log.write_text(text)
    runs = {"tt": ds.read_bench(sim, "tail", "tt", corners)}
    assert [r.folder.name for r in ds._columns(runs)] == ["tt", again]


# ------------------------------------------------------------------ worst of, groups

def test_worst_of_unequal_values_both_orders():
    pairs = [("xdut.xq1", 0.9908), ("xdut.xq2", 0.9972)]
    assert ds.worst(pairs).member == "xdut.xq2"
    assert ds.worst(list(reversed(pairs))).member == "xdut.xq2"
    assert ds.worst(pairs, largest=False).member == "xdut.xq1"
    assert ds.worst(list(reversed(pairs)), largest=False).member == "xdut.xq1"
    with pytest.raises(ds.DatasheetError, match="not finite"):
        ds.worst([("xdut.xq1", float("nan"))])
    with pytest.raises(ds.DatasheetError, match="no value"):
        ds.worst([])


@dataclass
class _Hbt:
    path: str


@dataclass
class _Ex:
    value: float

    def where(self):
        return "op"


@dataclass
class _Row:
    hbt: _Hbt
    vce_max: _Ex
    vce_min: _Ex
    vbc_max: _Ex


def _rows(*spec):
    return [_Row(_Hbt(p), _Ex(a), _Ex(b), _Ex(c)) for p, a, b, c in spec]


def test_group_gives_the_worst_of_its_hbts_both_orders():
    table = ds.HeadroomTable("x", "t", (), (ds.Group("pair", ("xdut.xd1", "xdut.xd2")),))
    for order in ((0, 1), (1, 0)):
        rows = _rows(("xdut.xd1", 0.65, 0.36, 0.37), ("xdut.xd2", 0.60, 0.26, 0.41))
        rows = [rows[k] for k in order]
        [(g, members)] = ds.group_rows(rows, table, "test")
        assert ds.worst((m.hbt.path, m.vce_max.value) for m in members).member == "xdut.xd1"
        assert ds.worst(((m.hbt.path, m.vce_min.value) for m in members), False).member == "xdut.xd2"
        assert ds.worst((m.hbt.path, m.vbc_max.value) for m in members).member == "xdut.xd2"


def test_hbt_in_no_group_or_group_member_missing_fails():
    rows = _rows(("xdut.xq1", 1, 0.5, 0), ("xdut.xq2", 1, 0.5, 0))
    table = ds.HeadroomTable("x", "t", (), (ds.Group("one", ("xdut.xq1",)),))
    with pytest.raises(ds.DatasheetError, match="xdut.xq2 are in no group"):
        ds.group_rows(rows, table, "test")
    ds.group_rows(rows, ds.HeadroomTable("x", "t", (), table.groups, rest="elsewhere"), "test")
    stale = ds.HeadroomTable("x", "t", (), (ds.Group("gone", ("xdut.xq9",)),), rest="elsewhere")
    with pytest.raises(ds.DatasheetError, match="xdut.xq9 of group 'gone' is not in the run"):
        ds.group_rows(rows, stale, "test")


def test_headroom_of_the_runs(config):
    sim = built()
    corners, _ = config
    runs = [r for c in CORNERS for r in ds.read_bench(sim, "tail", c, corners)]
    text = ds._headroom_table(tail_sheet(), tail_sheet().headroom[0], runs, "test")
    # post.log of the same runs (gobi_slice.vce, signoff's post script for bench tail, over
    # xdut only): `vce_max_v = ...` and `* vce_max_hbt xdut.xq1 at ...`
    post = {c: run_dir(sim, c) / "post.log" for c in CORNERS}
    vce = {c: printed(post[c], "vce_max_v") for c in CORNERS}
    for c in CORNERS:
        assert re.search(r"^\* vce_max_hbt xdut\.xq1 at ", post[c].read_text(), re.M), post[c]
    line = next(l for l in text.splitlines() if l.startswith("| XQ1, the cell under"))
    assert "| largest VCE | " + " | ".join(f"{vce[c]:.4f}" for c in CORNERS) + " |" in line
    top = max(CORNERS, key=lambda c: vce[c])          # the first of equal values: tt
    assert (f"Worst of the table: largest VCE {vce[top]:.4f} V (XQ1, the cell under the VOUT "
            f"sweep, {column(sim, top)};") in text


# ------------------------------------------------------------------ netlist, kit

def test_vcc_dc_path(tmp_path):
    sim = built()
    for c in CORNERS:
        assert ds.vcc_dc_devices(run_dir(sim, c) / "cells.spice", "gobi_tail_1") == []
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt cell OUT VB VB_EF VCC VEE\nCw0 OUT VCC 1f\n"
                   "X0 VCC e1 VEE rppd l=2u w=1u b=0\n.ends cell\n")
    assert ds.vcc_dc_devices(bad, "cell") == ["X0"]
    with pytest.raises(ds.DatasheetError, match="no .subckt other"):
        ds.vcc_dc_devices(bad, "other")


def kit():
    pdk = os.environ.get("PDK_ROOT")
    lib = Path(pdk or "/nonexistent") / ds.KIT_LIB
    lef = Path(pdk or "/nonexistent") / ds.KIT_LEF
    if not lib.is_file() or not lef.is_file():
        pytest.fail(f"the kit's Liberty and LEF are not under PDK_ROOT ({lib}, {lef})")
    return lib, lef


def test_kit_row_against_a_hand_read_of_the_liberty():
    lib, lef = kit()
    # Copied from sg13g2_stdcell_typ_1p20V_25C.lib, cell (sg13g2_dlhq_1): area : 30.8448;
    # cell_leakage_power : 368.537; pin (Q), timing () with related_pin : "GATE":
    # cell_rise index_1 first 0.0186 (ns), index_2 first 0.001 (pF), values first 0.150504,
    # cell_fall values first 0.16055. Units: time_unit "1ns", capacitive_load_unit (1,pf),
    # leakage_power_unit "1pW". LEF: SIZE 8.16 BY 3.78.
    k = ds.liberty_cell(lib, ds.KitRef("sg13g2_dlhq_1", "Q", "GATE", "latch"))
    assert k.area_um2 == 30.8448
    assert k.leakage_pw == pytest.approx(368.537)
    assert k.slew_ps == pytest.approx(18.6)
    assert k.load_ff == pytest.approx(1.0)
    assert k.rise_ps == pytest.approx(150.504)
    assert k.fall_ps == pytest.approx(160.55)
    assert (k.voltage, k.temperature) == (1.2, 25.0)
    assert ds.lef_size(lef, "sg13g2_dlhq_1") == (8.16, 3.78)


def test_kit_cell_or_arc_missing_fails():
    lib, lef = kit()
    with pytest.raises(ds.DatasheetError, match="0 cells named sg13g2_nosuch_1"):
        ds.liberty_cell(lib, ds.KitRef("sg13g2_nosuch_1", "Q", "GATE", "x"))
    with pytest.raises(ds.DatasheetError, match="0 timing arcs from CLK to Q"):
        ds.liberty_cell(lib, ds.KitRef("sg13g2_dlhq_1", "Q", "CLK", "x"))
    with pytest.raises(ds.DatasheetError, match="no MACRO sg13g2_nosuch_1"):
        ds.lef_size(lef, "sg13g2_nosuch_1")


def test_liberty_with_an_unknown_unit_fails(tmp_path):
    lib = tmp_path / "x.lib"
    lib.write_text('library (x) {\n  time_unit : "1us";\n  leakage_power_unit : "1pW";\n'
                   '  capacitive_load_unit (1,pf);\n  cell (c) { area : 1; }\n}\n')
    with pytest.raises(ds.DatasheetError, match="time_unit '1us'"):
        ds.liberty_cell(lib, ds.KitRef("c", "Q", "A", "x"))


def test_project_liberty_pins(tmp_path):
    lib = tmp_path / "p.lib"
    lib.write_text('library (p) {\n  leakage_power_unit : "1uW" ;\n  capacitive_load_unit (1, pf) ;\n'
                   '  cell (c) {\n    area : 508.032 ;\n    cell_leakage_power : 1095.172251 ;\n'
                   '    pin (Y) { direction : output ; }\n'
                   '    pin (A) { direction : input ; capacitance : 0.002411 ; }\n  }\n}\n')
    area, leak_mw, pins = ds.liberty_pins(lib, "c")
    assert area == 508.032 and leak_mw == pytest.approx(1.095172251) and pins == {"A": pytest.approx(2.411)}
    lib.write_text(lib.read_text().replace("capacitance : 0.002411", "capacitance : x"))
    with pytest.raises(ds.DatasheetError, match="not a number"):
        ds.liberty_pins(lib, "c")


def test_page_with_a_mark_missing_fails(config):
    corners, specs = config
    with pytest.raises(DocGenError, match="tables with no mark"):
        ds.docgen.fill("# page\n", {"measured": "x"}, generator="g", run="r")


def test_worst_on_a_tie_is_the_first_in_order():
    assert ds.worst([("xdut.x10", 1.2089), ("xdut.x16", 1.2089)]).member == "xdut.x10"
    assert ds.worst([("xdut.x16", 1.2089), ("xdut.x10", 1.2089)]).member == "xdut.x16"


def test_rate_search_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("* fmax search: 2.5e9 Hz, least signed |Q - Q_N| at the sample points 0.163 V\n"
                   "* fmax search: 5e9 Hz, least signed |Q - Q_N| at the sample points 0.136 V\n"
                   "* fmax search: 2.5e9 Hz, least signed |Q - Q_N| at the sample points 0.169 V\n")
    assert ds.read_search(log) == [[(2.5, 0.163), (5.0, 0.136)], [(2.5, 0.169)]]
    # as benches/latch_control.inc echoes them (ngspice's $& of a vector)
    log.write_text("* fmax search: 2.5E+09 Hz, least signed |Q - Q_N| at the sample points 0.163169 V\n"
                   "* fmax search: 1.25E+10 Hz, least signed |Q - Q_N| at the sample points 0.141507 V\n"
                   "* fmax search: 2.5E+09 Hz, least signed |Q - Q_N| at the sample points 0.168141 V\n")
    assert ds.read_search(log) == [[(2.5, 0.163169), (12.5, 0.141507)], [(2.5, 0.168141)]]
    log.write_text("* fmax search: 2.5e9 Hz, least signed |Q - Q_N| at the sample points x V\n")
    with pytest.raises(ds.DatasheetError, match="search line that does not parse"):
        ds.read_search(log)
    log.write_text("fmax_ghz = 15\n")
    with pytest.raises(ds.DatasheetError, match="no `\\* fmax search:` line"):
        ds.read_search(log)


def test_levels_need_an_operating_point(config):
    corners, _ = config
    runs = ds.read_bench(built(), "tail", "tt", corners)   # bench tail writes a DC sweep only
    table = ds.LevelTable("tail", "none", (("vb", "VB"),))
    with pytest.raises(ds.DatasheetError, match="no operating point plot"):
        ds._level_table(table, runs, "test")


def test_every_row_of_a_shown_bench_has_its_figure_in_the_table(config):
    _, specs = config
    for sheet in ds.SHEETS.values():
        for bench in sheet.benches:
            if sheet.figures.get(bench) is not None:
                continue  # a page that shows a few figures of another cell's bench
            shown = set()
            for f in ds.BENCH_FIGURES[bench]:
                shown.update(ds.JOINED.get(f.name, (f.name,)))
            read = {s.figure.split(".", 1)[1] for s in specs if s.figure.split(".")[0] == bench}
            assert read <= shown, (sheet.cell, bench, read - shown)


def test_each_page_has_the_marks_of_its_tables():
    expect = {"gobi_tail_1": ["measured", "headroom"],
              "gobi_cs_1": ["measured", "offset", "headroom", "liberty", "kit"],
              "gobi_cs_lp1": ["measured", "offset", "headroom", "liberty", "kit"],
              "gobi_sink_1": ["measured", "headroom", "levels"],
              "gobi_ef_1": ["measured", "edges", "levels", "headroom", "liberty", "kit"],
              "gobi_ckbuf_1": ["measured", "levels", "headroom", "liberty", "kit"],
              "gobi_ef_lp1": ["measured", "levels", "headroom", "liberty", "kit"],
              "gobi_rlatch_1": ["measured", "search", "headroom", "levels", "liberty", "kit"],
              "gobi_tislatch_1": ["measured", "search", "headroom", "levels", "liberty", "kit"],
              "gobi_rlatch_lp1": ["measured", "search", "headroom", "levels", "liberty", "kit"],
              "gobi_tislatch_lp1": ["measured", "search", "headroom", "levels", "liberty", "kit"],
              "gobi_msr_1": ["measured", "search", "headroom", "levels", "liberty", "kit"],
              "gobi_mstis_1": ["measured", "search", "headroom", "levels", "liberty", "kit"]}
    assert sorted(expect) == sorted(ds.SHEETS)
    for cell, keys in expect.items():
        page = (REPO / "cells" / cell / "datasheet.md").read_text()
        assert ds.docgen.keys(page, cell) == keys


# ------------------------------------------------------------------ kit flip-flop, timing rows

def test_kit_flip_flop_row_against_a_hand_read_of_the_liberty():
    lib, lef = kit()
    # Copied from sg13g2_stdcell_typ_1p20V_25C.lib, cell (sg13g2_dfrbpq_1): area : 48.9888;
    # cell_leakage_power : 510.517; pin (Q), timing () with related_pin : "CLK",
    # timing_type : rising_edge: cell_rise index_1 first 0.0186 (ns), index_2 first 0.001
    # (pF), values first 0.156308, cell_fall values first 0.154252. (Its other timing group
    # of Q is related_pin "RESET_B", timing_type clear.) LEF: SIZE 12.96 BY 3.78.
    k = ds.liberty_cell(lib, ds.KitRef("sg13g2_dfrbpq_1", "Q", "CLK", "flip-flop"))
    assert k.area_um2 == 48.9888
    assert k.leakage_pw == pytest.approx(510.517)
    assert k.slew_ps == pytest.approx(18.6)
    assert k.load_ff == pytest.approx(1.0)
    assert k.rise_ps == pytest.approx(156.308)
    assert k.fall_ps == pytest.approx(154.252)
    assert (k.voltage, k.temperature) == (1.2, 25.0)
    assert ds.lef_size(lef, "sg13g2_dfrbpq_1") == (12.96, 3.78)


def test_every_latch_bench_shows_the_same_figures():
    # one control block measures every latch type; only the stated current differs
    figures = {b: ds.BENCH_FIGURES[b] for b in ("rlatch", "tislatch")}
    assert [f.name for f in figures["rlatch"]] == [f.name for f in figures["tislatch"]]
    differ = [(a.name, a.label, b.label) for a, b in zip(*figures.values()) if a != b]
    assert differ == [("tail_err_pct", "its error against the stated 335 uA",
                       "its error against the stated 975 uA")]
    tables = [t for s in ("gobi_rlatch_1", "gobi_tislatch_1") for t in ds.SHEETS[s].headroom]
    assert {t.t_from for t in tables} == {1e-9}
    assert {t.ops for s in ("gobi_rlatch_1", "gobi_tislatch_1") for t in ds.SHEETS[s].levels} \
        == {"pass 1 / pass 2 (CK high, D high)"}


def test_latch_pages_name_both_kit_cells():
    for cell in ("gobi_rlatch_1", "gobi_tislatch_1"):
        kits = [(k.cell, k.pin, k.related) for k in ds.SHEETS[cell].kit]
        assert kits == [("sg13g2_dlhq_1", "Q", "GATE"), ("sg13g2_dfrbpq_1", "Q", "CLK")]


# The library's own timing groups in the liberty region. Inputs: the hand Liberty of the
# Verilog tests, tests/cases/views/hand_timing.lib (its comment gives the pattern: CK -> Q
# of hand_rlatch has cell_rise 1rc.2, cell_fall 2rc.2, rise_transition 3rc.2,
# fall_transition 4rc.2 ps at row r (slew 5, 15, 30 ps) and column c (load 5, 15, 40 fF);
# D against CK setup 10.1 / 20.1 / 30.1 (rise), 10.2 / 20.2 / 30.2 (fall), hold the same
# negative). The expected rows below are read off that file by hand.

HAND_LIB = REPO / "tests" / "cases" / "views" / "hand_timing.lib"
LATCH_REF = ds.TimingRef("CK", "Q", "rising_edge", "CK to Q", constrained="D")
CS_REF = ds.TimingRef("IN", "OUT", "combinational", "IN to OUT", no_clock="no clock pin")


def lib_dir(tmp_path, tt_text=None, ss_text=None):
    folder = tmp_path / "lib"
    folder.mkdir()
    text = HAND_LIB.read_text()
    (folder / "gobi_slice_tt.lib").write_text(tt_text or text)
    (folder / "gobi_slice_ss.lib").write_text(ss_text or text.replace(
        "library (gobi_slice_tt)", "library (gobi_slice_ss)"))
    return folder


def test_timing_rows_of_a_latch(tmp_path, config):
    corners, _ = config
    text = ds._liberty_table("hand_rlatch", lib_dir(tmp_path), corners, "w", LATCH_REF)
    assert "What they say of timing follows the table." in text
    for c, v in (("tt", "2.5"), ("ss", "2.375")):
        assert f"Timing at {c} {v} V (gobi_slice_{c}.lib): CK to Q, rising_edge, in ps" in text
    assert text.count("| 15 ps | 110.20 / 210.20; 310.20 / 410.20 | "
                      "111.20 / 211.20; 311.20 / 411.20 | 112.20 / 212.20; 312.20 / 412.20 |") == 2
    assert text.count("| 5 ps | 100.20 / 200.20; 300.20 / 400.20 |") == 2
    assert "| input transition | load 5 fF | load 15 fF | load 40 fF |" in text
    assert text.count("| setup, D rising (`rise_constraint`) | 10.10 | 20.10 | 30.10 |") == 2
    assert text.count("| hold, D falling (`fall_constraint`) | -10.20 | -20.20 | -30.20 |") == 2
    assert "| constraint | 5 ps | 15 ps | 30 ps |" in text
    assert "No clock" not in text


def test_timing_rows_of_a_combinational_cell(tmp_path, config):
    corners, _ = config
    text = ds._liberty_table("gobi_cs_1", lib_dir(tmp_path), corners, "w", CS_REF)
    assert "| 30 ps | 120.10 / 220.10; 320.10 / 420.10 |" in text
    assert "Setup and hold" not in text
    assert text.endswith("\n\nNo clock: no clock pin.")


def test_timing_rows_without_timing_groups(tmp_path, config):
    """A Liberty file with no timing group for the cell says so (both files, or one)."""
    corners, _ = config
    text = HAND_LIB.read_text()
    start = text.index("  cell (gobi_cs_1) {")
    bare = re.sub(r"\n      timing \(\) \{.*?\n      \}(?=\n    \})", "", text[start:], flags=re.S)
    assert "timing ()" not in bare.split("  cell (hand_rlatch)")[0]
    none = text[:start] + bare
    got = ds._liberty_table("gobi_cs_1", lib_dir(tmp_path, none, none), corners, "w", CS_REF)
    assert ("Timing: the Liberty files of tt and ss have no timing group for gobi_cs_1 yet"
            in got)
    assert "Timing at" not in got and got.endswith("No clock: no clock pin.")
    one = tmp_path / "one"
    one.mkdir()
    got = ds._liberty_table("gobi_cs_1", lib_dir(one, text, none), corners, "w", CS_REF)
    assert "Timing: the Liberty file of ss has no timing group for gobi_cs_1 yet" in got
    assert "Timing at tt 2.5 V" in got and "Timing at ss" not in got


@pytest.mark.parametrize("order", ["greater_first", "greater_second"])
def test_timing_rows_take_the_slowest_side_state(tmp_path, config, order):
    """Two CK -> Q groups, when D and when !D, with unequal entries: the table shows the
    greater entry, whichever group comes first."""
    corners, _ = config
    text = HAND_LIB.read_text()
    head = '        related_pin : "CK" ;\n        timing_sense : non_unate ;\n'
    i = text.index(head)
    start = text.rindex("      timing () {", 0, i)
    end = text.index("\n      }\n", i) + len("\n      }\n")
    group = text[start:end]
    slow = group.replace(head, head + '        when : "!D" ;\n').replace("111.2", "150.5", 1) \
        .replace("210.2", "260.7", 1)
    fast = group.replace(head, head + '        when : "D" ;\n')
    pair = [slow, fast] if order == "greater_first" else [fast, slow]
    edited = text[:start] + "".join(pair) + text[end:]
    got = ds._liberty_table("hand_rlatch", lib_dir(tmp_path, edited, edited), corners, "w",
                            LATCH_REF)
    assert got.count("| 15 ps | 110.20 / 260.70; 310.20 / 410.20 | "
                     "150.50 / 211.20; 311.20 / 411.20 |") == 2, got
    assert "The greatest over the timing groups of `when`" in got


@pytest.mark.parametrize("edit, words", [
    (('"110.2, 111.2, 112.2"', '"110.2, 111.2, x"'), "'x' is not a number"),
    (('        timing_type : hold_falling ;', '        timing_type : hold_rising ;'),
     "no hold_falling timing group of D against CK"),
    (('        timing_type : rising_edge ;', '        timing_type : falling_edge ;'),
     "no rising_edge timing group of Q from CK"),
])
def test_timing_rows_refused(tmp_path, config, edit, words):
    corners, _ = config
    text = HAND_LIB.read_text()
    assert edit[0] in text
    bad = text.replace(edit[0], edit[1], 1)
    with pytest.raises(ds.DatasheetError, match=re.escape(words)):
        ds._liberty_table("hand_rlatch", lib_dir(tmp_path, bad, bad), corners, "w", LATCH_REF)


def test_cs_lp_shows_the_cs_figures_at_its_own_stated_current():
    assert [f.name for f in ds.BENCH_FIGURES["cs_lp"]] == [f.name for f in ds.BENCH_FIGURES["cs"]]
    deck = (REPO / "benches" / "cs_lp.sp").read_text()
    assert re.findall(r"abs\(tail_ua - (\d+)\)/(\d+)\*100", deck) == [("200", "200")] * 2
    label = {f.name: f.label for f in ds.BENCH_FIGURES["cs_lp"]}["tail_err_pct"]
    assert label == "its error against the stated 200 uA"
    assert ds.SHEETS["gobi_cs_lp1"].offset == "cs_lp_offset"
