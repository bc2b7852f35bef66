"""Generated tables of the cells' datasheets (cells/NAME/datasheet.md).

    python3 -m gobi_slice.datasheet CELL [CELL ...] --sim build/sim --out build/datasheets

reads each cell's hand-written page, cells/CELL/datasheet.md, whose tables of measured
figures sit between the marks of `gobi_slice.docgen`, and writes the page with every
table filled to OUT/CELL/datasheet.md (`--out` may also name the page itself when one
cell is given). It reads, by code and nothing else:

- the run folders of `signoff sim signoff/gobi.toml BENCH --corner C --out SIM/BENCH.C`
  (datasheets.mk makes them): per run (the corner at its own supply and at each supply
  that a row's `at` names, or each mismatch sample) run.log and post.log, every
  `name = number` line in the order printed; the raw file and the run's deck and
  cells.spice for the headroom (`gobi_slice.headroom`); spec/table.md (signoff's verdict
  per row) and spec/values.csv (signoff's values, which the figures read here must
  match);
- the specification's rows ([[spec]] of signoff/gobi.toml and the file it includes):
  name, figure, min / max, stretch, at;
- build/gds/CELL.gds with klayout.db (the top cell's bounding box);
- for the kit row, the kit's own Liberty and LEF
  ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib,
  lef/sg13g2_stdcell.lef): area, cell_leakage_power, one delay arc at the tables'
  first index point, SIZE (the latches: sg13g2_dlhq_1 GATE to Q and sg13g2_dfrbpq_1
  CLK to Q);
- for the `liberty` region, the library's own Liberty files (build/lib/gobi_slice_tt.lib
  and _ss.lib, or `--lib DIR`): area, leakage and pin capacitance, and through
  gobi_slice.verilog.liberty_timing the timing groups of the sheet's TimingRef: per
  corner the arc's 3 x 3 of delay and output transition (rows the input transition,
  columns the load; the greatest entry where groups differ only in `when`), for a latch
  the setup and hold of D against the closing edge by the clock's transition, for a
  combinational cell the "No clock" line with its reason. A file without timing groups
  for the cell says so in the page; one with timing groups but not the sheet's arc, or
  with a table it cannot read, stops the page.

Which figures, levels, HBT groups and kit cells each page shows is the table SHEETS
below. Run names in the pages are commands without `--out` (so two run sets give the
same page). Any missing run folder, a figure printed at one run and not at another, a
line of a figure that is not a number, a garbled values file or verdict table, an HBT
that belongs to no group of its table, a kit cell or arc the Liberty lacks: each stops
the page with `datasheet: ERROR ...` and no page is written. No cell is ever left blank.
"""

from __future__ import annotations

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from gobi_slice import GobiError, docgen
from gobi_slice.floorplan import SITE_W
from gobi_slice.util import atomic_write

__all__ = ["DatasheetError", "Figure", "Group", "HeadroomTable", "LevelTable", "KitRef",
           "TimingRef",
           "Sheet", "SHEETS", "BENCH_FIGURES", "Run", "read_printed", "read_bench",
           "worst", "group_rows", "liberty_cell", "liberty_pins", "lef_size", "gds_box",
           "vcc_dc_devices", "read_search", "EdgeTable", "read_verdicts", "read_config",
           "build_page", "main"]

GENERATOR = "python3 -m gobi_slice.datasheet"
CONFIG = "signoff/gobi.toml"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
_NUMBER = re.compile(rf"^{NUM}$")
_SUB = re.compile(r"^(?P<corner>[a-z]+)(?:_vdd_(?P<vdd>[0-9.]+))?(?:_sample_(?P<sample>\d+))?$")


class DatasheetError(GobiError):
    """A run, a page or a kit file from which a datasheet table cannot be written."""


# ---------------------------------------------------------------- the per-cell choices

@dataclass(frozen=True)
class Figure:
    name: str          # as the bench prints it
    label: str         # words of the table, the order of repeated prints included
    unit: str
    digits: int        # decimals of the table
    per: int = 0       # values printed per pass, tap or set: joined by ' / ', groups by '; '


@dataclass(frozen=True)
class Group:
    label: str
    paths: tuple       # HBT instance paths (gobi_slice.vce.find_hbts) of the group


@dataclass(frozen=True)
class HeadroomTable:
    bench: str
    title: str
    instances: tuple                # (instance path, subckt) pairs under test
    groups: tuple                   # Group, in table order
    rest: str = ""                  # where the HBTs in no group are tabled ("" = none may be)
    t_from: float = 0.0             # leave out each transient before this time (s)


@dataclass(frozen=True)
class LevelTable:
    bench: str
    ops: str                        # what the raw file's operating points are, in order
    nodes: tuple                    # (node, label)


@dataclass(frozen=True)
class EdgeTable:
    bench: str
    node: str
    t0: float                       # s: the window that holds one whole edge
    t1: float
    words: str


@dataclass(frozen=True)
class KitRef:
    cell: str                       # kit cell
    pin: str                        # output pin of the arc
    related: str                    # related_pin of the arc
    words: str                      # what it is


@dataclass(frozen=True)
class TimingRef:
    """What the `liberty` region shows of the library's own timing groups: one arc's 3 x 3
    tables (delay and output transition, both edges) at every corner, the setup and hold
    of `constrained` against the arc's clock (latches), or for a combinational cell the
    reason it has no clock."""
    related: str                    # related_pin of the arc
    pin: str                        # its output pin
    timing_type: str                # combinational | rising_edge
    words: str                      # what the arc is
    constrained: str = ""           # data pin of the setup and hold tables
    constraint_edge: str = "falling"  # their clock edge: a latch's closing, a flop's capturing
    no_clock: str = ""              # combinational cells: why there is no clock


@dataclass(frozen=True)
class Sheet:
    cell: str
    benches: tuple                  # benches of the measured table (with figures below)
    figures: dict                   # bench -> names of BENCH_FIGURES to show (all if absent)
    headroom: tuple = ()            # HeadroomTable
    levels: tuple = ()              # LevelTable
    kit: tuple = ()                 # KitRef
    delay: tuple = ()               # (bench, figure, words) of the cell's own delay, kit row
    power: str = ""                 # 'printed' (power_mw), 'vee' (vdd x tail_ua), 'none'
    offset: str = ""                # bench of the mismatch samples (its own region)
    edges: tuple = ()               # EdgeTable
    search: str = ""                # bench whose run.log holds `* fmax search:` lines
    liberty: bool = False           # a table of the library's own Liberty files
    timing: TimingRef | None = None  # and of its timing groups (with liberty)


def _latch_figures(stated, edge="opening"):
    """The figures of a bench on benches/latch_control.inc, every latch type the same.
    edge: what the clock's rising edge does (a flip-flop's captures)."""
    return (
        Figure("tail_ua", "VEE pin current (op, CK high, D high), pass 1 / pass 2", "uA", 2),
        Figure("tail_err_pct", f"its error against the stated {stated} uA", "%", 3),
        Figure("power_mw", "static power, v(VCC) x VCC pin current (op), pass 1 / pass 2", "mW", 4),
        Figure("vhi", "Q high / Q low / Q_N high / Q_N low held against D, pass 1; then pass 2", "V", 4),
        Figure("swing_mv", "single-ended held swing, Q / Q_N, pass 1; then pass 2", "mV", 2, 2),
        Figure("hold1", "Q - Q_N after 2 ns holding 1 / holding 0, pass 1; then pass 2", "V", 4),
        Figure("clk_q_ps", f"clock to the later output at 50 % of its own swing, {edge} with D "
               "low / D high, pass 1; then pass 2", "ps", 2, 2),
        Figure("clk_q_diff_ps", f"clock to Q - Q_N = 0, {edge} with D low / D high, pass 1; "
               "then pass 2", "ps", 2, 2),
        Figure("fmax_ghz", "highest clock rate of the list (2.5 GHz steps) up to which every "
               "rate stores the PRBS4 pattern, pass 1 / pass 2", "GHz", 1),
        Figure("vce_max_v", "largest VCE of any HBT of the cell (post script)", "V", 4),
    )


