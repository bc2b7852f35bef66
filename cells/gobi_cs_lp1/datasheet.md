# gobi_cs_lp1: low-power current-switch comparator

The comparator of the slice at its current budget of about 200 uA (architecture, Section 1).
It is gobi_cs_1's circuit scaled down in current, so it keeps the same inputs and the same
VCC-referred outputs, and the lp latches see the data levels of their own benches. The parts:
- **Input pair.** Four npn13G2 (Nx = 1) on each side, in common centroid (A B B A A B B A),
  for the offset row (design review R6).
- **Cascodes.** One npn13G2 on each side with its base on VCC (design review R1).
- **Bleeds.** An rhigh with three bends from each cascode emitter to VEE, about 20 uA each.
- **Loads.** rppd w 1 um, l 3.8 um to VCC, about 1.0 kOhm.
- **Tail.** XQT + XRE (npn13G2 and rppd w 1 um, l 4 um) on VB, about 160 uA, drawn in the
  cell as gobi_rlatch_lp1's tail is, because gobi_tail_1's 250 uA alone would exceed the budget.

Logic: OUT = IN. Legal inputs are IN ^ IN_N (differential).

We sized it with short schematic runs of the cs_lp bench at tt and ss (`signoff sim
signoff/gobi.toml cs_lp --schematic --corner tt|ss`). A 3.6 um XRE drew 212 uA at ss, over
the 210 uA row, so XRE went to 4 um. Loads of 3.4 um then gave 148 mV of swing at tt, so
they went to 3.8 um. On the schematic this is 18.6 ps (tt) and 23.1 ps (ss) into one lp latch,
at 204 / 198 uA. Design review R18 had estimated 30.1 ps on the schematic at ss for 160 uA.

## Ports

| port | direction | level |
|---|---|---|
| IN, IN_N | input | ladder taps: common mode about VCC - 0.95 V; driven to vdd - 1.05 V / vdd - 0.85 V (signoff/gobi.toml `levels`) |
| OUT, OUT_N | output | CML, VCC-referred: high VCC less the bleed's I R, low one swing below it (`vhi` .. `vlon` and `out_high_drop_mv` in the table below) |
| VB | bias input | from the stated reference: 250 uA into a diode-connected gobi_tail_1 |
| VB_EF | bias | second bias track, reserved in every row cell; not connected to any device here |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE |
| VEE | supply | 0 V, the substrate |

Stated current: 200 uA in all from VEE, tail and bleeds. The cs_lp bench's `tail_err_pct`
is measured against it, and the row `cs_lp_current` bounds it at 210 uA.

## Measured

The tables between the `generated` marks are written by `python3 -m gobi_slice.datasheet
gobi_cs_lp1`, which `make datasheets` runs from the runs it keeps in build/sim/BENCH.tt and
build/sim/BENCH.ss (`signoff sim signoff/gobi.toml BENCH --corner tt` and `--corner ss`,
on the extracted cell).

Bench cs_lp (benches/cs_lp.sp) drives the inputs as bench cs does. The ladder stand-in is
placed at taps 1 and 15 and stepped from 4 LSB below the trip to 4 LSB above and back with
10 ps edges. A DC sweep over the full scale follows after a `reset`. The load is one lp
latch, an extracted gobi_rlatch_lp1 held transparent, so the outputs drive its data pair
with the Miller capacitance of that pair to Q and Q_N. Each figure is printed once per tap.

The stand-in drives IN and IN_N from ideal sources, so `cs_lp_delay` holds with equal
source resistance on the two inputs. In the planned column each ladder branch is fed at
one end, so at an end tap one input sees nearly the whole branch and the other one
segment, and the delay from the pins grows. At tap 15 (inputs about vdd - 0.87 V) with
167 Ohm on IN and 27 Ohm on IN_N, which a 16 x 10 Ohm branch fed through its follower
gives, a 4 LSB step with 10 ps edges into an extracted gobi_rlatch_lp1 held transparent
misses the row at ss. It still misses with the same resistances at the bench's own
ladder common mode (top less 8 R I), and meets it with 97 Ohm on each input. No bench of
the project runs these cases (signoff/pending, `plan:cs:end_tap_source`).

