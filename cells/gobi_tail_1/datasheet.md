# gobi_tail_1: tail current source

The tail of the gobi_slice CML cells. It is one npn13G2 (Nx = 1) with its base on the
bias track VB and an rppd emitter resistor (w = 1 um, l = 2.27 um) to VEE. It sinks its
current through OUT. gobi_cs_1 holds one (XT1), and every CML cell of the plan will. It
is a current source with no logic; signoff/gobi.toml's [[cell]] entry says so and
names bench tail for its binding rows.

## Ports

| port | direction | use |
|---|---|---|
| OUT | current sink | to the emitters of the cell's switching pair |
| VB | bias input | the tails' bias track: a 250 uA reference into a diode-connected gobi_tail_1 (OUT tied to VB), as gobi_bias will give it |
| VB_EF | bias | the second bias track (emitter-follower sinks), reserved in every row cell, not connected to any device here |
| VCC | supply | rail only: in the extracted netlist VCC touches only capacitors (OUT-VCC, VCC-VEE, VCC-e1), so no DC current flows in this pin |
| VEE | supply | 0 V, the substrate; the emitter resistor's return |

Stated current: 250 uA, with VB from the stated reference.

## Measured

The tables between the `generated` marks are written by `python3 -m gobi_slice.datasheet
gobi_tail_1`, which `make datasheets` runs (datasheets.mk). It reads the runs that each
table names: `signoff sim signoff/gobi.toml BENCH --corner tt` and `--corner ss`, which
`make datasheets` keeps in build/sim/BENCH.tt and build/sim/BENCH.ss. signoff extracts
build/gds/*.gds with Magic for each run and runs the bench in ngspice with one thread, so
the tables are the same on every rebuild of the same GDS; signoff's `rebuilt` check
compares this page with the one just built. Bench tail (benches/tail.sp) sweeps VOUT from
0.3 to 1.6 V and reads the current where the HBT's own VCE, v(OUT) - v(e1), is 1.0 V,
0.5 V and 1.2 V.

<!-- generated: measured by `python3 -m gobi_slice.datasheet gobi_tail_1` from `signoff sim signoff/gobi.toml tail --corner tt` and `... --corner ss`, build/gds/gobi_tail_1.gds; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml tail --corner tt` and `signoff sim signoff/gobi.toml tail --corner ss`, each at the corner's own supply and at the supplies of the rows' `at`. Values in the order the bench prints them.

| figure | name | tt 2.5 V | ss 2.375 V | rows |
|---|---|---|---|---|
| output current where the HBT's VCE is 1.0 V (uA) | `tail_ua` | 249.97 | 249.06 | none |
| its error against the stated 250 uA (%) | `tail_err_pct` | 0.013 | 0.377 | `tail_current` <= 10 % |
| current change for VCE 0.5 V to 1.2 V, of the current at 1.0 V (%) | `compliance_pct` | 0.941 | 0.845 | `tail_compliance` <= 5 % |
| largest VCE of any HBT of the cell over the VOUT sweep (post script) (V) | `vce_max_v` | 1.4355 | 1.4204 | none |

Printed by the bench and not in the table (crossing times, measures and flags from which the figures above are made): `i05`, `i12`, `inom`.

signoff's verdict on each row (spec/table.md of each run folder): worst value, where, status.

| row | limit | tt | ss |
|---|---|---|---|
| `tail_current` | <= 10 % | 0.01304 % at tt: met | 0.37736 % at ss: met |
| `tail_compliance` | <= 5 % | 0.94108 % at tt: met | 0.84459 % at ss: met |

Area: the bounding box of build/gds/gobi_tail_1.gds (klayout.db; `python3 -m gobi_slice.build gds gobi_tail_1`), 9.6 x 15.12 um = 145.15 um2, 20 sites of 0.48 um.

Static power from VCC: 0. In the extracted netlist that the runs simulate (cells.spice of each run folder), gobi_tail_1's VCC port touches capacitors only.
<!-- end generated: measured -->

Notes:
- **Power.** The tail's 250 uA is drawn through OUT from the cell it sits in, and it is
  counted in that cell's supply current (for example gobi_cs_1's VEE pin current in
  cells/gobi_cs_1/datasheet.md). The power dissipated in the tail itself is
  I x v(OUT) at the cell's tail level; it is not a separate figure here.
- **Largest VCE.** The tail bench's largest VCE comes from the top of its own VOUT sweep
  (1.6 V), above the 1.4 V stretch value. No row bounds it; inside the cells that hold a
  gobi_tail_1 its VCE stays lower (the tables below).
- **ngspice at ss.** The ss run's log holds the kit's r3_cmc warning "V(i1,c) voltage is
  greater than specified by vmax" for the rppd, and once "The temperature limiting
  function received NaN", before the DC sweep converges with gmin stepping. Neither was
  looked into; the figures are those the run printed.

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC, read by `gobi_slice.headroom` from
the raw files of the runs that each table names. The first table is the bench's own
sweep, so its smallest VCE and largest VBC are those of VOUT = 0.3 V, the bottom of the
sweep, not an operating point of a cell. The others are the tail inside the cells that
hold one.

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_tail_1` from `signoff sim signoff/gobi.toml tail --corner tt` and `... --corner ss`; `signoff sim signoff/gobi.toml cs --corner tt` and `... --corner ss`; `signoff sim signoff/gobi.toml rlatch --corner tt` and `... --corner ss`; `signoff sim signoff/gobi.toml tislatch --corner tt` and `... --corner ss`; do not edit down to the end mark -->
In its own bench (benches/tail.sp: VOUT swept 0.3 to 1.6 V; the reference is the diode-connected gobi_tail_1 that gives VB). Run: `signoff sim signoff/gobi.toml tail --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | ss 2.375 V |
|---|---|---|---|
| XQ1, the cell under the VOUT sweep | largest VCE | 1.4355 | 1.4204 |
|  | smallest VCE | 0.1390 | 0.1256 |
|  | largest VBC | +0.682 | +0.655 |
| XQ1 of the reference | largest VCE | 0.8189 | 0.7768 |
|  | smallest VCE | 0.8189 | 0.7767 |
|  | largest VBC | +0.000 | +0.000 |

Worst of the table: largest VCE 1.4355 V (XQ1, the cell under the VOUT sweep, tt 2.5 V; xdut.xq1 at v-sweep=1.6 (plot 1, dc transfer characteristic)); smallest VCE 0.1256 V (XQ1, the cell under the VOUT sweep, ss 2.375 V; xdut.xq1 at v-sweep=0.3 (plot 1, dc transfer characteristic)); largest VBC +0.682 V (XQ1, the cell under the VOUT sweep, tt 2.5 V; xdut.xq1 at v-sweep=0.3 (plot 1, dc transfer characteristic)).

As XT1 in gobi_cs_1 (bench cs). Run: `signoff sim signoff/gobi.toml cs --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| XT1 | largest VCE | 0.7664 | 0.8911 | 0.7005 | 0.8251 | 0.9498 |
|  | smallest VCE | 0.5529 | 0.6776 | 0.4909 | 0.6156 | 0.7403 |
|  | largest VBC | +0.267 | +0.142 | +0.286 | +0.161 | +0.037 |

Worst of the table: largest VCE 0.9498 V (XT1, ss 2.625 V; xdut.xt1_xq1 at v-sweep=0.25 (plot 2, dc transfer characteristic)); smallest VCE 0.4909 V (XT1, ss 2.375 V; xdut.xt1_xq1 at v-sweep=-0.215 (plot 2, dc transfer characteristic)); largest VBC +0.286 V (XT1, ss 2.375 V; xdut.xt1_xq1 at v-sweep=-0.215 (plot 2, dc transfer characteristic)). The cell's other HBTs are in gobi_cs_1's datasheet.

As XT1 in gobi_rlatch_1 (bench rlatch, from 1 ns on). Run: `signoff sim signoff/gobi.toml rlatch --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| XT1 | largest VCE | 0.6687 | 0.7936 | 0.5709 | 0.6956 | 0.8202 |
|  | smallest VCE | 0.5996 | 0.7242 | 0.5097 | 0.6341 | 0.7587 |
|  | largest VBC | +0.220 | +0.096 | +0.268 | +0.144 | +0.019 |

Worst of the table: largest VCE 0.8202 V (XT1, ss 2.625 V; xdut.xt1_xq1 at 1.195e-09 s (plot 3, transient analysis)); smallest VCE 0.5097 V (XT1, ss 2.375 V; xdut.xt1_xq1 at 1.408e-09 s (plot 12, transient analysis)); largest VBC +0.268 V (XT1, ss 2.375 V; xdut.xt1_xq1 at 1.4075e-09 s (plot 2, transient analysis)). The cell's other HBTs are in gobi_rlatch_1's datasheet.

As the three I_2 tails of gobi_tislatch_1 (bench tislatch, from 1 ns on). Run: `signoff sim signoff/gobi.toml tislatch --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| I_2 tails (x10, x16, x19 in the extracted netlist) | largest VCE | 1.2031 | 1.3272 | 1.0804 | 1.2046 | 1.3287 |
|  | smallest VCE | 1.1621 | 1.2862 | 1.0366 | 1.1607 | 1.2847 |
|  | largest VBC | -0.345 | -0.469 | -0.261 | -0.386 | -0.510 |

Worst of the table: largest VCE 1.3287 V (I_2 tails (x10, x16, x19 in the extracted netlist), ss 2.625 V; xdut.x16 at 1.05067e-09 s (plot 11, transient analysis)); smallest VCE 1.0366 V (I_2 tails (x10, x16, x19 in the extracted netlist), ss 2.375 V; xdut.x19 at 1.50667e-09 s (plot 11, transient analysis)); largest VBC -0.261 V (I_2 tails (x10, x16, x19 in the extracted netlist), ss 2.375 V; xdut.x10 at 1.50667e-09 s (plot 11, transient analysis)). The cell's other HBTs are in gobi_tislatch_1's datasheet.
<!-- end generated: headroom -->

**Low end.** At ss 2.375 V, gobi_cs_1 takes its tail's VCE below 0.5 V at the
comparator's trip point (the smallest VCE of XT1 in gobi_cs_1 at ss 2.375 V, in the
table above). The row `tail_compliance` measures from VCE = 0.5 V, so the current of that
last few mV is not characterised by the tail bench. docs/headroom.md follows this case in
the cs bench.

## Against kit cells

The kit's standard-cell library (sg13g2_stdcell) holds no current source or sink, so
there is no kit row for this cell.