BENCH_FIGURES = {
    "tail": (
        Figure("tail_ua", "output current where the HBT's VCE is 1.0 V", "uA", 2),
        Figure("tail_err_pct", "its error against the stated 250 uA", "%", 3),
        Figure("compliance_pct", "current change for VCE 0.5 V to 1.2 V, of the current at 1.0 V", "%", 3),
        Figure("vce_max_v", "largest VCE of any HBT of the cell over the VOUT sweep (post script)", "V", 4),
    ),
    "cs": (
        Figure("tail_ua", "VEE pin current, tap 1 / tap 15", "uA", 2),
        Figure("tail_err_pct", "its error against the stated 335 uA", "%", 3),
        Figure("vhi", "OUT high / OUT low / OUT_N high / OUT_N low, tap 1; then tap 15", "V", 4),
        Figure("swing_mv", "single-ended swing, OUT / OUT_N, tap 1; then tap 15", "mV", 2, 2),
        Figure("out_high_drop_mv", "high level below VCC, OUT / OUT_N, tap 1; then tap 15", "mV", 2, 2),
        Figure("delay_ps", "delay, 50 % of swing: OUT rise, OUT_N fall, OUT fall, OUT_N rise, tap 1; then tap 15", "ps", 2, 4),
        Figure("vce_max_v", "largest VCE of any HBT of the cell (post script)", "V", 4),
    ),
    "cs_offset": (
        Figure("offset_mv", "input offset, one per mismatch sample", "mV", 3),
    ),
    "cs_lp": (
        Figure("tail_ua", "VEE pin current, tail and bleeds, tap 1 / tap 15", "uA", 2),
        Figure("tail_err_pct", "its error against the stated 200 uA", "%", 3),
        Figure("vhi", "OUT high / OUT low / OUT_N high / OUT_N low, tap 1; then tap 15", "V", 4),
        Figure("swing_mv", "single-ended swing, OUT / OUT_N, tap 1; then tap 15", "mV", 2, 2),
        Figure("out_high_drop_mv", "high level below VCC, OUT / OUT_N, tap 1; then tap 15", "mV", 2, 2),
        Figure("delay_ps", "delay into one lp latch, 50 % of swing: OUT rise, OUT_N fall, OUT "
               "fall, OUT_N rise, tap 1; then tap 15", "ps", 2, 4),
        Figure("vce_max_v", "largest VCE of any HBT of the cell (post script)", "V", 4),
    ),
    "cs_lp_offset": (
        Figure("offset_mv", "input offset, one per mismatch sample", "mV", 3),
    ),
    "ef": (
        Figure("tail_ua", "VEE pin current of gobi_ef_1 (both sinks), narrow / wide input set", "uA", 2),
        Figure("tail_err_pct", "its error against the stated 2 x 220 uA", "%", 3),
        Figure("vhi", "Y high / Y low / Y_N high / Y_N low, narrow; then wide", "V", 4),
        Figure("swing_mv", "single-ended swing, Y / Y_N, narrow; then wide", "mV", 2, 2),
        Figure("y_high_drop_mv", "Y high level below VCC, narrow / wide", "mV", 1),
        Figure("y_low_drop_mv", "Y low level below VCC, narrow / wide", "mV", 1),
        Figure("delay_ps", "delay, 50 % of swing: Y rise, Y_N fall, Y fall, Y_N rise, narrow; then wide", "ps", 2, 4),
        Figure("vce_max_v", "largest VCE of any HBT of gobi_ef_1 (post script)", "V", 4),
    ),
    "ef_lp": (
        Figure("tail_ua", "VEE pin current of gobi_ef_lp1 (both sinks), narrow / wide input set", "uA", 2),
        Figure("tail_err_pct", "its error against the stated 206 uA", "%", 3),
        Figure("vhi", "Y high / Y low / Y_N high / Y_N low, narrow; then wide", "V", 4),
        Figure("swing_mv", "single-ended swing, Y / Y_N, narrow; then wide", "mV", 2, 2),
        Figure("y_high_drop_mv", "Y high level below VCC, narrow / wide", "mV", 1),
        Figure("y_low_drop_mv", "Y low level below VCC, narrow / wide", "mV", 1),
        Figure("delay_ps", "delay, 50 % of swing: Y rise, Y_N fall, Y fall, Y_N rise, narrow; then wide", "ps", 2, 4),
        Figure("vce_max_v", "largest VCE of any HBT of gobi_ef_lp1 (post script)", "V", 4),
    ),
    "ckbuf": (
        Figure("tail_ua", "VEE pin current of gobi_ckbuf_1 (both sinks), TIS slice / R slice", "uA", 2),
        Figure("tail_err_pct", "its error against the stated 2 x 230 uA", "%", 3),
        Figure("vhi", "Y high / Y low / Y_N high / Y_N low, TIS slice; then R slice", "V", 4),
        Figure("swing_mv", "single-ended swing, Y / Y_N, TIS slice; then R slice", "mV", 2, 2),
        Figure("y_high_drop_mv", "Y high level below VCC, TIS slice / R slice", "mV", 1),
        Figure("y_low_drop_mv", "Y low level below VCC, TIS slice / R slice", "mV", 1),
        Figure("delay_ps", "delay, 50 % of swing: Y rise, Y_N fall, Y fall, Y_N rise, TIS slice; "
               "then R slice", "ps", 2, 4),
        Figure("rate_swing_mv", "least single-ended swing of Y and Y_N over cycles 2 to 9, "
               "TIS slice / R slice, per rate from 5 GHz in 2.5 GHz steps up to the first "
               "rate that both miss", "mV", 1, 2),
        Figure("fmax_ghz", "highest rate of the list up to which the swing stays at 150 mV "
               "or more, TIS slice / R slice", "GHz", 1),
        Figure("vce_max_v", "largest VCE of any HBT of either gobi_ckbuf_1 (post script)", "V", 4),
    ),
    "rlatch": _latch_figures(335),
    "tislatch": _latch_figures(975),
    "rlatch_lp": _latch_figures(250),
    "tislatch_lp": _latch_figures(250),
    "msr": _latch_figures(500, "capturing"),
    "mstis": _latch_figures(500, "capturing"),
}
# Printed in a group of four by the deck (`vhi`, `vlo`, `vhin`, `vlon`; `hold1`, `hold0`):
# one table row shows them together, in this order.
JOINED = {"vhi": ("vhi", "vlo", "vhin", "vlon"), "hold1": ("hold1", "hold0")}

_TAIL_IN = "gobi_tail_1's datasheet"
# The kit cells and the timing arc that every latch's page compares and shows.
_LATCH_KIT = (KitRef("sg13g2_dlhq_1", "Q", "GATE", "latch"),
              KitRef("sg13g2_dfrbpq_1", "Q", "CLK", "flip-flop (rising CLK, RESET_B)"))
_LATCH_TIMING = TimingRef("CK", "Q", "rising_edge", "CK to Q at the opening edge (CK rising, "
                          "CK_N falling)", constrained="D")
# What the latch benches' headroom and level tables read, and the nodes that every R-latch
# and every TIS-latch page shows.
_LATCH_RUNS = ("both passes: operating points, and every transient from 1 ns on (after the "
               "power-up of the hold test)")
_LATCH_OPS = "pass 1 / pass 2 (CK high, D high)"
_R_LEVELS = (("q", "Q"), ("qn", "Q_N"), ("d", "D"), ("xdut.td", "td (tracking emitters)"),
             ("xdut.tl", "tl (latching emitters)"), ("ck", "CK"),
             ("xdut.tail", "tail (clock emitters)"), ("vb", "VB"))
_TIS_CORE = (Group("XD1 / XD2 (tracking)", ("xdut.xd1", "xdut.xd2")),
             Group("XL1 / XL2 (latching)", ("xdut.xl1", "xdut.xl2")),
             Group("XC1 / XC2 (clock)", ("xdut.xc1", "xdut.xc2")),
             Group("XTA / XTB (TIS)", ("xdut.xta", "xdut.xtb")),
             Group("XQ1 (I_1 tail)", ("xdut.xq1",)))
_TIS_LEVELS = (("q", "Q"), ("qn", "Q_N"), ("xdut.nq", "nq (TIS input)"),
               ("xdut.nqn", "nqn (TIS input)"), ("xdut.et", "et (tracking emitters)"),
               ("xdut.el", "el (latching emitters)"), ("xdut.ec", "ec (clock emitters)"),
               ("xdut.et2", "et2 (TIS emitters)"), ("d", "D"), ("dn", "D_N"),
               ("ck", "CK"), ("ckn", "CK_N"))

_FF_KIT = (KitRef("sg13g2_dfrbpq_1", "Q", "CLK", "flip-flop (rising CLK, RESET_B)"),)
_FF_TIMING = TimingRef("CK", "Q", "rising_edge", "CK to Q at the capturing edge (CK rising, "
                       "CK_N falling)", constrained="D", constraint_edge="rising")


def _r_groups(side, words):
    """An R-latch's HBT groups, as master (xm_) or slave (xs_) of a flip-flop."""
    return tuple(Group(f"{words} {label}", tuple(f"xdut.{side}_{n}" for n in names))
                 for label, names in (("XQ3 / XQ4 (tracking)", ("xq3", "xq4")),
                                      ("XQ5 / XQ6 (latching)", ("xq5", "xq6")),
                                      ("XQ1 / XQ2 (clock)", ("xq1", "xq2")),
                                      ("XQT (tail)", ("xqt",))))


def _tis_groups(side, words):
    """A TIS-latch's HBT groups, as master (xm_) or slave (xs_) of a flip-flop."""
    return tuple(Group(f"{words} {g.label}", tuple(p.replace("xdut.", f"xdut.{side}_") for p in g.paths))
                 for g in _TIS_CORE + (Group("XQ2 (I_2 tail)", ("xdut.xq2",)),))


_FF_LEVELS = (("q", "Q"), ("qn", "Q_N"), ("xdut.qm", "qm (master Q)"),
              ("xdut.qm_n", "qm_n (master Q_N)"), ("d", "D"), ("dn", "D_N"), ("ck", "CK"),
              ("ckn", "CK_N"), ("vb", "VB"))