<!-- generated: measured by `python3 -m gobi_slice.datasheet gobi_cs_lp1` from `signoff sim signoff/gobi.toml cs_lp --corner tt` and `... --corner ss`, build/gds/gobi_cs_lp1.gds; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml cs_lp --corner tt` and `signoff sim signoff/gobi.toml cs_lp --corner ss`, each at the corner's own supply and at the supplies of the rows' `at`. Values in the order the bench prints them.

| figure | name | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V | rows |
|---|---|---|---|---|---|---|---|
| VEE pin current, tail and bleeds, tap 1 / tap 15 (uA) | `tail_ua` | 203.75 / 203.75 | 207.00 / 207.00 | 198.38 / 198.38 | 201.35 / 201.35 | 204.32 / 204.32 | `cs_lp_current` <= 210 uA |
| its error against the stated 200 uA (%) | `tail_err_pct` | 1.874 / 1.874 | 3.498 / 3.498 | 0.811 / 0.811 | 0.674 / 0.674 | 2.160 / 2.160 | `cs_lp_tail` <= 10 % |
| OUT high / OUT low / OUT_N high / OUT_N low, tap 1; then tap 15 (V) | `vhi` `vlo` `vhin` `vlon` | 2.4754 / 2.3118 / 2.4754 / 2.3118; 2.4754 / 2.3118 / 2.4754 / 2.3118 | 2.5988 / 2.4350 / 2.5988 / 2.4350; 2.5988 / 2.4350 / 2.5988 / 2.4350 | 2.3483 / 2.1741 / 2.3484 / 2.1742; 2.3483 / 2.1741 / 2.3484 / 2.1742 | 2.4717 / 2.2973 / 2.4718 / 2.2974; 2.4717 / 2.2973 / 2.4718 / 2.2974 | 2.5950 / 2.4205 / 2.5952 / 2.4206; 2.5950 / 2.4205 / 2.5952 / 2.4206 | none |
| single-ended swing, OUT / OUT_N, tap 1; then tap 15 (mV) | `swing_mv` | 163.59 / 163.59; 163.59 / 163.59 | 163.79 / 163.79; 163.79 / 163.79 | 174.14 / 174.14; 174.14 / 174.14 | 174.33 / 174.33; 174.33 / 174.33 | 174.51 / 174.51; 174.51 / 174.51 | `cs_lp_swing` >= 150 mV |
| high level below VCC, OUT / OUT_N, tap 1; then tap 15 (mV) | `out_high_drop_mv` | 24.63 / 24.57; 24.63 / 24.57 | 26.23 / 26.17; 26.23 / 26.17 | 26.73 / 26.62; 26.73 / 26.62 | 28.34 / 28.23; 28.34 / 28.23 | 29.96 / 29.85; 29.96 / 29.85 | none |
| delay into one lp latch, 50 % of swing: OUT rise, OUT_N fall, OUT fall, OUT_N rise, tap 1; then tap 15 (ps) | `delay_ps` | 23.02 / 22.10 / 21.61 / 23.65; 23.02 / 22.10 / 21.61 / 23.65 | 22.95 / 21.80 / 21.32 / 23.57; 22.95 / 21.80 / 21.32 / 23.57 | 28.52 / 28.49 / 27.88 / 29.28; 28.52 / 28.49 / 27.88 / 29.28 | 28.44 / 28.11 / 27.51 / 29.18; 28.44 / 28.11 / 27.51 / 29.18 | 28.35 / 27.75 / 27.16 / 29.08; 28.35 / 27.75 / 27.16 / 29.08 | `cs_lp_delay` <= 30 ps |
| largest VCE of any HBT of the cell (post script) (V) | `vce_max_v` | 1.0165 | 1.0147 | 0.9955 | 0.9935 | 0.9917 | `cs_lp_vce` <= 1.6 V (at vdd 2.5, 2.625 V); `cs_lp_vce_min_bv` <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) |
| static power, vdd x VEE pin current (the bench has no source on the cell's VCC pin; the inputs' base current is in the VEE pin) (mW) | vdd x `tail_ua` | 0.5094 / 0.5094 | 0.5434 / 0.5434 | 0.4711 / 0.4711 | 0.5034 / 0.5034 | 0.5363 / 0.5363 | none |

Printed by the bench and not in the table (crossing times, measures and flags from which the figures above are made): `tup`, `tdn`, `tupn`, `tdnn`, `vccv`.

signoff's verdict on each row (spec/table.md of each run folder): worst value, where, status.

| row | limit | tt | ss |
|---|---|---|---|
| `cs_lp_swing` | >= 150 mV | 163.59 mV at tt: met | 174.14 mV at ss: met |
| `cs_lp_tail` | <= 10 % | 1.8744 % at tt: met | 0.81055 % at ss: met |
| `cs_lp_current` | <= 210 uA | 203.75 uA at tt: met | 198.38 uA at ss: met |
| `cs_lp_delay` | <= 30 ps | 23.647 ps at tt: met | 29.276 ps at ss: met |
| `cs_lp_vce` | <= 1.6 V (at vdd 2.5, 2.625 V) | 1.0165 V at tt vdd=2.5: met | 0.9935 V at ss vdd=2.5: met |
| `cs_lp_vce_min_bv` | <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) | 1.0165 V at tt vdd=2.5: met (stretch) | 0.9935 V at ss vdd=2.5: met (stretch) |

Area: the bounding box of build/gds/gobi_cs_lp1.gds (klayout.db; `python3 -m gobi_slice.build gds gobi_cs_lp1`), 92.64 x 15.12 um = 1400.72 um2, 193 sites of 0.48 um.
<!-- end generated: measured -->

The static power is vdd times the VEE pin current, since the bench has no source on the
cell's VCC pin. That current also carries the base current of the input pair and of XQT,
which comes from the ladder and from VB.

Hand figures at tt: each load is 3.8 squares of rppd at 260 Ohm/sq (the kit's typical
sheet), about 1.0 kOhm. Each bleed is about 74 kOhm (as gobi_rlatch_lp1's) from a cascode
emitter near VCC - VBE, 1.65 V, so about 22 uA. The tail then carries 204 - 44 = 160 uA,
and the swing is 160 uA x 1.0 kOhm = 160 mV against the 163.6 mV in the table.

## Offset

Bench `cs_lp_offset` (benches/cs_lp_offset.sp) holds the inputs at the middle tap's common
mode and sweeps vin over +-30 mV in 0.25 mV steps. The offset is the vin where v(OUT) =
v(OUT_N), and the load is the transparent lp latch of bench cs_lp. signoff runs it once per
mismatch sample (row `cs_lp_offset`: 30 samples, 3 sigma about the mean).

<!-- generated: offset by `python3 -m gobi_slice.datasheet gobi_cs_lp1` from `signoff sim signoff/gobi.toml cs_lp_offset --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml cs_lp_offset --corner tt` and `signoff sim signoff/gobi.toml cs_lp_offset --corner ss`, one mismatch sample a run (the kit's mismatch models, signoff's fixed seeds).

| figure | tt | ss |
|---|---|---|
| samples | 30 | 30 |
| least offset (mV) | -4.060 | -4.832 |
| greatest offset (mV) | +3.361 | +4.010 |
| mean / sigma of the samples, from signoff's mean - 3 sigma and mean + 3 sigma (spec/values.csv) (mV) | +0.080 / 1.779 | +0.097 / 2.137 |
| signoff's figure for `cs_lp_offset` <= 7.75 mV (3 sigma about the mean; spec/table.md) | 5.4157 mV: met | 6.5088 mV: met |
<!-- end generated: offset -->

Hand figure: gobi_cs_1's page gives 1.83 mV sigma at 27 C from the kit's `qarea` spread of
10 % per instance and four instances a side. The pair here is the same, so the figure holds.
Note that on the schematic the same 30 samples gave a wider spread, 2.4 mV sigma at tt
and 2.9 mV at ss (`signoff sim signoff/gobi.toml cs_lp_offset --schematic --samples 30
--corner tt|ss`). gobi_cs_1's schematic gives 2.5 mV at tt against its extracted 1.7 mV
(`signoff sim signoff/gobi.toml cs_offset --schematic --samples 30 --corner tt`), so the difference lies in how the samples fall on the schematic's
instances and not in this cell. The rows are judged on the extracted netlist.

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC over both taps' transients and DC
sweeps, read by `gobi_slice.headroom` from the runs' raw files.

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_cs_lp1` from `signoff sim signoff/gobi.toml cs_lp --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Bench cs_lp (both taps: transients and DC sweeps). Run: `signoff sim signoff/gobi.toml cs_lp --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| input pair, IN side (x5 .. x8) | largest VCE | 1.0153 | 1.0135 | 0.9943 | 0.9924 | 0.9905 |
|  | smallest VCE | 0.7495 | 0.7493 | 0.7180 | 0.7177 | 0.7174 |
|  | largest VBC | +0.015 | +0.015 | -0.007 | -0.007 | -0.007 |
| input pair, IN_N side (x9 .. x12) | largest VCE | 1.0165 | 1.0147 | 0.9955 | 0.9935 | 0.9917 |
|  | smallest VCE | 0.7495 | 0.7493 | 0.7180 | 0.7177 | 0.7174 |
|  | largest VBC | +0.015 | +0.015 | -0.007 | -0.007 | -0.007 |
| cascode XCA (OUT_N) | largest VCE | 0.7558 | 0.7554 | 0.7001 | 0.6997 | 0.6994 |
|  | smallest VCE | 0.6163 | 0.6148 | 0.5536 | 0.5522 | 0.5508 |
|  | largest VBC | +0.192 | +0.194 | +0.206 | +0.208 | +0.210 |
| cascode XCB (OUT) | largest VCE | 0.7552 | 0.7548 | 0.6997 | 0.6993 | 0.6989 |
|  | smallest VCE | 0.6153 | 0.6138 | 0.5525 | 0.5511 | 0.5498 |
|  | largest VBC | +0.192 | +0.194 | +0.206 | +0.208 | +0.210 |
| tail XQT | largest VCE | 0.7645 | 0.8893 | 0.6982 | 0.8230 | 0.9478 |
|  | smallest VCE | 0.5504 | 0.6752 | 0.4881 | 0.6129 | 0.7376 |
|  | largest VBC | +0.255 | +0.130 | +0.272 | +0.147 | +0.022 |

