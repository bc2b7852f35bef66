# gobi_cs_1: current-switch comparator

The comparator of one gobi_slice quantizer slice. Its inputs sit on a ladder tap pair
(tap k of branch P, tap 16 - k of branch N), and it gives VCC-referred CML outputs to a
latch. The parts:
- **Input pair.** Four npn13G2 (Nx = 1) on each side, in common centroid
  (A B B A A B B A), for the offset row (design review R6).
- **Cascodes.** One npn13G2 on each side with its base on VCC. They hold the pair's VCE
  near 1 V at any tap (design review R1; docs/headroom.md).
- **Bleeds.** An rhigh from each cascode emitter to VEE, about 40 uA each.
- **Loads.** rppd to VCC, about 700 Ohm.
- **Tail.** Its own gobi_tail_1 (250 uA) on VB.

Logic: OUT = IN. Legal inputs are IN ^ IN_N (differential).

## Ports

| port | direction | level |
|---|---|---|
| IN, IN_N | input | ladder taps: common mode about VCC - 0.95 V; driven to vdd - 1.05 V / vdd - 0.85 V (signoff/gobi.toml `levels`) |
| OUT, OUT_N | output | CML, VCC-referred: high VCC less the bleed's I R, low one swing below it (`vhi` .. `vlon` and `out_high_drop_mv` in the table below) |
| VB | bias input | from the stated reference: 250 uA into a diode-connected gobi_tail_1 |
| VB_EF | bias | second bias track, reserved in every row cell; not connected to any device here |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE |
| VEE | supply | 0 V, the substrate |

Stated current: 335 uA in all from VEE. That is the tail's 250 uA plus the two bleeds,
the value the cs bench's `tail_err_pct` is measured against.

## Measured