SHEETS = {
    "gobi_tail_1": Sheet(
        cell="gobi_tail_1", benches=("tail",), figures={}, power="none",
        headroom=(
            HeadroomTable("tail", "In its own bench (benches/tail.sp: VOUT swept 0.3 to 1.6 V; "
                          "the reference is the diode-connected gobi_tail_1 that gives VB)",
                          (("xdut", "gobi_tail_1"), ("xref", "gobi_tail_1")),
                          (Group("XQ1, the cell under the VOUT sweep", ("xdut.xq1",)),
                           Group("XQ1 of the reference", ("xref.xq1",)))),
            HeadroomTable("cs", "As XT1 in gobi_cs_1 (bench cs)", (("xdut", "gobi_cs_1"),),
                          (Group("XT1", ("xdut.xt1_xq1",)),), rest="gobi_cs_1's datasheet"),
            HeadroomTable("rlatch", "As XT1 in gobi_rlatch_1 (bench rlatch, from 1 ns on)",
                          (("xdut", "gobi_rlatch_1"),), (Group("XT1", ("xdut.xt1_xq1",)),),
                          rest="gobi_rlatch_1's datasheet", t_from=1e-9),
            HeadroomTable("tislatch", "As the three I_2 tails of gobi_tislatch_1 (bench tislatch, "
                          "from 1 ns on)", (("xdut", "gobi_tislatch_1"),),
                          (Group("I_2 tails (x10, x16, x19 in the extracted netlist)",
                                 ("xdut.x10", "xdut.x16", "xdut.x19")),),
                          rest="gobi_tislatch_1's datasheet", t_from=1e-9),
        )),
    "gobi_cs_1": Sheet(
        cell="gobi_cs_1", liberty=True, benches=("cs",), figures={}, power="vee", offset="cs_offset",
        delay=("cs", "delay_ps", "IN to OUT, 50 % of swing"),
        kit=(KitRef("sg13g2_buf_1", "X", "A", "buffer, the same function as OUT = IN"),),
        timing=TimingRef("IN", "OUT", "combinational", "IN to OUT (IN_N falling as IN rises)",
                         no_clock="gobi_cs_1 is combinational (OUT = IN, OUT_N = !IN): it has "
                                  "no clock pin, so no clock-to-output delay, setup, hold or "
                                  "clock rate; the comparison is clocked by the latch it feeds"),
        headroom=(
            HeadroomTable("cs", "Bench cs (both taps: transients and DC sweeps)",
                          (("xdut", "gobi_cs_1"),),
                          (Group("input pair, IN side (x5 .. x8)",
                                 ("xdut.x5", "xdut.x6", "xdut.x7", "xdut.x8")),
                           Group("input pair, IN_N side (x9 .. x12)",
                                 ("xdut.x9", "xdut.x10", "xdut.x11", "xdut.x12")),
                           Group("cascode XCA (OUT_N)", ("xdut.xca",)),
                           Group("cascode XCB (OUT)", ("xdut.xcb",)),
                           Group("tail XT1", ("xdut.xt1_xq1",)))),
        )),
    "gobi_cs_lp1": Sheet(
        cell="gobi_cs_lp1", liberty=True, benches=("cs_lp",), figures={}, power="vee",
        offset="cs_lp_offset",
        delay=("cs_lp", "delay_ps", "IN to OUT, 50 % of swing, one lp latch as load"),
        kit=(KitRef("sg13g2_buf_1", "X", "A", "buffer, the same function as OUT = IN"),),
        timing=TimingRef("IN", "OUT", "combinational", "IN to OUT (IN_N falling as IN rises)",
                         no_clock="gobi_cs_lp1 is combinational (OUT = IN, OUT_N = !IN): it "
                                  "has no clock pin, so no clock-to-output delay, setup, hold "
                                  "or clock rate; the comparison is clocked by the latch it feeds"),
        headroom=(
            HeadroomTable("cs_lp", "Bench cs_lp (both taps: transients and DC sweeps)",
                          (("xdut", "gobi_cs_lp1"),),
                          (Group("input pair, IN side (x5 .. x8)",
                                 ("xdut.x5", "xdut.x6", "xdut.x7", "xdut.x8")),
                           Group("input pair, IN_N side (x9 .. x12)",
                                 ("xdut.x9", "xdut.x10", "xdut.x11", "xdut.x12")),
                           Group("cascode XCA (OUT_N)", ("xdut.xca",)),
                           Group("cascode XCB (OUT)", ("xdut.xcb",)),
                           Group("tail XQT", ("xdut.xqt",)))),
        )),
    "gobi_sink_1": Sheet(
        cell="gobi_sink_1", benches=("ef",), power="none",
        figures={"ef": ("tail_ua", "tail_err_pct", "vce_max_v")},
        headroom=(
            HeadroomTable("ef", "As XSA and XSB in gobi_ef_1, and as the reference that gives "
                          "VB_EF (bench ef, both input sets)",
                          (("xdut", "gobi_ef_1"), ("xrefef", "gobi_sink_1")),
                          (Group("XSA (sink of Y)", ("xdut.xsa_xq1",)),
                           Group("XSB (sink of Y_N)", ("xdut.xsb_xq1",)),
                           Group("the reference (diode-connected)", ("xrefef.xq1",))),
                          rest="gobi_ef_1's datasheet"),
        ),
        levels=(
            LevelTable("ef", "narrow input set / wide input set",
                       (("vbef", "VB_EF"), ("xdut.xsa_e1", "XSA emitter, I RE"),
                        ("xdut.xsb_e1", "XSB emitter, I RE"),
                        ("xrefef.e1", "the reference's emitter"))),
        )),
    "gobi_ef_1": Sheet(
        cell="gobi_ef_1", liberty=True, benches=("ef",), figures={}, power="vee",
        edges=(EdgeTable("cs", "out", 150e-12, 650e-12,
                         "gobi_cs_1's OUT at its first step (tap 1), the first CML output "
                         "edge of the library that was measured"),),
        delay=("ef", "delay_ps", "A to Y, 50 % of swing"),
        kit=(KitRef("sg13g2_buf_1", "X", "A", "buffer, the same function as Y = A"),),
        timing=TimingRef("A", "Y", "combinational", "A to Y (A_N falling as A rises)",
                         no_clock="gobi_ef_1 is combinational (Y = A, Y_N = !A): it has no "
                                  "clock pin, so no clock-to-output delay, setup, hold or "
                                  "clock rate"),
        headroom=(
            HeadroomTable("ef", "Bench ef, both input sets",
                          (("xdut", "gobi_ef_1"), ("xrefef", "gobi_sink_1")),
                          (Group("XQA (follower, Y)", ("xdut.xqa",)),
                           Group("XQB (follower, Y_N)", ("xdut.xqb",)),
                           Group("XSA (sink of Y)", ("xdut.xsa_xq1",)),
                           Group("XSB (sink of Y_N)", ("xdut.xsb_xq1",)),
                           Group("the bench's VB_EF reference (gobi_sink_1)", ("xrefef.xq1",)))),
        ),
        levels=(
            LevelTable("ef", "narrow input set / wide input set",
                       (("a", "A"), ("an", "A_N"), ("y", "Y"), ("yn", "Y_N"),
                        ("vbef", "VB_EF"), ("xdut.xsa_e1", "XSA emitter, I RE"),
                        ("xdut.xsb_e1", "XSB emitter, I RE"))),
        )),
    "gobi_ckbuf_1": Sheet(
        cell="gobi_ckbuf_1", liberty=True, benches=("ckbuf",), figures={}, power="vee",
        delay=("ckbuf", "delay_ps", "A to Y, 50 % of swing, one slice's clock load"),
        kit=(KitRef("sg13g2_buf_1", "X", "A", "buffer, the same function as Y = A"),),
        timing=TimingRef("A", "Y", "combinational", "A to Y (A_N falling as A rises)",
                         no_clock="gobi_ckbuf_1 is combinational (Y = A, Y_N = !A): it "
                                  "carries the clock but has no clock pin of its own, so no "
                                  "clock-to-output delay, setup or hold"),
        headroom=(
            HeadroomTable("ckbuf", "Bench ckbuf, operating point and the delay transient, "
                          "both copies of the buffer",
                          (("xdutt", "gobi_ckbuf_1"), ("xdutr", "gobi_ckbuf_1"),
                           ("xrefef", "gobi_sink_1")),
                          (Group("XQA (follower, Y)", ("xdutt.xqa", "xdutr.xqa")),
                           Group("XQB (follower, Y_N)", ("xdutt.xqb", "xdutr.xqb")),
                           Group("XQSA (sink of Y)", ("xdutt.xqsa", "xdutr.xqsa")),
                           Group("XQSB (sink of Y_N)", ("xdutt.xqsb", "xdutr.xqsb")),
                           Group("the bench's VB_EF reference (gobi_sink_1)", ("xrefef.xq1",)))),
        ),
        levels=(
            LevelTable("ckbuf", "A low, A_N high; the copy into the TIS slice",
                       (("a", "A"), ("an", "A_N"), ("yt", "Y"), ("ynt", "Y_N"),
                        ("vbef", "VB_EF"), ("xdutt.ea", "XQSA emitter, I RE"),
                        ("xdutt.eb", "XQSB emitter, I RE"))),
        )),
    "gobi_ef_lp1": Sheet(
        cell="gobi_ef_lp1", liberty=True, benches=("ef_lp",), figures={}, power="vee",
        delay=("ef_lp", "delay_ps", "A to Y, 50 % of swing"),
        kit=(KitRef("sg13g2_buf_1", "X", "A", "buffer, the same function as Y = A"),),
        timing=TimingRef("A", "Y", "combinational", "A to Y (A_N falling as A rises)",
                         no_clock="gobi_ef_lp1 is combinational (Y = A, Y_N = !A): it has no "
                                  "clock pin, so no clock-to-output delay, setup, hold or "
                                  "clock rate"),
        headroom=(
            HeadroomTable("ef_lp", "Bench ef_lp, both input sets",
                          (("xdut", "gobi_ef_lp1"), ("xrefef", "gobi_sink_1")),
                          (Group("XQA (follower, Y)", ("xdut.xqa",)),
                           Group("XQB (follower, Y_N)", ("xdut.xqb",)),
                           Group("XQSA (sink of Y)", ("xdut.xqsa",)),
                           Group("XQSB (sink of Y_N)", ("xdut.xqsb",)),
                           Group("the bench's VB_EF reference (gobi_sink_1)", ("xrefef.xq1",)))),
        ),
        levels=(
            LevelTable("ef_lp", "narrow input set / wide input set",
                       (("a", "A"), ("an", "A_N"), ("y", "Y"), ("yn", "Y_N"),
                        ("vbef", "VB_EF"), ("xdut.ea", "XQSA emitter, I RE"),
                        ("xdut.eb", "XQSB emitter, I RE"))),
        )),
    "gobi_rlatch_1": Sheet(
        cell="gobi_rlatch_1", liberty=True, benches=("rlatch",), figures={}, power="printed",
        search="rlatch",
        delay=("rlatch", "clk_q_ps", "CK to Q, 50 % of swing"),
        kit=_LATCH_KIT,
        timing=_LATCH_TIMING,
        headroom=(
            HeadroomTable("rlatch", f"Bench rlatch, {_LATCH_RUNS}",
                          (("xdut", "gobi_rlatch_1"),),
                          (Group("XQ3 (tracking, D)", ("xdut.xq3",)),
                           Group("XQ4 (tracking, D_N)", ("xdut.xq4",)),
                           Group("XQ5 (latching, base Q)", ("xdut.xq5",)),
                           Group("XQ6 (latching, base Q_N)", ("xdut.xq6",)),
                           Group("XQ1 (clock, CK)", ("xdut.xq1",)),
                           Group("XQ2 (clock, CK_N)", ("xdut.xq2",)),
                           Group("XT1 (tail)", ("xdut.xt1_xq1",))), t_from=1e-9),
        ),
        levels=(
            LevelTable("rlatch", _LATCH_OPS,
                       _R_LEVELS + (("xdut.xt1_e1", "XT1 emitter"),)),
        )),
    "gobi_tislatch_1": Sheet(
        cell="gobi_tislatch_1", liberty=True, benches=("tislatch",), figures={}, power="printed",
        search="tislatch",
        delay=("tislatch", "clk_q_ps", "CK to Q, 50 % of swing"),
        kit=_LATCH_KIT,
        timing=_LATCH_TIMING,
        headroom=(
            HeadroomTable("tislatch", f"Bench tislatch, {_LATCH_RUNS}",
                          (("xdut", "gobi_tislatch_1"),),
                          _TIS_CORE + (Group("I_2 tails (gobi_tail_1: x10, x16, x19)",
                                             ("xdut.x10", "xdut.x16", "xdut.x19")),),
                          t_from=1e-9),
        ),
        levels=(
            LevelTable("tislatch", _LATCH_OPS, _TIS_LEVELS),
        )),
    "gobi_rlatch_lp1": Sheet(
        cell="gobi_rlatch_lp1", liberty=True, benches=("rlatch_lp",), figures={}, power="printed",
        search="rlatch_lp",
        delay=("rlatch_lp", "clk_q_ps", "CK to the later of Q and Q_N, 50 % of its swing"),
        kit=_LATCH_KIT,
        timing=_LATCH_TIMING,
        headroom=(
            HeadroomTable("rlatch_lp", f"Bench rlatch_lp, {_LATCH_RUNS}",
                          (("xdut", "gobi_rlatch_lp1"),),
                          (Group("XQ3 / XQ4 (tracking)", ("xdut.xq3", "xdut.xq4")),
                           Group("XQ5 / XQ6 (latching)", ("xdut.xq5", "xdut.xq6")),
                           Group("XQ1 / XQ2 (clock)", ("xdut.xq1", "xdut.xq2")),
                           Group("XQT (tail)", ("xdut.xqt",))), t_from=1e-9),
        ),
        levels=(
            LevelTable("rlatch_lp", _LATCH_OPS,
                       _R_LEVELS + (("xdut.et", "XQT emitter"),)),
        )),
    "gobi_tislatch_lp1": Sheet(
        cell="gobi_tislatch_lp1", liberty=True, benches=("tislatch_lp",), figures={}, power="printed",
        search="tislatch_lp",
        delay=("tislatch_lp", "clk_q_ps", "CK to the later of Q and Q_N, 50 % of its swing"),
        kit=_LATCH_KIT,
        timing=_LATCH_TIMING,
        headroom=(
            HeadroomTable("tislatch_lp", f"Bench tislatch_lp, {_LATCH_RUNS}",
                          (("xdut", "gobi_tislatch_lp1"),),
                          _TIS_CORE + (Group("XQ2 (I_2 tail)", ("xdut.xq2",)),), t_from=1e-9),
        ),
        levels=(
            LevelTable("tislatch_lp", _LATCH_OPS, _TIS_LEVELS),
        )),
    "gobi_msr_1": Sheet(
        cell="gobi_msr_1", liberty=True, benches=("msr",), figures={}, power="printed",
        search="msr",
        delay=("msr", "clk_q_ps", "CK to the later of Q and Q_N, 50 % of its swing"),
        kit=_FF_KIT,
        timing=_FF_TIMING,
        headroom=(
            HeadroomTable("msr", f"Bench msr, {_LATCH_RUNS}", (("xdut", "gobi_msr_1"),),
                          _r_groups("xm", "master") + _r_groups("xs", "slave"), t_from=1e-9),
        ),
        levels=(
            LevelTable("msr", _LATCH_OPS, _FF_LEVELS + (("xdut.xm_td", "master td"),
                                                        ("xdut.xs_td", "slave td"))),
        )),
    "gobi_mstis_1": Sheet(
        cell="gobi_mstis_1", liberty=True, benches=("mstis",), figures={}, power="printed",
        search="mstis",
        delay=("mstis", "clk_q_ps", "CK to the later of Q and Q_N, 50 % of its swing"),
        kit=_FF_KIT,
        timing=_FF_TIMING,
        headroom=(
            HeadroomTable("mstis", f"Bench mstis, {_LATCH_RUNS}", (("xdut", "gobi_mstis_1"),),
                          _tis_groups("xm", "master") + _tis_groups("xs", "slave"), t_from=1e-9),
        ),
        levels=(
            LevelTable("mstis", _LATCH_OPS, _FF_LEVELS + (("xdut.xm_nq", "master nq (TIS input)"),
                                                          ("xdut.xs_nq", "slave nq (TIS input)"))),
        )),
}