Worst of the table: largest VCE 1.0165 V (input pair, IN_N side (x9 .. x12), tt 2.5 V; xdut.x9 at 7.0825e-10 s (plot 3, transient analysis)); smallest VCE 0.4881 V (tail XQT, ss 2.375 V; xdut.xqt at v-sweep=0.215 (plot 4, dc transfer characteristic)); largest VBC +0.272 V (tail XQT, ss 2.375 V; xdut.xqt at v-sweep=-0.215 (plot 2, dc transfer characteristic)).
<!-- end generated: headroom -->

## Library views

<!-- generated: liberty by `python3 -m gobi_slice.datasheet gobi_cs_lp1` from `python3 -m gobi_slice.characterise tt|ss` and `python3 -m gobi_slice.build liberty tt|ss` (`make`); do not edit down to the end mark -->
The library's own Liberty files, build/lib/gobi_slice_tt.lib and gobi_slice_ss.lib (`make` writes them from the characteriser's runs on the extracted netlist; lib/ holds the committed copies, which signoff's `rebuilt` holds equal), read by `python3 -m gobi_slice.datasheet`. What they say of timing follows the table.

| figure | tt 2.5 V | ss 2.375 V |
|---|---|---|
| `cell_leakage_power` (static power from VCC, mW) | 0.5092 | 0.4701 |
| input pin capacitance, IN (fF) | 34.99 | 38.26 |
| input pin capacitance, IN_N (fF) | 32.99 | 36.27 |
| input pin capacitance, VB (fF) | 17.64 | 18.09 |
| input pin capacitance, VB_EF (fF) | 13.84 | 13.84 |
| `area` (um2) | 1400.72 | 1400.72 |

