# gobi_sink_1: emitter-follower sink

The current sink of the gobi_slice emitter followers. It is a variant of gobi_tail_1 with
a larger emitter drop and its base on the second bias track. It is one npn13G2 (Nx = 1)
with its base on VB_EF and an rppd emitter resistor (w = 1 um, l = 10 um, b = 0; 2631 Ohm
at tt by the kit's model) to VEE. It sinks its current through OUT. gobi_ef_1 holds two
(XSA, XSB). It is a current sink with no logic. Its [[cell]] entry names bench ef for its
binding rows, which it meets as the two sinks of gobi_ef_1 (`ef_tail`, `ef_vce`).

Why a variant: the sink's collector is the follower's emitter, and at the high output
level the sink sees VCE = VCC - VBE(EF) - I RE. With gobi_tail_1's 0.16 V drop on the
tails' VB, that is 1.64 V at tt and 1.67 V at ss at 2.625 V (second review, case 1;
doc/design_review.rst). That is above the 1.6 V row. The sink needs I RE >= 0.25 V for 1.6 V and
>= 0.45 V for the 1.4 V stretch value (design review R2). A larger I RE needs a higher
base, so the sinks sit on their own track, VB_EF.

## Ports

| port | direction | use |
|---|---|---|
| OUT | current sink | to the follower's emitter (the EF's output) |
| VB | bias | the tails' track; it passes through and is not connected to any device here |
| VB_EF | bias input | the sinks' track: from the stated reference, 220 uA into a diode-connected gobi_sink_1 (OUT tied to VB_EF), as gobi_bias will give it |
| VCC | supply | rail only: in the extracted netlist VCC touches only capacitors, so no DC current flows in this pin |
| VEE | supply | 0 V, the substrate; the emitter resistor's return |

Stated current: 220 uA, with VB_EF from the stated reference. gobi_bias, which will give
VB_EF in the column, is not built.

Why 220 uA: it is the least current, in 10 uA steps, at which gobi_ef_1 met `ef_delay`
(<= 10 ps) at ss into its bench's load when the cell was designed. With the ef deck's
`isink` at 200, 210, 220, 230, 240 and 250 uA, the worst delay at ss was 11.17, 10.41,
9.82, 9.32, 8.86 and 8.45 ps (ngspice on the extracted netlists of 2026-12-22, 19:39 UTC).
That sweep was a scratch run: it is not kept in the repository and cannot be repeated
from it. The bench runs 220 uA, and the generated tables below are from it.

## Measured