# ---------------------------------------------------------------- configuration

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    process: str
    extra: dict


@dataclass
class Spec:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    about: str
    stretch: bool
    at_vdd: tuple


def read_config(path=CONFIG, root="."):
    """Corners and [[spec]] rows of the configuration and the file it includes."""
    path = Path(root) / path
    docs = []
    seen = set()
    todo = [path]
    while todo:
        p = todo.pop()
        if p in seen:
            continue
        seen.add(p)
        try:
            with open(p, "rb") as f:
                doc = tomllib.load(f)
        except OSError as exc:
            raise DatasheetError(f"cannot read the configuration: {exc.strerror}", str(p))
        except tomllib.TOMLDecodeError as exc:
            raise DatasheetError(f"the configuration does not parse: {exc}", str(p))
        docs.append(doc)
        inc = doc.get("include")
        for i in ([inc] if isinstance(inc, str) else inc or []):
            todo.append(Path(root) / i)
    corners, specs = {}, []
    for doc in docs:
        for c in doc.get("corner", []):
            if "vdd" in c:
                extra = {k: c[k] for k in ("res", "cap", "hbt") if k in c}
                corners[c["name"]] = Corner(c["name"], float(c["vdd"]), float(c["temp"]),
                                            c.get("process", c["name"]), extra)
        for s in doc.get("spec", []):
            at = s.get("at", {}).get("vdd", [])
            at = tuple(float(v) for v in (at if isinstance(at, list) else [at]))
            specs.append(Spec(s["name"], s["figure"], s.get("min"), s.get("max"),
                              s.get("unit", ""), s.get("about", ""), bool(s.get("stretch")), at))
    if not corners:
        raise DatasheetError("no [[corner]] with a vdd", str(path))
    return corners, specs


# ---------------------------------------------------------------- run folders

@dataclass
class Run:
    """One run of a bench: the corner at one supply, or one mismatch sample."""
    folder: Path
    corner: str
    vdd: float
    sample: int | None
    where: str = ""                                # signoff's name: 'tt', 'tt vdd=2.625'
    printed: list = field(default_factory=list)   # (name, value, where) in printed order

    def values(self, name):
        return [v for n, v, _ in self.printed if n == name]

    @property
    def column(self):
        return f"{self.corner} {_g(self.vdd)} V"


def _g(x: float) -> str:
    return f"{x:.4f}".rstrip("0").rstrip(".")


def read_printed(path) -> list:
    """Every `name = number` line of a run's log, in order, as (name, value, 'file:line').

    A `name = ...` line whose value is not a number is an error: a figure is never
    dropped or read as 0.
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as exc:
        raise DatasheetError(f"cannot read the run's log: {exc.strerror}", str(path))
    out = []
    for no, line in enumerate(text.splitlines(), 1):
        m = _LINE.match(line)
        if not m:
            continue
        value = m.group(2)
        if not _NUMBER.match(value):
            raise DatasheetError(f"'{m.group(1)}' is printed as '{value}', not a number",
                                 str(path), no)
        v = float(value)
        if not math.isfinite(v):
            raise DatasheetError(f"'{m.group(1)}' is not finite", str(path), no)
        out.append((m.group(1), v, f"{path.name}:{no}"))
    return out


def _sim_command(bench, corner):
    return f"signoff sim {CONFIG} {bench} --corner {corner}"


def read_bench(sim, bench, corner, corners) -> list:
    """The runs of one `signoff sim` folder, SIM/BENCH.CORNER, in a fixed order:
    the corner at its own supply first, then the other supplies rising; samples by number."""
    top = Path(sim) / f"{bench}.{corner}"
    spec = top / "spec" / bench
    if not spec.is_dir():
        raise DatasheetError(f"no run folder {top}/spec/{bench} (make it with "
                             f"`{_sim_command(bench, corner)} --out {top}`)")
    runs = []
    for sub in sorted(p for p in spec.iterdir() if p.is_dir()):
        m = _SUB.match(sub.name)
        if not m or m["corner"] != corner:
            raise DatasheetError(f"a run folder that is not of corner {corner}: {sub.name}",
                                 str(spec))
        if corner not in corners:
            raise DatasheetError(f"corner {corner} is not in the configuration", str(spec))
        vdd = float(m["vdd"]) if m["vdd"] else corners[corner].vdd
        run = Run(sub, corner, vdd, int(m["sample"]) if m["sample"] else None,
                  corner + (f" vdd={m['vdd']}" if m["vdd"] else ""))
        run.printed += read_printed(sub / "run.log")
        if (sub / "post.log.cmd").exists() or (sub / "post.log").exists():
            run.printed += read_printed(sub / "post.log")
        runs.append(run)
    if not runs:
        raise DatasheetError(f"no runs in {spec}")
    own = corners[corner].vdd
    runs.sort(key=lambda r: (r.sample or 0, r.vdd != own, r.vdd, r.folder.name))
    _check_values(top, bench, runs)
    return runs


def _check_values(top: Path, bench: str, runs: list):
    """spec/values.csv, signoff's own values: each must be a figure read here."""
    path = top / "spec" / "values.csv"
    try:
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
    except OSError as exc:
        raise DatasheetError(f"cannot read signoff's values: {exc.strerror}", str(path))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError("the values file's header is not row,where,value,unit,netlist",
                             str(path), 1)
    by_where = {r.where: r for r in runs if r.sample is None}
    for no, row in enumerate(rows[1:], 2):
        if len(row) != 5:
            raise DatasheetError(f"a line of {len(row)} fields, not 5", str(path), no)
        try:
            value = float(row[2])
        except ValueError:
            raise DatasheetError(f"value '{row[2]}' is not a number", str(path), no) from None
        if "sample" in row[1]:
            continue  # a statistic over the samples, not one printed figure
        run = by_where.get(row[1])
        if run is None:
            raise DatasheetError(f"no run folder for '{row[1]}'", str(path), no)
        if not any(math.isclose(v, value, rel_tol=1e-4, abs_tol=1e-9)
                   for _, v, _ in run.printed):
            raise DatasheetError(f"signoff's value {row[2]} of row {row[0]} at {row[1]} is not "
                                 f"among the figures read from {run.folder}", str(path), no)


@dataclass
class Verdict:
    row: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str


def read_verdicts(sim, bench, corner, specs) -> dict:
    """signoff's spec/table.md of one run folder, by row name."""
    path = Path(sim) / f"{bench}.{corner}" / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise DatasheetError(f"cannot read signoff's table: {exc.strerror}", str(path))
    head = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if len(lines) < 2 or lines[0].strip() != head:
        raise DatasheetError(f"the table's header is not '{head}'", str(path), 1)
    about = {}
    for s in specs:
        if s.figure.split(".")[0] == bench:
            about.setdefault(s.about, []).append(s)
    out = {}
    for no, line in enumerate(lines[2:], 3):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"a table line of {len(cells)} cells, not 8", str(path), no)
        rows = about.get(cells[0])
        if not rows:
            raise DatasheetError(f"no [[spec]] row of bench {bench} is about '{cells[0]}'",
                                 str(path), no)
        # two rows with the same words differ in their limit
        pick = [s for s in rows if _limit_text(s, signoff=True) == cells[1]] or rows
        if len(pick) != 1:
            raise DatasheetError(f"'{cells[0]}' fits {len(pick)} rows", str(path), no)
        out[pick[0].name] = Verdict(pick[0].name, cells[1], cells[2], cells[3], cells[4], cells[7])
    return out


def _limit_text(s: Spec, signoff=False) -> str:
    if signoff:
        parts = []
        if s.min is not None:
            parts.append(f"at least {_g(s.min)}")
        if s.max is not None:
            parts.append(f"at most {_g(s.max)}")
        return ", ".join(parts)
    parts = []
    if s.min is not None:
        parts.append(f">= {_g(s.min)} {s.unit}".strip())
    if s.max is not None:
        parts.append(f"<= {_g(s.max)} {s.unit}".strip())
    text = f"`{s.name}` " + " and ".join(parts)
    if s.at_vdd:
        text += " (at vdd " + ", ".join(_g(v) for v in s.at_vdd) + " V)"
    if s.stretch:
        text += " (stretch)"
    return text


# ---------------------------------------------------------------- HBT headroom

@dataclass
class Pick:
    value: float
    member: str
    where: str = ""