Timing at tt 2.5 V (gobi_slice_tt.lib): IN to OUT (IN_N falling as IN rises), combinational, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 21.80 / 24.90; 23.42 / 16.85 | 30.61 / 32.10; 37.07 / 30.34 | 50.23 / 50.19; 71.29 / 66.27 |
| 15 ps | 19.30 / 20.93; 31.12 / 10.27 | 27.40 / 26.69; 41.84 / 24.49 | 46.37 / 44.16; 73.09 / 63.88 |
| 30 ps | 13.80 / 21.98; 43.73 / 8.39 | 23.79 / 26.18; 51.79 / 13.81 | 43.26 / 37.91; 79.19 / 54.46 |

Timing at ss 2.375 V (gobi_slice_ss.lib): IN to OUT (IN_N falling as IN rises), combinational, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 26.23 / 31.10; 28.46 / 20.65 | 36.25 / 39.09; 43.62 / 34.78 | 58.35 / 58.85; 81.41 / 73.88 |
| 15 ps | 24.03 / 27.14; 34.59 / 15.25 | 33.35 / 34.21; 47.06 / 30.10 | 54.85 / 53.46; 83.09 / 71.78 |
| 30 ps | 19.67 / 27.28; 47.34 / 10.06 | 30.57 / 32.06; 57.27 / 19.12 | 51.81 / 47.38; 88.74 / 64.26 |