The tables between the `generated` marks are written by `python3 -m gobi_slice.datasheet
gobi_cs_1`, which `make datasheets` runs (datasheets.mk). It reads the runs that each
table names: `signoff sim signoff/gobi.toml BENCH --corner tt` and `--corner ss`, which
`make datasheets` keeps in build/sim/BENCH.tt and build/sim/BENCH.ss. signoff extracts
build/gds/*.gds with Magic for each run and runs the bench in ngspice with one thread, so
the tables are the same on every rebuild of the same GDS; signoff's `rebuilt` check
compares this page with the one just built.

Bench cs (benches/cs.sp): the inputs are the ladder stand-in at taps 1 and 15, stepped
from 4 LSB below the trip to 4 LSB above and back (10 ps edges), then swept over the full
scale in a DC sweep after a `reset`. The load is one latch input (stand-in: two npn13G2
and a 200 uA ideal tail). Each figure is printed once per tap.

The stand-in drives IN and IN_N from ideal sources, so `cs_delay` holds with equal source
resistance on the two inputs. At an end tap of the planned column, where each ladder
branch is fed at one end, the two inputs see unequal resistances and the delay from the
pins grows. At tap 15 with 167 Ohm on IN and 27 Ohm on IN_N (a 16 x 10 Ohm branch fed
through its follower), a 4 LSB step with 10 ps edges into an extracted gobi_rlatch_lp1 or
gobi_rlatch_1 held transparent misses the row at ss; with 97 Ohm on each input it meets
it. No bench of the project runs these cases (signoff/pending, `plan:cs:end_tap_source`).

<!-- generated: measured by `python3 -m gobi_slice.datasheet gobi_cs_1` from `signoff sim signoff/gobi.toml cs --corner tt` and `... --corner ss`, build/gds/gobi_cs_1.gds; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml cs --corner tt` and `signoff sim signoff/gobi.toml cs --corner ss`, each at the corner's own supply and at the supplies of the rows' `at`. Values in the order the bench prints them.

| figure | name | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V | rows |
|---|---|---|---|---|---|---|---|
| VEE pin current, tap 1 / tap 15 (uA) | `tail_ua` | 335.35 / 335.35 | 342.05 / 342.05 | 324.16 / 324.16 | 330.28 / 330.28 | 336.41 / 336.41 | none |
| its error against the stated 335 uA (%) | `tail_err_pct` | 0.105 / 0.105 | 2.104 / 2.104 | 3.237 / 3.237 | 1.408 / 1.408 | 0.422 / 0.422 | `cs_tail` <= 10 % |
| OUT high / OUT low / OUT_N high / OUT_N low, tap 1; then tap 15 (V) | `vhi` `vlo` `vhin` `vlon` | 2.4674 / 2.2993 / 2.4676 / 2.2994; 2.4674 / 2.2993 / 2.4676 / 2.2994 | 2.5903 / 2.4218 / 2.5904 / 2.4219; 2.5903 / 2.4218 / 2.5904 / 2.4219 | 2.3409 / 2.1630 / 2.3411 / 2.1631; 2.3409 / 2.1630 / 2.3411 / 2.1631 | 2.4637 / 2.2855 / 2.4639 / 2.2857; 2.4637 / 2.2855 / 2.4639 / 2.2857 | 2.5865 / 2.4080 / 2.5867 / 2.4082; 2.5865 / 2.4080 / 2.5867 / 2.4082 | none |
| single-ended swing, OUT / OUT_N, tap 1; then tap 15 (mV) | `swing_mv` | 168.15 / 168.16; 168.15 / 168.16 | 168.46 / 168.46; 168.46 / 168.46 | 177.92 / 177.92; 177.92 / 177.92 | 178.22 / 178.22; 178.22 / 178.22 | 178.51 / 178.51; 178.51 / 178.51 | `cs_swing` >= 150 mV |
| high level below VCC, OUT / OUT_N, tap 1; then tap 15 (mV) | `out_high_drop_mv` | 32.55 / 32.44; 32.55 / 32.44 | 34.73 / 34.62; 34.73 / 34.62 | 34.11 / 33.93; 34.11 / 33.93 | 36.29 / 36.12; 36.29 / 36.12 | 38.48 / 38.30; 38.48 / 38.30 | `cs_out_level` <= 50 mV |
| delay, 50 % of swing: OUT rise, OUT_N fall, OUT fall, OUT_N rise, tap 1; then tap 15 (ps) | `delay_ps` | 14.57 / 12.81 / 12.49 / 14.77; 14.57 / 12.81 / 12.49 / 14.77 | 14.49 / 12.63 / 12.32 / 14.68; 14.49 / 12.63 / 12.32 / 14.68 | 18.24 / 16.77 / 16.37 / 18.52; 18.24 / 16.77 / 16.37 / 18.52 | 18.15 / 16.53 / 16.13 / 18.42; 18.15 / 16.53 / 16.13 / 18.42 | 18.06 / 16.30 / 15.91 / 18.32; 18.06 / 16.30 / 15.91 / 18.32 | `cs_delay` <= 20 ps |
| largest VCE of any HBT of the cell (post script) (V) | `vce_max_v` | 1.0106 | 1.0087 | 0.9879 | 0.9858 | 0.9837 | `cs_vce` <= 1.6 V (at vdd 2.5, 2.625 V); `cs_vce_min_bv` <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) |
| static power, vdd x VEE pin current (the bench has no source on the cell's VCC pin; the inputs' base current is in the VEE pin) (mW) | vdd x `tail_ua` | 0.8384 / 0.8384 | 0.8979 / 0.8979 | 0.7699 / 0.7699 | 0.8257 / 0.8257 | 0.8831 / 0.8831 | none |

Printed by the bench and not in the table (crossing times, measures and flags from which the figures above are made): `tup`, `tdn`, `tupn`, `tdnn`, `vccv`.

signoff's verdict on each row (spec/table.md of each run folder): worst value, where, status.

| row | limit | tt | ss |
|---|---|---|---|
| `cs_swing` | >= 150 mV | 168.15 mV at tt: met | 177.92 mV at ss: met |
| `cs_tail` | <= 10 % | 0.10451 % at tt: met | 3.2372 % at ss: met |
| `cs_delay` | <= 20 ps | 14.767 ps at tt: met | 18.517 ps at ss: met |
| `cs_vce` | <= 1.6 V (at vdd 2.5, 2.625 V) | 1.0106 V at tt vdd=2.5: met | 0.9858 V at ss vdd=2.5: met |
| `cs_vce_min_bv` | <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) | 1.0106 V at tt vdd=2.5: met (stretch) | 0.9858 V at ss vdd=2.5: met (stretch) |
| `cs_out_level` | <= 50 mV | 32.552 mV at tt: met | 34.112 mV at ss: met |

Area: the bounding box of build/gds/gobi_cs_1.gds (klayout.db; `python3 -m gobi_slice.build gds gobi_cs_1`), 90.24 x 15.12 um = 1364.43 um2, 188 sites of 0.48 um.
<!-- end generated: measured -->

Notes:
- **Supply current.** The bench has no source on the cell's VCC pin, so the static power
  above is vdd times the VEE pin current. That current also carries the base current of
  the input pair and of XT1, which comes from the ladder and from VB, not from VCC. A
  scratch run of 2026-12-22 with the cell's VCC through a 0 V source put the difference
  at 0.4 uA at tt and 0.9 uA at ss; that run is not kept and cannot be repeated from the
  repository.
- **VCE at 2.625 V.** benches/cs.sp resets the circuit before each DC sweep. Without the
  reset the sweep that follows the transient settled into a state that is not the
  circuit's (docs/headroom.md); the figures here are read with the reset.

## Offset

Bench `cs_offset` (benches/cs_offset.sp): the inputs at the middle tap's common mode, a
DC sweep of vin over +-30 mV in 0.25 mV steps, the offset where v(OUT) = v(OUT_N); signoff
runs it once per mismatch sample (row `cs_offset`: 30 samples, 3 sigma about the mean).

<!-- generated: offset by `python3 -m gobi_slice.datasheet gobi_cs_1` from `signoff sim signoff/gobi.toml cs_offset --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml cs_offset --corner tt` and `signoff sim signoff/gobi.toml cs_offset --corner ss`, one mismatch sample a run (the kit's mismatch models, signoff's fixed seeds).

| figure | tt | ss |
|---|---|---|
| samples | 30 | 30 |
| least offset (mV) | -3.338 | -4.101 |
| greatest offset (mV) | +3.773 | +4.553 |
| mean / sigma of the samples, from signoff's mean - 3 sigma and mean + 3 sigma (spec/values.csv) (mV) | +0.102 / 1.710 | +0.121 / 2.067 |
| signoff's figure for `cs_offset` <= 7.75 mV (3 sigma about the mean; spec/table.md) | 5.2319 mV: met | 6.3224 mV: met |
<!-- end generated: offset -->

The 3 sigma figure shows the row met at signoff's 30 seeds, not its margin. Thirty samples
fix sigma only to about 13 % (1 / sqrt(2 x 29)), and another set of 30 seeds puts gobi_cs_1
over the row at ss.

With no mismatch (`signoff sim signoff/gobi.toml cs_offset --corner tt --samples 0`) the
offset is a few nV, since the drawn cell is symmetric up to its wiring (4.6 nV in a run of
2026-12-22; that figure is not in the generated tables).

Hand figure: the kit's npn13G2 carries `qarea = agauss(1, 0.1, 1)` per instance
(sg13g2_hbt_mod_mismatch.lib), so each instance's IC varies by about 10 % (1 sigma);
four in parallel a side give 5 %, the difference of two sides 7.1 %, and VT x 0.071 =
1.83 mV sigma at 27 C, to set against the tt sigma in the table above. The hand figure
leaves out the load and bleed resistors' mismatch and the pair's emitter resistance.

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC over both taps' transients and DC
sweeps, read by `gobi_slice.headroom` from the runs' raw files. The bench writes no
operating point to its raw file, so this page has no table of node levels;
docs/headroom.md has the levels of the cs bench.

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_cs_1` from `signoff sim signoff/gobi.toml cs --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Bench cs (both taps: transients and DC sweeps). Run: `signoff sim signoff/gobi.toml cs --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| input pair, IN side (x5 .. x8) | largest VCE | 1.0090 | 1.0071 | 0.9865 | 0.9843 | 0.9823 |
|  | smallest VCE | 0.7458 | 0.7454 | 0.7136 | 0.7132 | 0.7127 |
|  | largest VBC | +0.031 | +0.031 | +0.012 | +0.012 | +0.013 |
| input pair, IN_N side (x9 .. x12) | largest VCE | 1.0106 | 1.0087 | 0.9879 | 0.9858 | 0.9837 |
|  | smallest VCE | 0.7458 | 0.7454 | 0.7136 | 0.7132 | 0.7127 |
|  | largest VBC | +0.031 | +0.031 | +0.012 | +0.012 | +0.013 |
| cascode XCA (OUT_N) | largest VCE | 0.7666 | 0.7660 | 0.7137 | 0.7132 | 0.7125 |
|  | smallest VCE | 0.6211 | 0.6191 | 0.5659 | 0.5640 | 0.5620 |
|  | largest VBC | +0.203 | +0.205 | +0.216 | +0.219 | +0.221 |
| cascode XCB (OUT) | largest VCE | 0.7653 | 0.7646 | 0.7125 | 0.7119 | 0.7113 |
|  | smallest VCE | 0.6197 | 0.6177 | 0.5646 | 0.5627 | 0.5607 |
|  | largest VBC | +0.203 | +0.206 | +0.216 | +0.219 | +0.221 |
| tail XT1 | largest VCE | 0.7664 | 0.8911 | 0.7005 | 0.8251 | 0.9498 |
|  | smallest VCE | 0.5529 | 0.6776 | 0.4909 | 0.6156 | 0.7403 |
|  | largest VBC | +0.267 | +0.142 | +0.286 | +0.161 | +0.037 |

Worst of the table: largest VCE 1.0106 V (input pair, IN_N side (x9 .. x12), tt 2.5 V; xdut.x9 at 7.0725e-10 s (plot 3, transient analysis)); smallest VCE 0.4909 V (tail XT1, ss 2.375 V; xdut.xt1_xq1 at v-sweep=-0.215 (plot 2, dc transfer characteristic)); largest VBC +0.286 V (tail XT1, ss 2.375 V; xdut.xt1_xq1 at v-sweep=-0.215 (plot 2, dc transfer characteristic)).
<!-- end generated: headroom -->

## Library views

<!-- generated: liberty by `python3 -m gobi_slice.datasheet gobi_cs_1` from `python3 -m gobi_slice.characterise tt|ss` and `python3 -m gobi_slice.build liberty tt|ss` (`make`); do not edit down to the end mark -->
The library's own Liberty files, build/lib/gobi_slice_tt.lib and gobi_slice_ss.lib (`make` writes them from the characteriser's runs on the extracted netlist; lib/ holds the committed copies, which signoff's `rebuilt` holds equal), read by `python3 -m gobi_slice.datasheet`. What they say of timing follows the table.

| figure | tt 2.5 V | ss 2.375 V |
|---|---|---|
| `cell_leakage_power` (static power from VCC, mW) | 0.8378 | 0.7669 |
| input pin capacitance, IN (fF) | 35.06 | 38.36 |
| input pin capacitance, IN_N (fF) | 33.08 | 36.39 |
| input pin capacitance, VB (fF) | 17.48 | 17.98 |
| input pin capacitance, VB_EF (fF) | 13.48 | 13.48 |
| `area` (um2) | 1364.43 | 1364.43 |

Timing at tt 2.5 V (gobi_slice_tt.lib): IN to OUT (IN_N falling as IN rises), combinational, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 13.97 / 15.06; 15.22 / 9.66 | 19.57 / 19.67; 23.97 / 19.04 | 32.29 / 31.73; 46.46 / 43.52 |
| 15 ps | 10.66 / 14.00; 23.83 / 4.87 | 16.94 / 16.70; 29.99 / 10.53 | 29.25 / 26.23; 49.29 / 38.78 |
| 30 ps | 9.55 / 14.83; 36.42 / 7.82 | 15.25 / 18.32; 40.08 / 11.25 | 28.34 / 25.98; 54.92 / 30.06 |

Timing at ss 2.375 V (gobi_slice_ss.lib): IN to OUT (IN_N falling as IN rises), combinational, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 17.01 / 19.15; 18.30 / 12.27 | 23.40 / 24.32; 28.03 / 21.87 | 37.70 / 37.38; 52.68 / 48.26 |
| 15 ps | 14.85 / 17.39; 26.09 / 6.93 | 21.06 / 21.06; 33.39 / 14.91 | 34.89 / 32.48; 54.99 / 44.47 |
| 30 ps | 12.37 / 18.79; 38.91 / 9.05 | 19.18 / 22.56; 43.42 / 12.42 | 33.83 / 30.75; 61.16 / 36.02 |

No clock: gobi_cs_1 is combinational (OUT = IN, OUT_N = !IN): it has no clock pin, so no clock-to-output delay, setup, hold or clock rate; the comparison is clocked by the latch it feeds.
<!-- end generated: liberty -->

## Against kit cells

The kit cell with the same function is a buffer (OUT = IN). The comparator's cost is its
static power, which it draws whether it switches or not. The kit's latch, which a CMOS
quantizer would use to sample, is on the latches' pages (cells/gobi_rlatch_1/datasheet.md,
cells/gobi_tislatch_1/datasheet.md).

<!-- generated: kit by `python3 -m gobi_slice.datasheet gobi_cs_1` from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.lef, `signoff sim signoff/gobi.toml cs --corner tt` and `... --corner ss`, build/gds/gobi_cs_1.gds; do not edit down to the end mark -->
The kit's cells from its own Liberty (sg13g2_stdcell_typ_1p20V_25C.lib, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) and LEF (sg13g2_stdcell.lef), read by `python3 -m gobi_slice.datasheet`: area (Liberty `area`, equal to the LEF SIZE), `cell_leakage_power`, and the arc's `cell_rise` / `cell_fall` at the tables' first index point. gobi_cs_1: area from its GDS, delay and static power from the runs `signoff sim signoff/gobi.toml cs --corner tt` and `... --corner ss`.

| cell | conditions | area | delay | static power |
|---|---|---|---|---|
| sg13g2_buf_1: buffer, the same function as OUT = IN | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 7.2576 um2 (1.92 x 3.78 um) | A to X: rise 49.7 ps, fall 52.7 ps, at 18.6 ps input slew and 1.0 fF | 110.317 pW (leakage) |
| gobi_cs_1 | tt 2.5 V, ss 2.375 V | 1364.43 um2 (90.24 x 15.12 um) | IN to OUT, 50 % of swing: 12.5 .. 14.8 ps (tt), 16.4 .. 18.5 ps (ss) | 0.838 mW (tt; the largest printed), 0.770 mW (ss; the largest printed) |

gobi_cs_1 / sg13g2_buf_1: area 188.0 x. The kit's figures are at its own supply and are leakage only; a CML cell draws its static power whether it switches or not, and the kit cell's switching energy is not in this table.
<!-- end generated: kit -->