def worst(values, largest=True) -> Pick:
    """The largest (or smallest) of (member, value) or (member, value, where) tuples;
    the first in order on a tie."""
    best = None
    for item in values:
        member, v = item[0], item[1]
        if not math.isfinite(v):
            raise DatasheetError(f"{member}: a figure that is not finite")
        if best is None or (v > best.value if largest else v < best.value):
            best = Pick(v, member, item[2] if len(item) > 2 else "")
    if best is None:
        raise DatasheetError("no value to pick the worst of")
    return best


def group_rows(found: list, table: HeadroomTable, where: str) -> list:
    """Headroom rows (gobi_slice.headroom.Headroom) sorted into the table's groups:
    [(group, [rows])]. An HBT in no group is an error unless the table names where the
    rest is; a group member not found is an error."""
    by_path = {r.hbt.path: r for r in found}
    used = set()
    out = []
    for g in table.groups:
        members = []
        for p in g.paths:
            if p not in by_path:
                raise DatasheetError(f"{where}: HBT {p} of group '{g.label}' is not in the "
                                     f"run (found: {', '.join(sorted(by_path))})")
            if p in used:
                raise DatasheetError(f"{where}: HBT {p} is in two groups")
            used.add(p)
            members.append(by_path[p])
        out.append((g, members))
    left = [p for p in by_path if p not in used]
    if left and not table.rest:
        raise DatasheetError(f"{where}: HBT(s) {', '.join(left)} are in no group of the table")
    return out


def _headroom_table(sheet, table, runs, where) -> str:
    from gobi_slice import headroom as hr
    cols = [r for r in runs if r.sample is None]
    cells = {}   # (group label, figure) -> [text per column]
    overall = {"vce_max": [], "vce_min": [], "vbc_max": []}
    groups = None
    for run in cols:
        raw = run.folder / f"{table.bench}.raw"
        try:
            found = hr.headroom(raw, [run.folder / "run.sp", run.folder / "cells.spice"],
                                list(table.instances), table.t_from)
        except GobiError as exc:
            raise DatasheetError(f"{where}: headroom of {run.folder}: {exc}") from None
        grouped = group_rows(found, table, f"{where}, {run.folder}")
        groups = [g for g, _ in grouped]
        for g, members in grouped:
            for key, largest, digits, signed in (("vce_max", True, 4, False),
                                                 ("vce_min", False, 4, False),
                                                 ("vbc_max", True, 3, True)):
                pick = worst(((m.hbt.path, getattr(m, key).value, getattr(m, key).where())
                              for m in members), largest)
                cells.setdefault((g.label, key), []).append(
                    f"{pick.value:+.{digits}f}" if signed else f"{pick.value:.{digits}f}")
                overall[key].append((f"{g.label}, {run.column}", pick.value,
                                     f"{pick.member} at {pick.where}"))
    names = {"vce_max": "largest VCE", "vce_min": "smallest VCE", "vbc_max": "largest VBC"}
    lines = [f"{table.title}. Run: `{_sim_command(table.bench, 'tt')}` and `... --corner ss`; "
             "VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; "
             "a group gives the worst of its HBTs.", "",
             "| HBT | figure | " + " | ".join(r.column for r in cols) + " |",
             "|---|---|" + "---|" * len(cols)]
    for g in groups:
        for k, key in enumerate(("vce_max", "vce_min", "vbc_max")):
            lines.append(f"| {g.label if k == 0 else ''} | {names[key]} | "
                         + " | ".join(cells[(g.label, key)]) + " |")
    w = {k: worst(v, k != "vce_min") for k, v in overall.items()}
    lines += ["", "Worst of the table: "
              + "; ".join(f"{names[k]} {w[k].value:{'+.3f' if k == 'vbc_max' else '.4f'}} V "
                          f"({w[k].member}; {w[k].where})" for k in ("vce_max", "vce_min", "vbc_max"))
              + "."]
    if table.rest:
        lines[-1] += f" The cell's other HBTs are in {table.rest}."
    return "\n".join(lines)


def _edge_table(table, runs, where) -> str:
    from gobi_slice import headroom as hr
    cols = [r for r in runs if r.sample is None]
    texts = {k: [] for k in ("low", "high", "10-90 %", "20-80 %", "step")}
    kinds = set()
    for run in cols:
        try:
            e = hr.edge(run.folder / f"{table.bench}.raw", table.node, table.t0, table.t1)
        except GobiError as exc:
            raise DatasheetError(f"{where}: edge of {run.folder}: {exc}") from None
        kinds.add("rise" if e.rising else "fall")
        texts["low"].append(f"{e.low:.4f} V")
        texts["high"].append(f"{e.high:.4f} V")
        texts["10-90 %"].append(f"{e.time(0.1, 0.9) * 1e12:.1f} ps")
        texts["20-80 %"].append(f"{e.time(0.2, 0.8) * 1e12:.1f} ps")
        texts["step"].append(f"{e.step * 1e12:.3g} ps")
    if len(kinds) != 1:
        raise DatasheetError(f"{where}: the edge of {table.node} rises in some runs and falls "
                             "in others")
    lines = [f"{table.words}: `{table.node}` in the first transient of bench {table.bench} "
             f"between {table.t0 * 1e12:g} and {table.t1 * 1e12:g} ps ({kinds.pop()}), read by "
             "gobi_slice.headroom.edge at the printed points (no interpolation). Run: "
             f"`{_sim_command(table.bench, 'tt')}` and `... --corner ss`.", "",
             "| | " + " | ".join(r.column for r in cols) + " |",
             "|---|" + "---|" * len(cols)]
    for k, v in texts.items():
        label = {"step": "largest time step in the window"}.get(k, k)
        lines.append(f"| {label} | " + " | ".join(v) + " |")
    return "\n".join(lines)


_SEARCH = re.compile(rf"^\* fmax search: ({NUM}) Hz, least signed \|Q - Q_N\| at the sample "
                     rf"points ({NUM}) V\s*$")


def read_search(path) -> list:
    """The `* fmax search:` lines of a run.log, as [[(rate GHz, least |Q - Q_N| V)] per
    level set]: a rate not above the one before starts the next set."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as exc:
        raise DatasheetError(f"cannot read the run's log: {exc.strerror}", str(path))
    sets = []
    for no, line in enumerate(lines, 1):
        if line.startswith("* fmax search"):
            m = _SEARCH.match(line)
            if not m:
                raise DatasheetError(f"a search line that does not parse: {line.strip()!r}",
                                     str(path), no)
            f, v = float(m.group(1)) / 1e9, float(m.group(2))
            if not sets or f <= sets[-1][-1][0]:
                sets.append([])
            sets[-1].append((f, v))
    if not sets:
        raise DatasheetError("no `* fmax search:` line", str(path))
    return sets


def _search_table(bench, runs, where) -> str:
    cols = [r for r in runs if r.sample is None]
    per = [read_search(r.folder / "run.log") for r in cols]
    nsets = {len(p) for p in per}
    if len(nsets) != 1:
        raise DatasheetError(f"{where}: the runs searched {sorted(nsets)} level sets")
    rates = sorted({f for p in per for s in p for f, _ in s})
    lines = [f"The rate search of bench {bench} (run.log, lines `* fmax search`): the least "
             "signed Q - Q_N at the sample points, in mV, comparator levels / own levels; "
             "\"not run\" where the search had stopped. Run: "
             f"`{_sim_command(bench, 'tt')}` and `... --corner ss`.", "",
             "| rate (GHz) | " + " | ".join(r.column for r in cols) + " |",
             "|---|" + "---|" * len(cols)]
    for f in rates:
        cells = []
        for p in per:
            vals = []
            for s in p:
                got = [v for ff, v in s if ff == f]
                vals.append(f"{got[0] * 1e3:.0f}" if got else "not run")
            cells.append(" / ".join(vals))
        lines.append(f"| {_g(f)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def _level_table(table, runs, where) -> str:
    from gobi_slice import headroom as hr
    cols = [r for r in runs if r.sample is None]
    vals = {}
    nops = None
    for run in cols:
        try:
            levels = hr.op_levels(run.folder / f"{table.bench}.raw", [n for n, _ in table.nodes])
        except GobiError as exc:
            raise DatasheetError(f"{where}: levels of {run.folder}: {exc}") from None
        ops = sorted({lv.op for lv in levels})
        if nops is None:
            nops = len(ops)
        elif len(ops) != nops:
            raise DatasheetError(f"{where}: {run.folder} has {len(ops)} operating points, "
                                 f"another run {nops}")
        for node, _ in table.nodes:
            key = node.lower()
            vals.setdefault(node, []).append(
                " / ".join(f"{lv.value:.4f}" for lv in levels if lv.node == key))
    lines = [f"Levels at the operating point(s) of bench {table.bench} ({table.ops}), in V. "
             f"Run: `{_sim_command(table.bench, 'tt')}` and `... --corner ss`.", "",
             "| node | " + " | ".join(r.column for r in cols) + " |",
             "|---|" + "---|" * len(cols)]
    for node, label in table.nodes:
        lines.append(f"| {label} (`{node}`) | " + " | ".join(vals[node]) + " |")
    return "\n".join(lines)


# ---------------------------------------------------------------- the measured table

def _columns(runs_by_corner: dict) -> list:
    """The runs shown as columns: every corner's runs, less a run at the corner's own
    supply that prints exactly what the corner's own run prints (signoff runs a row's
    `at` supply again even where it is the corner's own)."""
    cols = []
    for corner, runs in runs_by_corner.items():
        own = runs[0]
        for r in runs:
            if r is not own and r.vdd == own.vdd and \
                    [(n, v) for n, v, _ in r.printed] == [(n, v) for n, v, _ in own.printed]:
                continue
            cols.append(r)
    return cols


def _fmt(values, digits) -> str:
    return " / ".join(f"{v:.{digits}f}" for v in values)