No clock: gobi_cs_lp1 is combinational (OUT = IN, OUT_N = !IN): it has no clock pin, so no clock-to-output delay, setup, hold or clock rate; the comparison is clocked by the latch it feeds.
<!-- end generated: liberty -->

## Against kit cells

The kit cell with the same function is a buffer (OUT = IN). The comparator's cost is its
static power, which it draws whether it switches or not.

<!-- generated: kit by `python3 -m gobi_slice.datasheet gobi_cs_lp1` from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.lef, `signoff sim signoff/gobi.toml cs_lp --corner tt` and `... --corner ss`, build/gds/gobi_cs_lp1.gds; do not edit down to the end mark -->
The kit's cells from its own Liberty (sg13g2_stdcell_typ_1p20V_25C.lib, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) and LEF (sg13g2_stdcell.lef), read by `python3 -m gobi_slice.datasheet`: area (Liberty `area`, equal to the LEF SIZE), `cell_leakage_power`, and the arc's `cell_rise` / `cell_fall` at the tables' first index point. gobi_cs_lp1: area from its GDS, delay and static power from the runs `signoff sim signoff/gobi.toml cs_lp --corner tt` and `... --corner ss`.

| cell | conditions | area | delay | static power |
|---|---|---|---|---|
| sg13g2_buf_1: buffer, the same function as OUT = IN | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 7.2576 um2 (1.92 x 3.78 um) | A to X: rise 49.7 ps, fall 52.7 ps, at 18.6 ps input slew and 1.0 fF | 110.317 pW (leakage) |
| gobi_cs_lp1 | tt 2.5 V, ss 2.375 V | 1400.72 um2 (92.64 x 15.12 um) | IN to OUT, 50 % of swing, one lp latch as load: 21.6 .. 23.6 ps (tt), 27.9 .. 29.3 ps (ss) | 0.509 mW (tt; the largest printed), 0.471 mW (ss; the largest printed) |

gobi_cs_lp1 / sg13g2_buf_1: area 193.0 x. The kit's figures are at its own supply and are leakage only; a CML cell draws its static power whether it switches or not, and the kit cell's switching energy is not in this table.
<!-- end generated: kit -->