The sink has no bench of its own: it is measured as XSA and XSB inside gobi_ef_1, and as
the bench's diode-connected reference that gives VB_EF, in bench ef (benches/ef.sp;
cells/gobi_ef_1/datasheet.md describes it). The tables between the `generated` marks are
written by `python3 -m gobi_slice.datasheet gobi_sink_1`, which `make datasheets` runs
(datasheets.mk), from the runs that each table names: `signoff sim signoff/gobi.toml ef
--corner tt` and `--corner ss`, kept by `make datasheets` in build/sim/ef.tt and
build/sim/ef.ss. signoff extracts build/gds/*.gds with Magic for each run and runs the
bench in ngspice with one thread, so the tables are the same on every rebuild of the same
GDS; signoff's `rebuilt` check compares this page with the one just built. The first
table holds the ef bench's figures that bear on the sinks: their current (`ef_tail`) and
the largest VCE of gobi_ef_1, which is a sink's (`ef_vce`).

<!-- generated: measured by `python3 -m gobi_slice.datasheet gobi_sink_1` from `signoff sim signoff/gobi.toml ef --corner tt` and `... --corner ss`, build/gds/gobi_sink_1.gds; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml ef --corner tt` and `signoff sim signoff/gobi.toml ef --corner ss`, each at the corner's own supply and at the supplies of the rows' `at`. Values in the order the bench prints them.

| figure | name | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V | rows |
|---|---|---|---|---|---|---|---|
| VEE pin current of gobi_ef_1 (both sinks), narrow / wide input set (uA) | `tail_ua` | 439.18 / 439.17 | 439.40 / 439.39 | 437.32 / 437.30 | 437.50 / 437.49 | 437.70 / 437.69 | none |
| its error against the stated 2 x 220 uA (%) | `tail_err_pct` | 0.185 / 0.189 | 0.136 / 0.139 | 0.610 / 0.614 | 0.568 / 0.571 | 0.523 / 0.526 | `ef_tail` <= 10 % |
| largest VCE of any HBT of gobi_ef_1 (post script) (V) | `vce_max_v` | 1.1090 | 1.2336 | 1.0213 | 1.0920 | 1.2166 | `ef_vce` <= 1.6 V (at vdd 2.5, 2.625 V); `ef_vce_min_bv` <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) |

Printed by the bench and not in the table (crossing times, measures and flags from which the figures above are made): `vain`, `vaip`, `ta_up`, `ta_dn`, `vhi`, `vlo`, `vhin`, `vlon`, `tup`, `tdn`, `tupn`, `tdnn`, `swing_mv`, `vccv`, `y_high_drop_mv`, `y_low_drop_mv`, `delay_ps`.

signoff's verdict on each row (spec/table.md of each run folder): worst value, where, status.

| row | limit | tt | ss |
|---|---|---|---|
| `ef_tail` | <= 10 % | 0.18884 % at tt: met | 0.61357 % at ss: met |
| `ef_vce` | <= 1.6 V (at vdd 2.5, 2.625 V) | 1.2336 V at tt vdd=2.625: met | 1.2166 V at ss vdd=2.625: met |
| `ef_vce_min_bv` | <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) | 1.2336 V at tt vdd=2.625: met (stretch) | 1.2166 V at ss vdd=2.625: met (stretch) |

Area: the bounding box of build/gds/gobi_sink_1.gds (klayout.db; `python3 -m gobi_slice.build gds gobi_sink_1`), 9.6 x 15.12 um = 145.15 um2, 20 sites of 0.48 um.

Static power from VCC: 0. In the extracted netlist that the runs simulate (cells.spice of each run folder), gobi_sink_1's VCC port touches capacitors only.
<!-- end generated: measured -->

## Headroom

Each sink's largest VCE, smallest VCE and largest VBC over the operating points and the
transients of both input sets, read by `gobi_slice.headroom` from the runs' raw files.

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_sink_1` from `signoff sim signoff/gobi.toml ef --corner tt` and `... --corner ss`; do not edit down to the end mark -->
As XSA and XSB in gobi_ef_1, and as the reference that gives VB_EF (bench ef, both input sets). Run: `signoff sim signoff/gobi.toml ef --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| XSA (sink of Y) | largest VCE | 1.1090 | 1.2336 | 0.9673 | 1.0920 | 1.2166 |
|  | smallest VCE | 0.8568 | 0.9815 | 0.7152 | 0.8399 | 0.9646 |
|  | largest VBC | -0.042 | -0.167 | +0.056 | -0.069 | -0.194 |
| XSB (sink of Y_N) | largest VCE | 1.1079 | 1.2325 | 0.9662 | 1.0909 | 1.2156 |
|  | smallest VCE | 0.8557 | 0.9804 | 0.7142 | 0.8389 | 0.9636 |
|  | largest VBC | -0.042 | -0.167 | +0.057 | -0.068 | -0.193 |
| the reference (diode-connected) | largest VCE | 0.8152 | 0.8152 | 0.7722 | 0.7722 | 0.7721 |
|  | smallest VCE | 0.8144 | 0.8144 | 0.7713 | 0.7713 | 0.7713 |
|  | largest VBC | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |

Worst of the table: largest VCE 1.2336 V (XSA (sink of Y), tt 2.625 V; xdut.xsa_xq1 at 2.483e-10 s (plot 4, transient analysis)); smallest VCE 0.7142 V (XSB (sink of Y_N), ss 2.375 V; xdut.xsb_xq1 at 6e-10 s (plot 4, transient analysis)); largest VBC +0.057 V (XSB (sink of Y_N), ss 2.375 V; xdut.xsb_xq1 at 6e-10 s (plot 4, transient analysis)). The cell's other HBTs are in gobi_ef_1's datasheet.
<!-- end generated: headroom -->

The largest VCE is with the EF's output high and its input at VCC (the bench's wide
set), at 2.625 V: design review R2's case, VCC - VBE(EF) - I RE. At ss the rppd is larger
(wcs), so I RE is larger and the largest VCE lower than at tt. The smallest VCE is at ss
2.375 V with the output at its lowest.

Levels at the bench's two operating points (narrow set, wide set):

<!-- generated: levels by `python3 -m gobi_slice.datasheet gobi_sink_1` from `signoff sim signoff/gobi.toml ef --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Levels at the operating point(s) of bench ef (narrow input set / wide input set), in V. Run: `signoff sim signoff/gobi.toml ef --corner tt` and `... --corner ss`.

| node | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| VB_EF (`vbef`) | 1.3937 / 1.3937 | 1.3937 / 1.3937 | 1.4106 / 1.4106 | 1.4106 / 1.4106 | 1.4106 / 1.4106 |
| XSA emitter, I RE (`xdut.xsa_e1`) | 0.5794 / 0.5792 | 0.5796 / 0.5795 | 0.6391 / 0.6390 | 0.6394 / 0.6393 | 0.6397 / 0.6396 |
| XSB emitter, I RE (`xdut.xsb_e1`) | 0.5797 / 0.5798 | 0.5800 / 0.5801 | 0.6395 / 0.6396 | 0.6398 / 0.6399 | 0.6401 / 0.6402 |
| the reference's emitter (`xrefef.e1`) | 0.5791 / 0.5791 | 0.5792 / 0.5792 | 0.6392 / 0.6392 | 0.6392 / 0.6392 | 0.6392 / 0.6392 |
<!-- end generated: levels -->

## Hand check

By the kit's model (resistors_mod.lib, res_typ: rsh_rppd 260 Ohm/sq, W = w + 0.012 um =
1.012 um, (1 - df sqrt(dp)) = 0.99684, rc = 35 Ohm at each end), RE = 260 x 10 / 1.012 x
0.99684 + 70 = 2631.1 Ohm at tt. The reference carries the same current through the same
RE, so its emitter level (`xrefef.e1` in the levels table, tt 2.5 V) over 2631.1 Ohm is
the sink current by hand: 0.579 V / 2631.1 Ohm = 220 uA, the stated current, and the
sinks' own emitters (`xdut.xsa_e1`, `xdut.xsb_e1`) sit within a fraction of a mV of it.
The VEE pin current of gobi_ef_1 in the measured table is the two sinks' sum. At ss the
rppd corner is wcs (rsh_rppd 286 Ohm/sq) at 85 C; the ss drop was not worked by hand.

## Not run

- No bench of its own: the sink's current against its VCE (a compliance sweep like bench
  tail's) was not run; inside gobi_ef_1 its VCE spans the range of the headroom table.
- Logic, liberty and arcs: like gobi_tail_1, it has no logic. Its [[cell]] entry gives
  bench = "ef".
- No mismatch samples: the sink-to-reference current ratio is from the nominal runs only.
- The reference current, 220 uA, is ideal in the bench. gobi_bias is not built.

## Against kit cells

The kit's standard-cell library (sg13g2_stdcell) holds no current source or sink, so
there is no kit row for this cell.