def _measured(sheet, bench, runs_by_corner, specs, verdicts, where) -> str:
    cols = _columns(runs_by_corner)
    names = sheet.figures.get(bench)
    figs = [f for f in BENCH_FIGURES[bench] if names is None or f.name in names]
    if names is not None and len(figs) != len(names):
        raise DatasheetError(f"{where}: a figure of {names} is not in BENCH_FIGURES['{bench}']")
    rows = {}
    for s in specs:
        b, _, n = s.figure.partition(".")
        if b == bench:
            rows.setdefault(n, []).append(s)
    shown = set()
    for f in figs:
        shown.update(JOINED.get(f.name, (f.name,)))
    if names is None:
        missing = sorted(n for n in rows if n not in shown)
        if missing:
            raise DatasheetError(f"{where}: rows read {', '.join(missing)} of bench {bench}, "
                                 "which the table does not show")
    lines = [f"Runs: `{_sim_command(bench, 'tt')}` and `{_sim_command(bench, 'ss')}`, "
             "each at the corner's own supply and at the supplies of the rows' `at`. "
             "Values in the order the bench prints them.", "",
             "| figure | name | " + " | ".join(c.column for c in cols) + " | rows |",
             "|---|---|" + "---|" * len(cols) + "---|"]
    for f in figs:
        group = JOINED.get(f.name, (f.name,))
        texts = []
        for c in cols:
            per = []
            for n in group:
                vals = c.values(n)
                if not vals:
                    raise DatasheetError(f"{where}: figure '{n}' is not printed at "
                                         f"{c.column} ({c.folder})")
                per.append(vals)
            if len(group) > 1:
                # vhi vlo vhin vlon are printed once per pass each: interleave them
                counts = {len(v) for v in per}
                if len(counts) != 1:
                    raise DatasheetError(f"{where}: {', '.join(group)} are printed "
                                         f"{sorted(counts)} times at {c.column}")
                per = [v for k in range(counts.pop()) for v in (p[k] for p in per)]
                texts.append(_joined(per, len(group), f.digits))
            elif f.per:
                texts.append(_joined(per[0], f.per, f.digits))
            else:
                texts.append(_fmt(per[0], f.digits))
        spec_text = "; ".join(_limit_text(s) for n in group for s in rows.get(n, ())) or "none"
        name = " ".join(f"`{n}`" for n in group)
        lines.append(f"| {f.label} ({f.unit}) | {name} | " + " | ".join(texts) + f" | {spec_text} |")
    if sheet.power == "vee" and bench in ("cs", "cs_lp", "ef", "ef_lp", "ckbuf"):
        texts = []
        for c in cols:
            ua = c.values("tail_ua")
            if not ua:
                raise DatasheetError(f"{where}: tail_ua is not printed at {c.column}")
            texts.append(_fmt([c.vdd * u * 1e-3 for u in ua], 4))
        lines.append("| static power, vdd x VEE pin current (the bench has no source on the "
                     "cell's VCC pin; the inputs' base current is in the VEE pin) (mW) | "
                     "vdd x `tail_ua` | " + " | ".join(texts) + " | none |")
    printed = []
    for c in cols:
        for n, _, _ in c.printed:
            if n not in shown and n not in printed:
                printed.append(n)
    if printed:
        lines += ["", "Printed by the bench and not in the table (crossing times, measures "
                  "and flags from which the figures above are made): "
                  + ", ".join(f"`{n}`" for n in printed) + "."]
    if verdicts:
        lines += ["", "signoff's verdict on each row (spec/table.md of each run folder): "
                  "worst value, where, status.", "",
                  "| row | limit | " + " | ".join(verdicts) + " |",
                  "|---|---|" + "---|" * len(verdicts)]
        shown_rows = {s.name for n in shown for s in rows.get(n, ())}
        names_ = []
        for v in verdicts.values():
            for r in v:
                if r not in names_ and r in shown_rows:
                    names_.append(r)
        for r in names_:
            spec = next(s for s in specs if s.name == r)
            cells = []
            for corner, v in verdicts.items():
                if r not in v:
                    raise DatasheetError(f"{where}: row {r} has no verdict at {corner}")
                x = v[r]
                cells.append(f"{x.worst} {x.unit} at {x.where}: {x.status}")
            lines.append(f"| `{r}` | {_limit_text(spec)[len(r) + 3:]} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def _joined(values, n, digits) -> str:
    parts = []
    for k in range(0, len(values), n):
        parts.append(" / ".join(f"{v:.{digits}f}" for v in values[k:k + n]))
    return "; ".join(parts)


def _stat_values(sim, bench, corner, row) -> tuple:
    """signoff's two values of a statistic row over the samples (spec/values.csv): for
    "3sigma", the mean less and plus 3 sigma."""
    path = Path(sim) / f"{bench}.{corner}" / "spec" / "values.csv"
    with open(path, newline="") as f:
        vals = [float(r[2]) for r in list(csv.reader(f))[1:] if r[0] == row and "sample" in r[1]]
    if len(vals) != 2:
        raise DatasheetError(f"row {row} has {len(vals)} values over the samples, not 2 "
                             "(mean less and plus 3 sigma)", str(path))
    return min(vals), max(vals)


def _offset(bench, runs_by_corner, specs, verdicts, where, sim=None) -> str:
    lines = [f"Runs: `{_sim_command(bench, 'tt')}` and `{_sim_command(bench, 'ss')}`, one "
             "mismatch sample a run (the kit's mismatch models, signoff's fixed seeds).", "",
             "| figure | " + " | ".join(runs_by_corner) + " |",
             "|---|" + "---|" * len(runs_by_corner)]
    counts, lo, hi = [], [], []
    for corner, runs in runs_by_corner.items():
        vals = []
        for r in runs:
            v = r.values("offset_mv")
            if len(v) != 1:
                raise DatasheetError(f"{where}: sample {r.folder} prints offset_mv "
                                     f"{len(v)} times, not once")
            vals.append(v[0])
        counts.append(str(len(vals)))
        lo.append(f"{worst(((r.folder.name, v) for r, v in zip(runs, vals)), False).value:+.3f}")
        hi.append(f"{worst(((r.folder.name, v) for r, v in zip(runs, vals)), True).value:+.3f}")
    lines.append("| samples | " + " | ".join(counts) + " |")
    lines.append("| least offset (mV) | " + " | ".join(lo) + " |")
    lines.append("| greatest offset (mV) | " + " | ".join(hi) + " |")
    for name in sorted({r for v in verdicts.values() for r in v}):
        spec = next(s for s in specs if s.name == name)
        stats = [_stat_values(sim, bench, c, name) for c in runs_by_corner]
        lines.append("| mean / sigma of the samples, from signoff's mean - 3 sigma and mean + "
                     "3 sigma (spec/values.csv) (mV) | "
                     + " | ".join(f"{(a + b) / 2:+.3f} / {(b - a) / 6:.3f}" for a, b in stats) + " |")
        cells = [f"{v[name].worst} {v[name].unit}: {v[name].status}" for v in verdicts.values()]
        lines.append(f"| signoff's figure for {_limit_text(spec)} (3 sigma about the mean; "
                     "spec/table.md) | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# ---------------------------------------------------------------- layout, netlist, kit

def gds_box(path, cell):
    """(width, height) in um of the top cell's bounding box in the GDS, by klayout.db."""
    import klayout.db as kdb
    path = Path(path)
    if not path.is_file():
        raise DatasheetError("no GDS (make it with `python3 -m gobi_slice.build gds "
                             f"{cell}`)", str(path))
    ly = kdb.Layout()
    ly.read(str(path))
    tops = [c.name for c in ly.top_cells()]
    if tops != [cell]:
        raise DatasheetError(f"the GDS's top cells are {tops}, not [{cell!r}]", str(path))
    box = ly.top_cells()[0].dbbox()
    return round(box.width(), 4), round(box.height(), 4)


def vcc_dc_devices(cells_spice, cell) -> list:
    """Devices other than capacitors that touch the cell's VCC port in its netlist."""
    path = Path(cells_spice)
    try:
        text = path.read_text()
    except OSError as exc:
        raise DatasheetError(f"cannot read the netlist: {exc.strerror}", str(path))
    text = re.sub(r"\n\+", " ", text)
    inside, ports, out = False, [], []
    for line in text.splitlines():
        w = line.split("*", 1)[0].split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
            inside, ports = True, w[2:]
            if "VCC" not in ports:
                raise DatasheetError(f".subckt {cell} has no port VCC", str(path))
            continue
        if inside and w[0].lower() == ".ends":
            return out
        if inside and w[0][0].lower() != "c":
            nodes = [x for x in w[1:] if "=" not in x]
            if "VCC" in nodes[:-1] or (w[0][0].lower() in "rvil" and "VCC" in nodes):
                out.append(w[0])
    raise DatasheetError(f"no .subckt {cell} ... .ends", str(path))


def _library(lib_path, what):
    """The Liberty file's library group, read by gobi_slice.verilog.parse_liberty (the
    project's one Liberty reader)."""
    from gobi_slice.verilog import parse_liberty
    where = str(lib_path)
    try:
        text = Path(lib_path).read_text()
    except OSError as exc:
        raise DatasheetError(f"cannot read {what}: {exc.strerror}", where)
    try:
        return parse_liberty(text, where)
    except GobiError as exc:
        raise DatasheetError(str(exc), where) from None


def _attr(group, name, where):
    """A simple attribute of the group's own level (not of its subgroups)."""
    value = group.attr(name)
    if value is None or isinstance(value, list):
        raise DatasheetError(f"no attribute '{name}'", where)
    return value.strip()


def _named(group, kind, name):
    """The subgroups `kind (name) { ... }` of group."""
    return [g for g in group.subgroups(kind) if g.args and g.args[0] == name]


def _cap_unit(lib, where):
    vals = lib.attr("capacitive_load_unit")
    cap = "(" + ",".join(v.strip() for v in vals).lower() + ")" if isinstance(vals, list) else None
    if cap not in _CAP:
        raise DatasheetError(f"capacitive_load_unit {cap} is not one this reader knows", where)
    return _CAP[cap]


@dataclass
class KitCell:
    cell: str
    area_um2: float
    leakage_pw: float
    arc: str
    slew_ps: float
    load_ff: float
    rise_ps: float
    fall_ps: float
    library: str
    voltage: float
    temperature: float
    process: str


_TIME = {"1ns": 1e3, "1ps": 1.0}
_CAP = {"(1,pf)": 1e3, "(1,ff)": 1.0, "(1.0,pf)": 1e3, "(1.0,ff)": 1.0}
_LEAK = {"1pW": 1.0, "1nW": 1e3, "1uW": 1e6}


def liberty_cell(lib_path, ref: KitRef) -> KitCell:
    """Area, leakage and the `ref` arc's cell_rise / cell_fall at the tables' first index
    point (least input slew, least load) of one cell of a Liberty file."""
    where = str(lib_path)
    lib = _library(lib_path, "the kit's Liberty")
    units = {}
    for name, table in (("time_unit", _TIME), ("leakage_power_unit", _LEAK)):
        u = _attr(lib, name, where)
        if u not in table:
            raise DatasheetError(f"{name} '{u}' is not one this reader knows", where)
        units[name] = table[u]
    cap = _cap_unit(lib, where)
    cells = _named(lib, "cell", ref.cell)
    if len(cells) != 1:
        raise DatasheetError(f"{len(cells)} cells named {ref.cell}", where)
    cell = cells[0]
    cw = f"{where}: cell {ref.cell}"
    area = float(_attr(cell, "area", cw))
    leak = float(_attr(cell, "cell_leakage_power", cw)) * units["leakage_power_unit"]
    pins = _named(cell, "pin", ref.pin)
    if len(pins) != 1:
        raise DatasheetError(f"{len(pins)} pins named {ref.pin}", cw)
    arcs = [g for g in pins[0].subgroups("timing")
            if _attr(g, "related_pin", cw) == ref.related]
    if len(arcs) != 1:
        raise DatasheetError(f"{len(arcs)} timing arcs from {ref.related} to {ref.pin}", cw)
    first = {}
    for kind in ("cell_rise", "cell_fall"):
        tables = arcs[0].subgroups(kind)
        if len(tables) != 1:
            raise DatasheetError(f"arc {ref.related} to {ref.pin} has {len(tables)} {kind}", cw)
        got = {}
        for key in ("index_1", "index_2", "values"):
            vals = tables[0].attr(key)
            if not isinstance(vals, list):
                raise DatasheetError(f"{kind} of {ref.related} to {ref.pin} has no {key}", cw)
            if not vals:
                raise DatasheetError(f"{kind} {key} holds no quoted list", cw)
            try:
                got[key] = float(vals[0].split(",")[0])
            except ValueError:
                raise DatasheetError(f"{kind} {key} does not start with a number", cw) from None
        first[kind] = got
    if first["cell_rise"]["index_1"] != first["cell_fall"]["index_1"] or \
            first["cell_rise"]["index_2"] != first["cell_fall"]["index_2"]:
        raise DatasheetError("cell_rise and cell_fall start at different index points", cw)
    t = units["time_unit"]
    return KitCell(ref.cell, area, leak, f"{ref.related} to {ref.pin}",
                   first["cell_rise"]["index_1"] * t, first["cell_rise"]["index_2"] * cap,
                   first["cell_rise"]["values"] * t, first["cell_fall"]["values"] * t,
                   lib.args[0].strip() if lib.args else "", float(_attr(lib, "nom_voltage", where)),
                   float(_attr(lib, "nom_temperature", where)),
                   _attr(lib, "nom_process", where))


def liberty_pins(lib_path, cell):
    """(area um2, cell_leakage_power mW, {input pin: capacitance fF}) of one cell of the
    project's Liberty file (gobi_slice.liberty writes it)."""
    where = str(lib_path)
    lib = _library(lib_path, "the Liberty file")
    u = _attr(lib, "leakage_power_unit", where)
    if u not in _LEAK:
        raise DatasheetError(f"leakage_power_unit '{u}' is not one this reader knows", where)
    cap = _cap_unit(lib, where)
    cells = _named(lib, "cell", cell)
    if len(cells) != 1:
        raise DatasheetError(f"{len(cells)} cells named {cell}", where)
    cw = f"{where}: cell {cell}"
    try:
        area = float(_attr(cells[0], "area", cw))
        leak = float(_attr(cells[0], "cell_leakage_power", cw)) * _LEAK[u] * 1e-9
        pins = {}
        for g in cells[0].subgroups("pin"):
            name = g.args[0] if g.args else ""
            if _attr(g, "direction", cw) == "input":
                pins[name] = float(_attr(g, "capacitance", f"{cw}: pin {name}")) * cap
    except ValueError as exc:
        raise DatasheetError(f"a value that is not a number: {exc}", cw) from None
    if not pins:
        raise DatasheetError("no input pin", cw)
    return area, leak, pins


def _liberty_table(cell, lib_dir, corners, where, timing=None) -> str:
    got = {}
    for c in ("tt", "ss"):
        got[c] = liberty_pins(Path(lib_dir) / f"gobi_slice_{c}.lib", cell)
    pins = list(got["tt"][2])
    if set(got["ss"][2]) != set(pins):
        raise DatasheetError(f"{where}: the tt and ss Liberty files give different input pins")
    cols = [f"{c} {_g(corners[c].vdd)} V" for c in got]
    arcs = _timing_sections(cell, lib_dir, corners, timing, where) if timing else []
    said = " What they say of timing follows the table." if timing else \
        " The page shows no timing of this cell."
    lines = ["The library's own Liberty files, build/lib/gobi_slice_tt.lib and gobi_slice_ss.lib "
             "(`make` writes them from the characteriser's runs on the extracted netlist; "
             "lib/ holds the committed copies, which signoff's `rebuilt` holds equal), read by "
             f"`{GENERATOR}`.{said}", "",
             "| figure | " + " | ".join(cols) + " |", "|---|" + "---|" * len(cols)]
    lines.append("| `cell_leakage_power` (static power from VCC, mW) | "
                 + " | ".join(f"{got[c][1]:.4f}" for c in got) + " |")
    for p in pins:
        lines.append(f"| input pin capacitance, {p} (fF) | "
                     + " | ".join(f"{got[c][2][p]:.2f}" for c in got) + " |")
    lines.append("| `area` (um2) | " + " | ".join(f"{got[c][0]:.2f}" for c in got) + " |")
    for section in arcs:
        lines += ["", section]
    return "\n".join(lines)


def _grid(table, where):
    """(slews s, loads F, {(slew k, load k): seconds}) of a delay table, whichever of its
    indices is the load."""
    from gobi_slice.verilog import _LOAD_VARS, _SLEW_VARS
    if len(table.variables) != 2 or table.variables[0] not in _SLEW_VARS \
            and table.variables[1] not in _SLEW_VARS:
        raise DatasheetError(f"{where}: {table.kind} is not a table over input transition and "
                             f"load (variables {table.variables})")
    s_i = 0 if table.variables[0] in _SLEW_VARS else 1
    l_i = 1 - s_i
    if table.variables[l_i] not in _LOAD_VARS:
        raise DatasheetError(f"{where}: {table.kind} has no load index ({table.variables})")
    slews, loads = table.indices[s_i], table.indices[l_i]
    out = {}
    for a in range(len(slews)):
        for b in range(len(loads)):
            pos = [0, 0]
            pos[s_i], pos[l_i] = a, b
            out[(a, b)] = table.at(pos)[1]
    return slews, loads, out


def _greatest(entries, kind, where, grid=True):
    """Entry-wise greatest of one table over timing groups that differ in `when` (the
    slowest side state), as _grid gives it, or [(index s, seconds)] of a 1-D table."""
    best = None
    for e in entries:
        tab = e["tables"][kind]
        if grid:
            got = _grid(tab, where)
        else:
            if len(tab.variables) != 1:
                raise DatasheetError(f"{where}: {kind} is not a table over one index")
            got = (tab.indices[0], None, {(a, 0): tab.at([a])[1]
                                          for a in range(len(tab.indices[0]))})
        if best is None:
            best = got
        elif got[0] != best[0] or got[1] != best[1]:
            raise DatasheetError(f"{where}: the {kind} tables of one arc have different "
                                 "indices")
        else:
            best = (best[0], best[1], {k: max(v, got[2][k]) for k, v in best[2].items()})
    return best


def _timing_sections(cell, lib_dir, corners, ref, where) -> list:
    """The timing part of the liberty region: per corner the arc's 3 x 3 of delay and
    output transition, the setup and hold of `ref.constrained` (latches), and the
    no-clock line of a combinational cell. A Liberty file with no timing group for the
    cell says so; one that has timing groups but not the arc's is an error."""
    from gobi_slice.verilog import liberty_timing
    got = {}
    for c in ("tt", "ss"):
        path = Path(lib_dir) / f"gobi_slice_{c}.lib"
        try:
            got[c] = liberty_timing(path, cell)
        except GobiError as exc:
            raise DatasheetError(f"{where}: cannot read the timing groups: {exc}") from None
    out = []
    missing = [c for c in got if not got[c].entries]
    if missing:
        out.append(f"Timing: the Liberty file{'s' if len(missing) > 1 else ''} of "
                   f"{' and '.join(missing)} {'have' if len(missing) > 1 else 'has'} no timing "
                   f"group for {cell} yet (the characteriser's delay, transition, setup and "
                   "hold tables): nothing to show.")
    for c, tim in got.items():
        if not tim.entries:
            continue
        w = f"{where}, {c}"
        arc = [e for e in tim.entries if (e["related_pin"], e["pin"], e["timing_type"])
               == (ref.related, ref.pin, ref.timing_type)]
        if not arc:
            raise DatasheetError(f"{w}: no {ref.timing_type} timing group of {ref.pin} from "
                                 f"{ref.related} in {tim.path}")
        tabs = {k: _greatest(arc, k, w) for k in ("cell_rise", "cell_fall", "rise_transition",
                                                  "fall_transition")}
        slews, loads, _ = tabs["cell_rise"]
        if any(tabs[k][:2] != (slews, loads) for k in tabs):
            raise DatasheetError(f"{w}: the tables of {ref.words} have different indices")
        whens = [e["when"] for e in arc if e["when"]]
        state = (f" The greatest over the timing groups of `when` {', '.join(whens)} (the "
                 "slowest side state)." if len(arc) > 1 else
                 f" `when` {whens[0]}." if whens else "")
        text = [f"Timing at {c} {_g(corners[c].vdd)} V ({Path(tim.path).name}): {ref.words}, "
                f"{ref.timing_type}, in ps: delay `cell_rise` / `cell_fall`; output transition "
                f"`rise_transition` / `fall_transition` (20-80 %).{state}", "",
                "| input transition | " + " | ".join(f"load {x * 1e15:g} fF" for x in loads)
                + " |", "|---|" + "---|" * len(loads)]
        for a, s in enumerate(slews):
            cells = []
            for b in range(len(loads)):
                d = [tabs[k][2][(a, b)] * 1e12 for k in tabs]
                cells.append(f"{d[0]:.2f} / {d[1]:.2f}; {d[2]:.2f} / {d[3]:.2f}")
            text.append(f"| {s * 1e12:g} ps | " + " | ".join(cells) + " |")
        out.append("\n".join(text))
        if ref.constrained:
            rows = []
            idx = None
            for kind in ("setup", "hold"):
                groups = [e for e in tim.entries if e["pin"] == ref.constrained and
                          e["related_pin"] == ref.related and
                          e["timing_type"] == f"{kind}_{ref.constraint_edge}"]
                if not groups:
                    raise DatasheetError(f"{w}: no {kind}_{ref.constraint_edge} timing group of "
                                         f"{ref.constrained} against {ref.related} in {tim.path}")
                for table, edge in (("rise_constraint", "rising"), ("fall_constraint", "falling")):
                    ix, _, vals = _greatest(groups, table, w, grid=False)
                    if idx is None:
                        idx = ix
                    elif ix != idx:
                        raise DatasheetError(f"{w}: the setup and hold tables have different "
                                             "clock transitions")
                    rows.append(f"| {kind}, {ref.constrained} {edge} (`{table}`) | "
                                + " | ".join(f"{vals[(a, 0)] * 1e12:.2f}" for a in range(len(ix)))
                                + " |")
            out.append("\n".join(
                [f"Setup and hold at {c} of {ref.constrained} against {ref.related} "
                 f"{ref.constraint_edge} (the "
                 f"{'closing' if ref.constraint_edge == 'falling' else 'capturing'} edge; "
                 f"`setup_{ref.constraint_edge}`, `hold_{ref.constraint_edge}`), in ps, by the "
                 "clock's transition:", "",
                 "| constraint | " + " | ".join(f"{x * 1e12:g} ps" for x in idx) + " |",
                 "|---|" + "---|" * len(idx)] + rows))
    if ref.no_clock:
        out.append(f"No clock: {ref.no_clock}.")
    return out


def lef_size(lef_path, cell):
    """(width, height) in um of MACRO cell's SIZE in a LEF file."""
    where = str(lef_path)
    try:
        text = Path(lef_path).read_text()
    except OSError as exc:
        raise DatasheetError(f"cannot read the kit's LEF: {exc.strerror}", where)
    m = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                  text, re.S | re.M)
    if not m:
        raise DatasheetError(f"no MACRO {cell}", where)
    s = re.search(rf"^\s*SIZE\s+({NUM})\s+BY\s+({NUM})\s*;", m.group(1), re.M)
    if not s:
        raise DatasheetError(f"MACRO {cell} has no SIZE", where)
    return float(s.group(1)), float(s.group(2))


def _kit(sheet, runs, area, kit_lib, kit_lef, where) -> str:
    lines = [f"The kit's cells from its own Liberty ({KIT_LIB.split('/')[-1]}, under "
             "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) and LEF (sg13g2_stdcell.lef), "
             f"read by `{GENERATOR}`: area (Liberty `area`, equal to the LEF SIZE), "
             "`cell_leakage_power`, and the arc's `cell_rise` / `cell_fall` at the tables' "
             f"first index point. {sheet.cell}: area from its GDS, delay and static power from "
             f"the runs `{_sim_command(sheet.delay[0], 'tt')}` and `... --corner ss`.", "",
             "| cell | conditions | area | delay | static power |", "|---|---|---|---|---|"]
    kits = []
    for ref in sheet.kit:
        k = liberty_cell(kit_lib, ref)
        w, h = lef_size(kit_lef, ref.cell)
        if not math.isclose(w * h, k.area_um2, rel_tol=1e-4):
            raise DatasheetError(f"{ref.cell}: LEF SIZE {w} x {h} um is not the Liberty area "
                                 f"{k.area_um2} um2", str(kit_lef))
        kits.append(k)
        lines.append(f"| {k.cell}: {ref.words} | {k.library}: {_g(k.voltage)} V, "
                     f"{_g(k.temperature)} C | {k.area_um2:.4f} um2 "
                     f"({_g(w)} x {_g(h)} um) | {k.arc}: rise {k.rise_ps:.1f} ps, fall "
                     f"{k.fall_ps:.1f} ps, at {k.slew_ps:.1f} ps input slew and "
                     f"{k.load_ff:.1f} fF | {k.leakage_pw:.3f} pW (leakage) |")
    bench, fig, words = sheet.delay
    delays, powers, conds = [], [], []
    for corner, rs in runs.items():
        own = rs[0]
        d = own.values(fig)
        if not d:
            raise DatasheetError(f"{where}: '{fig}' is not printed at {own.column}")
        delays.append(f"{min(d):.1f} .. {max(d):.1f} ps ({corner})")
        if sheet.power == "printed":
            p = own.values("power_mw")
        else:
            p = [own.vdd * u * 1e-3 for u in own.values("tail_ua")]
        if not p:
            raise DatasheetError(f"{where}: no static power at {own.column}")
        powers.append(f"{max(p):.3f} mW ({corner}; the largest printed)")
        conds.append(own.column)
    lines.append(f"| {sheet.cell} | {', '.join(conds)} | {area[0] * area[1]:.2f} um2 "
                 f"({_g(area[0])} x {_g(area[1])} um) | {words}: {', '.join(delays)} | "
                 f"{', '.join(powers)} |")
    ratios = "; ".join(f"{sheet.cell} / {k.cell}: area {area[0] * area[1] / k.area_um2:.1f} x"
                       for k in kits)
    lines += ["", f"{ratios}. The kit's figures are at its own supply and are leakage only; a "
              "CML cell draws its static power whether it switches or not, and the kit "
              f"cell{'s' if len(kits) > 1 else ''}' switching energy is not in this table."
              .replace("cell' ", "cell's ")]
    return "\n".join(lines)


# ---------------------------------------------------------------- the page

def _read_runs(sim, bench, corners):
    return {c: read_bench(sim, bench, c, corners) for c in ("tt", "ss")}


def build_page(cell, template, sim, root=".", gds=None, kit_lib=None, kit_lef=None,
               config=CONFIG, lib=None):
    """The page `template` (text) with its generated regions filled for `cell`."""
    if cell not in SHEETS:
        raise DatasheetError(f"no datasheet table for cell '{cell}' (SHEETS)")
    sheet = SHEETS[cell]
    root = Path(root)
    corners, specs = read_config(config, root)
    pdk = os.environ.get("PDK_ROOT")
    if sheet.kit and (kit_lib is None or kit_lef is None) and not pdk:
        raise DatasheetError("PDK_ROOT is not set: the kit's Liberty and LEF are read from it")
    kit_lib = kit_lib or (Path(pdk) / KIT_LIB if pdk else None)
    kit_lef = kit_lef or (Path(pdk) / KIT_LEF if pdk else None)
    gds = Path(gds) if gds else root / "build" / "gds" / f"{cell}.gds"
    where = f"{cell}"
    benches = {b for b in sheet.benches} | {t.bench for t in sheet.headroom} | \
        {t.bench for t in sheet.levels} | {t.bench for t in sheet.edges} | \
        ({sheet.offset} if sheet.offset else set()) | ({sheet.search} if sheet.search else set())
    runs = {b: _read_runs(sim, b, corners) for b in sorted(benches)}
    regions = {}
    area = gds_box(gds, cell)
    for b in sheet.benches:
        verdicts = {c: read_verdicts(sim, b, c, specs) for c in ("tt", "ss")}
        body = _measured(sheet, b, runs[b], specs, verdicts, where)
        body += (f"\n\nArea: the bounding box of build/gds/{cell}.gds (klayout.db; "
                 f"`python3 -m gobi_slice.build gds {cell}`), {_g(area[0])} x {_g(area[1])} um "
                 f"= {area[0] * area[1]:.2f} um2, {area[0] / SITE_W:.0f} sites of {SITE_W} um.")
        if sheet.power == "none":
            devs = {c: vcc_dc_devices(rs[0].folder / "cells.spice", cell)
                    for c, rs in runs[b].items()}
            if any(devs.values()):
                raise DatasheetError(f"{where}: the netlist has a DC path from VCC "
                                     f"({devs}); the page says it has none")
            body += (f"\n\nStatic power from VCC: 0. In the extracted netlist that the runs "
                     f"simulate (cells.spice of each run folder), {cell}'s VCC port touches "
                     "capacitors only.")
        regions["measured"] = body
    if sheet.offset:
        verdicts = {c: read_verdicts(sim, sheet.offset, c, specs) for c in ("tt", "ss")}
        regions["offset"] = _offset(sheet.offset, runs[sheet.offset], specs, verdicts, where, sim)
    if sheet.headroom:
        regions["headroom"] = "\n\n".join(
            _headroom_table(sheet, t, [r for c in ("tt", "ss") for r in
                                       _columns({c: runs[t.bench][c]})], where)
            for t in sheet.headroom)
    if sheet.levels:
        regions["levels"] = "\n\n".join(
            _level_table(t, [r for c in ("tt", "ss") for r in _columns({c: runs[t.bench][c]})],
                         where) for t in sheet.levels)
    for key, tables, fn in (("edges", sheet.edges, _edge_table),):
        if tables:
            regions[key] = "\n\n".join(
                fn(t, [r for c in ("tt", "ss") for r in _columns({c: runs[t.bench][c]})], where)
                for t in tables)
    if sheet.search:
        regions["search"] = _search_table(
            sheet.search, [r for c in ("tt", "ss") for r in _columns({c: runs[sheet.search][c]})],
            where)
    if sheet.liberty:
        regions["liberty"] = _liberty_table(cell, lib or root / "build" / "lib", corners, where,
                                            sheet.timing)
    if sheet.kit:
        regions["kit"] = _kit(sheet, runs[sheet.delay[0]], area, kit_lib, kit_lef, where)
    runs_of = {
        "measured": _run_text(sheet.benches) + f", build/gds/{cell}.gds",
        "offset": _run_text((sheet.offset,)),
        "headroom": _run_text(dict.fromkeys(t.bench for t in sheet.headroom)),
        "levels": _run_text(dict.fromkeys(t.bench for t in sheet.levels)),
        "edges": _run_text(dict.fromkeys(t.bench for t in sheet.edges)),
        "search": _run_text((sheet.search,)),
        "liberty": "`python3 -m gobi_slice.characterise tt|ss` and `python3 -m gobi_slice.build "
                   "liberty tt|ss` (`make`)",
        "kit": (f"the kit's {KIT_LIB.split('/')[-1]} and sg13g2_stdcell.lef, "
                + _run_text((sheet.delay[0],)) + f", build/gds/{cell}.gds") if sheet.kit else "",
    }
    return docgen.fill(template, regions, generator=f"`{GENERATOR} {cell}`",
                       run={k: runs_of[k] for k in regions},
                       where=f"cells/{cell}/datasheet.md")


def _run_text(benches) -> str:
    return "; ".join(f"`{_sim_command(b, 'tt')}` and `... --corner ss`" for b in benches)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog=GENERATOR, description="Fill the generated tables "
                                 "of cells/CELL/datasheet.md from the runs of `signoff sim`.")
    ap.add_argument("cells", nargs="+", help="cells (gobi_tail_1 ...)")
    ap.add_argument("--sim", default="build/sim", help="folder of the run folders BENCH.CORNER")
    ap.add_argument("--out", default="build/datasheets",
                    help="folder of the pages (OUT/CELL/datasheet.md), or with one cell a "
                         "page path ending in .md")
    ap.add_argument("--root", default=".", help="the project's root")
    ap.add_argument("--lib", default=None, help="folder of gobi_slice_tt.lib and "
                    "gobi_slice_ss.lib (default ROOT/build/lib)")
    args = ap.parse_args(argv)
    root = Path(args.root)
    try:
        pages = {}
        for cell in args.cells:
            src = root / "cells" / cell / "datasheet.md"
            try:
                template = src.read_text(encoding="utf-8")
            except OSError as exc:
                raise DatasheetError(f"cannot read the page: {exc.strerror}", str(src))
            pages[cell] = build_page(cell, template, args.sim, root, lib=args.lib)
        for cell, text in pages.items():
            out = Path(args.out)
            if not (len(args.cells) == 1 and out.suffix == ".md"):
                out = out / cell / "datasheet.md"
            out.parent.mkdir(parents=True, exist_ok=True)
            atomic_write(out, text)
    except (GobiError, docgen.DocGenError) as exc:
        print(f"datasheet: ERROR {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
