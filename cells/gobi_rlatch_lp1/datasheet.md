# gobi_rlatch_lp1: low-power R-latch

The R-latch of the slice's low-power family: gobi_rlatch_1's circuit (*A 4 bit 10 GS/s
Flash ADC frontend in SiGe technology with very low power consumption*, Ritter and
Möller, Section III.A, Fig. 6) at about 250 uA in all, for the master-slave pair and the
latch study. The parts (schematic `gobi_rlatch_lp1.spice`):

| part | devices | value |
|---|---|---|
| tracking current switch | XQ3 / XQ4, bases on D / D_N, collectors on Q_N / Q | npn13G2 Nx = 1 |
| latching current switch | XQ5 / XQ6, cross-coupled (XQ5 base Q, collector Q_N) | npn13G2 Nx = 1 |
| clock current switch | XQ1 / XQ2, bases on CK / CK_N, one VBE down | npn13G2 Nx = 1 |
| loads | XR1 (Q), XR2 (Q_N) to VCC | rppd w 1 um, l 3.0 um, 838 Ohm at tt by the kit's formula |
| bleeds | XB1 (td) and XB2 (tl) to VEE | rhigh w 0.5 um, l 5.7 um, b = 3, about 74 kOhm and 20 uA each |
| tail | XQT + XRE, base on VB | npn13G2 Nx = 1 + rppd w 1 um, l 2.9 um, about 200 uA |

The tail is drawn inside the cell rather than as a gobi_tail_1 instance, because
gobi_tail_1's 250 uA alone would fill the 260 uA row. We kept the bleeds of gobi_rlatch_1
(its datasheet says why they cut clock-to-Q) but at half the current, and lengthened the
loads from 2.8 um to 3.0 um so that the held swing stays near 175 mV at tt on a smaller
tail. The sizes came from a schematic sweep of load and tail length at tt and ss
(scratch decks, not kept); the tables below are the extracted cell's.

Logic: transparent while CK is high (Q follows D, Q_N = !Q), holds while CK is low.
Legal inputs: CK ^ CK_N and D ^ D_N. Recipe: FUNCTIONS = {Q: IQ, Q_N: IQN},
LATCH = {enable CK, data_in D, state IQ IQN}.

## Ports

| port | direction | level |
|---|---|---|
| D, D_N | input | the comparator's outputs (high vdd - 0.03, low vdd - 0.20), or a latch's own outputs |
| CK, CK_N | input (clock) | the benches' stated clock, low vdd - 1.10 V and high vdd - 0.85 V with 10 ps edges; gobi_ckbuf_1 gives the levels and edges of its own datasheet |
| Q, Q_N | output | CML, VCC-referred: held high about VCC - 0.02 V, held low VCC - 0.19 V (tt) to VCC - 0.21 V (ss) |
| VB | bias input | 250 uA into a diode-connected gobi_tail_1 (the stated reference) |
| VB_EF | bias | second bias track, reserved in every row cell, not connected here |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE |
| VEE | supply | 0 V, the substrate |

**Stated current: 250 uA** from VEE, tail and bleeds; the row `rlatch_lp_current` bounds
it at 260 uA, and `tail_err_pct` is taken against 250 uA.

## Measured

The tables between the `generated` marks are written by `python3 -m gobi_slice.datasheet
gobi_rlatch_lp1` (`make datasheets`) from the runs that each table names, which `make
datasheets` keeps in build/sim/rlatch_lp.tt and build/sim/rlatch_lp.ss. signoff's
`rebuilt` check compares this page with the one just built.

The bench is benches/rlatch_lp.sp on the shared latch control block,
benches/latch_control.inc, which every latch bench includes. Its load is the next latch's
data pair as a bare pair: two npn13G2 (Nx = 1) on Q / Q_N into an ideal 250 uA sink, which
loads Q less than a drawn latch's D pins. Pass 1 drives data
at the comparator's levels, pass 2 at the levels the latch held in pass 1. `clk_q_ps` is
the later of Q and Q_N to reach 50 % of its own swing on the edge; `clk_q_diff_ps`, the
crossing of Q - Q_N, is printed beside it and binds nothing (design review R15).

<!-- generated: measured by `python3 -m gobi_slice.datasheet gobi_rlatch_lp1` from `signoff sim signoff/gobi.toml rlatch_lp --corner tt` and `... --corner ss`, build/gds/gobi_rlatch_lp1.gds; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml rlatch_lp --corner tt` and `signoff sim signoff/gobi.toml rlatch_lp --corner ss`, each at the corner's own supply and at the supplies of the rows' `at`. Values in the order the bench prints them.

| figure | name | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V | rows |
|---|---|---|---|---|---|---|---|
| VEE pin current (op, CK high, D high), pass 1 / pass 2 (uA) | `tail_ua` | 249.53 / 249.67 | 252.89 / 253.01 | 244.06 / 244.18 | 247.13 / 247.24 | 250.20 / 250.29 | `rlatch_lp_current` <= 260 uA |
| its error against the stated 250 uA (%) | `tail_err_pct` | 0.188 / 0.133 | 1.156 / 1.205 | 2.375 / 2.326 | 1.148 / 1.105 | 0.080 / 0.118 | `rlatch_lp_tail` <= 10 % |
| static power, v(VCC) x VCC pin current (op), pass 1 / pass 2 (mW) | `power_mw` | 0.6226 / 0.6229 | 0.6625 / 0.6629 | 0.5767 / 0.5770 | 0.6147 / 0.6150 | 0.6535 / 0.6538 | none |
| Q high / Q low / Q_N high / Q_N low held against D, pass 1; then pass 2 (V) | `vhi` `vlo` `vhin` `vlon` | 2.4812 / 2.3091 / 2.4812 / 2.3090; 2.4811 / 2.3091 / 2.4811 / 2.3090 | 2.6049 / 2.4327 / 2.6049 / 2.4326; 2.6048 / 2.4327 / 2.6048 / 2.4326 | 2.3554 / 2.1695 / 2.3554 / 2.1694; 2.3553 / 2.1696 / 2.3553 / 2.1695 | 2.4791 / 2.2931 / 2.4791 / 2.2931; 2.4790 / 2.2932 / 2.4790 / 2.2931 | 2.6029 / 2.4167 / 2.6029 / 2.4167; 2.6027 / 2.4168 / 2.6027 / 2.4167 | none |
| single-ended held swing, Q / Q_N, pass 1; then pass 2 (mV) | `swing_mv` | 172.12 / 172.21; 172.00 / 172.08 | 172.23 / 172.27; 172.12 / 172.16 | 185.91 / 186.00; 185.73 / 185.82 | 186.02 / 186.08; 185.84 / 185.90 | 186.13 / 186.15; 185.96 / 185.99 | `rlatch_lp_swing` >= 150 mV |
| Q - Q_N after 2 ns holding 1 / holding 0, pass 1; then pass 2 (V) | `hold1` `hold0` | 0.1722 / -0.1721; 0.1721 / -0.1720 | 0.1723 / -0.1722; 0.1722 / -0.1721 | 0.1860 / -0.1859; 0.1858 / -0.1857 | 0.1861 / -0.1860; 0.1859 / -0.1858 | 0.1862 / -0.1861; 0.1860 / -0.1859 | none |
| clock to the later output at 50 % of its own swing, opening with D low / D high, pass 1; then pass 2 (ps) | `clk_q_ps` | 20.61 / 20.68; 20.61 / 20.67 | 20.59 / 20.66; 20.59 / 20.65 | 25.84 / 25.91; 25.81 / 25.88 | 25.81 / 25.88; 25.78 / 25.85 | 25.78 / 25.85; 25.76 / 25.82 | `rlatch_lp_clk_q` <= 30 ps |
| clock to Q - Q_N = 0, opening with D low / D high, pass 1; then pass 2 (ps) | `clk_q_diff_ps` | 17.99 / 17.96; 17.96 / 17.93 | 17.84 / 17.81; 17.81 / 17.78 | 23.36 / 23.32; 23.25 / 23.22 | 23.16 / 23.13; 23.06 / 23.03 | 22.98 / 22.95; 22.88 / 22.85 | none |
| highest clock rate of the list (2.5 GHz steps) up to which every rate stores the PRBS4 pattern, pass 1 / pass 2 (GHz) | `fmax_ghz` | 17.5 / 17.5 | 17.5 / 17.5 | 15.0 / 15.0 | 15.0 / 15.0 | 15.0 / 15.0 | `rlatch_lp_fmax` >= 10 GHz; `rlatch_lp_fmax_stretch` >= 20 GHz (stretch) |
| largest VCE of any HBT of the cell (post script) (V) | `vce_max_v` | 0.9998 | 0.9980 | 1.0094 | 1.0073 | 1.0053 | `rlatch_lp_vce` <= 1.6 V (at vdd 2.5, 2.625 V); `rlatch_lp_vce_min_bv` <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) |

Printed by the bench and not in the table (crossing times, measures and flags from which the figures above are made): `fmax_step_ghz`, `holdok`, `tck`, `qa`, `qb`, `qna`, `qnb`, `tq`, `tqn`, `tdq`, `dk`, `qk`.

signoff's verdict on each row (spec/table.md of each run folder): worst value, where, status.

| row | limit | tt | ss |
|---|---|---|---|
| `rlatch_lp_swing` | >= 150 mV | 172 mV at tt: met | 185.73 mV at ss: met |
| `rlatch_lp_tail` | <= 10 % | 0.18811 % at tt: met | 2.3754 % at ss: met |
| `rlatch_lp_current` | <= 260 uA | 249.67 uA at tt: met | 244.18 uA at ss: met |
| `rlatch_lp_clk_q` | <= 30 ps | 20.677 ps at tt: met | 25.908 ps at ss: met |
| `rlatch_lp_fmax` | >= 10 GHz | 17.5 GHz at tt: met | 15 GHz at ss: met |
| `rlatch_lp_fmax_stretch` | >= 20 GHz (stretch) | 17.5 GHz at tt: missed (stretch) | 15 GHz at ss: missed (stretch) |
| `rlatch_lp_vce` | <= 1.6 V (at vdd 2.5, 2.625 V) | 0.9998 V at tt vdd=2.5: met | 1.0073 V at ss vdd=2.5: met |
| `rlatch_lp_vce_min_bv` | <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) | 0.9998 V at tt vdd=2.5: met (stretch) | 1.0073 V at ss vdd=2.5: met (stretch) |

Area: the bounding box of build/gds/gobi_rlatch_lp1.gds (klayout.db; `python3 -m gobi_slice.build gds gobi_rlatch_lp1`), 56.16 x 15.12 um = 849.14 um2, 117 sites of 0.48 um.
<!-- end generated: measured -->

The rate search below gives, for each rate, the least signed Q - Q_N at the sample
points 5 % of a period before each opening edge, over 15 cycles of the PRBS4 pattern.

<!-- generated: search by `python3 -m gobi_slice.datasheet gobi_rlatch_lp1` from `signoff sim signoff/gobi.toml rlatch_lp --corner tt` and `... --corner ss`; do not edit down to the end mark -->
The rate search of bench rlatch_lp (run.log, lines `* fmax search`): the least signed Q - Q_N at the sample points, in mV, comparator levels / own levels; "not run" where the search had stopped. Run: `signoff sim signoff/gobi.toml rlatch_lp --corner tt` and `... --corner ss`.

| rate (GHz) | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| 2.5 | 171 / 171 | 172 / 172 | 185 / 185 | 185 / 185 | 186 / 186 |
| 5 | 174 / 173 | 174 / 174 | 191 / 191 | 191 / 191 | 192 / 192 |
| 7.5 | 180 / 180 | 181 / 181 | 199 / 199 | 200 / 200 | 201 / 201 |
| 10 | 187 / 187 | 188 / 188 | 201 / 202 | 202 / 203 | 203 / 205 |
| 12.5 | 188 / 188 | 189 / 190 | 189 / 191 | 191 / 193 | 193 / 195 |
| 15 | 181 / 181 | 183 / 183 | 165 / 168 | 168 / 170 | 170 / 172 |
| 17.5 | 166 / 166 | 168 / 168 | 132 / 135 | 135 / 137 | 137 / 139 |
| 20 | 144 / 145 | 147 / 147 | not run / not run | not run / not run | not run / not run |
<!-- end generated: search -->

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC = v(b) - v(c) over the operating
points and every transient from 1 ns on, read by `gobi_slice.headroom` from the runs' raw
files; a pair gives the worse of its two devices.

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_rlatch_lp1` from `signoff sim signoff/gobi.toml rlatch_lp --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Bench rlatch_lp, both passes: operating points, and every transient from 1 ns on (after the power-up of the hold test). Run: `signoff sim signoff/gobi.toml rlatch_lp --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| XQ3 / XQ4 (tracking) | largest VCE | 0.8653 | 0.8660 | 0.8171 | 0.8177 | 0.8184 |
|  | smallest VCE | 0.5437 | 0.5434 | 0.4725 | 0.4725 | 0.4723 |
|  | largest VBC | +0.202 | +0.203 | +0.214 | +0.216 | +0.217 |
| XQ5 / XQ6 (latching) | largest VCE | 0.8286 | 0.8290 | 0.7857 | 0.7861 | 0.7866 |
|  | smallest VCE | 0.5252 | 0.5244 | 0.4504 | 0.4500 | 0.4495 |
|  | largest VBC | +0.232 | +0.234 | +0.249 | +0.251 | +0.254 |
| XQ1 / XQ2 (clock) | largest VCE | 0.9998 | 0.9980 | 1.0094 | 1.0073 | 1.0053 |
|  | smallest VCE | 0.7844 | 0.7832 | 0.7766 | 0.7752 | 0.7739 |
|  | largest VBC | +0.031 | +0.032 | -0.005 | -0.004 | -0.002 |
| XQT (tail) | largest VCE | 0.6684 | 0.7931 | 0.5707 | 0.6954 | 0.8201 |
|  | smallest VCE | 0.6058 | 0.7304 | 0.5153 | 0.6398 | 0.7645 |
|  | largest VBC | +0.208 | +0.083 | +0.255 | +0.130 | +0.005 |

Worst of the table: largest VCE 1.0094 V (XQ1 / XQ2 (clock), ss 2.375 V; xdut.xq2 at 1.40736e-09 s (plot 11, transient analysis)); smallest VCE 0.4495 V (XQ5 / XQ6 (latching), ss 2.625 V; xdut.xq6 at 1.02971e-09 s (plot 18, transient analysis)); largest VBC +0.255 V (XQT (tail), ss 2.375 V; xdut.xqt at 1.40836e-09 s (plot 11, transient analysis)).
<!-- end generated: headroom -->

Levels at the bench's operating points (pass 1 and pass 2; CK high, D high):

<!-- generated: levels by `python3 -m gobi_slice.datasheet gobi_rlatch_lp1` from `signoff sim signoff/gobi.toml rlatch_lp --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Levels at the operating point(s) of bench rlatch_lp (pass 1 / pass 2 (CK high, D high)), in V. Run: `signoff sim signoff/gobi.toml rlatch_lp --corner tt` and `... --corner ss`.

| node | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| Q (`q`) | 2.4993 / 2.4993 | 2.6243 / 2.6243 | 2.3729 / 2.3734 | 2.4979 / 2.4984 | 2.6228 / 2.6234 |
| Q_N (`qn`) | 2.2913 / 2.2912 | 2.4135 / 2.4134 | 2.1529 / 2.1523 | 2.2751 / 2.2744 | 2.3973 / 2.3966 |
| D (`d`) | 2.4700 / 2.4812 | 2.5950 / 2.6049 | 2.3450 / 2.3554 | 2.4700 / 2.4792 | 2.5950 / 2.6029 |
| td (tracking emitters) (`xdut.td`) | 1.6539 / 1.6650 | 1.7786 / 1.7885 | 1.5725 / 1.5828 | 1.6972 / 1.7062 | 1.8219 / 1.8296 |
| tl (latching emitters) (`xdut.tl`) | 1.7518 / 1.7518 | 1.8749 / 1.8750 | 1.6864 / 1.6869 | 1.8091 / 1.8096 | 1.9320 / 1.9325 |
| CK (`ck`) | 1.6500 / 1.6500 | 1.7750 / 1.7750 | 1.5250 / 1.5250 | 1.6500 / 1.6500 | 1.7750 / 1.7750 |
| tail (clock emitters) (`xdut.tail`) | 0.8373 / 0.8374 | 0.9623 / 0.9623 | 0.7560 / 0.7560 | 0.8809 / 0.8810 | 1.0059 / 1.0059 |
| VB (`vb`) | 0.9820 / 0.9820 | 0.9820 / 0.9820 | 0.9550 / 0.9550 | 0.9550 / 0.9550 | 0.9550 / 0.9550 |
| XQT emitter (`xdut.et`) | 0.1690 / 0.1690 | 0.1692 / 0.1692 | 0.1853 / 0.1853 | 0.1855 / 0.1855 | 0.1858 / 0.1858 |
<!-- end generated: levels -->

## Layout

Recipe: cells/gobi_rlatch_lp1/layout.py. The row is XQT with XRE and XB1 above it, then
XQ1 XQ3 XQ5 | XQ6 XQ4 XQ2 and XB2, mirrored about the axis between XQ5 and XQ6. Each
load lies across the top of the row between the two collectors of its output, so the
output bars are about 10 um long against gobi_rlatch_1's 23 to 25 um. Extracted by
`signoff extract signoff/gobi.toml gobi_rlatch_lp1`: 4.6 fF of wiring on Q and 4.3 fF on
Q_N (gobi_rlatch_1: 7.0 and 6.7 fF). The tail's transistor and resistor are drawn by
gobi_tail_1's `draw()` under this cell's device names.

## Not run

- Mismatch: no row asks for it.
- The planted faults of design review R7 are in gobi_rlatch_1, whose recipe this cell's
  follows; none is planted in this cell.

## Library views

The Liberty's clock-to-output tables load both outputs with a capacitor (5 to 40 fF) and
time from the clock's 50 % to each output's 50 % of its settled swing, as signoff's arcs
check does, so they are not the bench's `clk_q_ps`.

The CK -> Q, setup and hold tables drive CK_N as the complement of CK on the same ramp
and take every time from CK's 50 %, where the pair crosses. gobi_ckbuf_1's falling output
is its slower edge, so on that clock the CK - CK_N crossing comes after CK's 50 % at the
opening edge (CK rising) and before it at the closing edge (CK falling). CK -> Q is then
longer than the tables give, and the latch closes earlier than its setup and hold tables
take it to, so the tables do not hold for that clock.

<!-- generated: liberty by `python3 -m gobi_slice.datasheet gobi_rlatch_lp1` from `python3 -m gobi_slice.characterise tt|ss` and `python3 -m gobi_slice.build liberty tt|ss` (`make`); do not edit down to the end mark -->
The library's own Liberty files, build/lib/gobi_slice_tt.lib and gobi_slice_ss.lib (`make` writes them from the characteriser's runs on the extracted netlist; lib/ holds the committed copies, which signoff's `rebuilt` holds equal), read by `python3 -m gobi_slice.datasheet`. What they say of timing follows the table.

| figure | tt 2.5 V | ss 2.375 V |
|---|---|---|
| `cell_leakage_power` (static power from VCC, mW) | 0.6220 | 0.5757 |
| input pin capacitance, D (fF) | 8.06 | 9.22 |
| input pin capacitance, D_N (fF) | 8.11 | 9.27 |
| input pin capacitance, CK (fF) | 6.17 | 7.03 |
| input pin capacitance, CK_N (fF) | 6.17 | 7.03 |
| input pin capacitance, VB (fF) | 12.25 | 12.78 |
| input pin capacitance, VB_EF (fF) | 8.09 | 8.09 |
| `area` (um2) | 849.14 | 849.14 |

Timing at tt 2.5 V (gobi_slice_tt.lib): CK to Q at the opening edge (CK rising, CK_N falling), rising_edge, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 19.29 / 21.70; 32.39 / 27.41 | 25.38 / 28.51; 43.12 / 39.59 | 41.07 / 44.99; 71.72 / 69.52 |
| 15 ps | 18.45 / 16.85; 35.57 / 21.75 | 23.55 / 23.53; 45.25 / 35.33 | 38.54 / 40.92; 72.03 / 67.76 |
| 30 ps | 18.08 / 19.02; 39.82 / 15.52 | 23.92 / 23.84; 47.18 / 29.18 | 38.53 / 38.31; 72.90 / 62.89 |

Setup and hold at tt of D against CK falling (the closing edge; `setup_falling`, `hold_falling`), in ps, by the clock's transition:

| constraint | 5 ps | 15 ps | 30 ps |
|---|---|---|---|
| setup, D rising (`rise_constraint`) | 9.50 | 9.50 | 7.50 |
| setup, D falling (`fall_constraint`) | 9.50 | 9.50 | 7.50 |
| hold, D rising (`rise_constraint`) | -0.50 | 1.00 | 1.50 |
| hold, D falling (`fall_constraint`) | -0.50 | 1.00 | 1.50 |

Timing at ss 2.375 V (gobi_slice_ss.lib): CK to Q at the opening edge (CK rising, CK_N falling), rising_edge, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 23.64 / 27.28; 38.77 / 32.28 | 30.38 / 34.67; 50.56 / 45.86 | 47.44 / 52.54; 81.34 / 78.96 |
| 15 ps | 22.61 / 22.32; 41.60 / 28.13 | 28.49 / 30.12; 52.52 / 42.80 | 44.94 / 48.68; 81.56 / 77.66 |
| 30 ps | 22.53 / 23.26; 45.81 / 20.02 | 28.91 / 28.47; 54.91 / 36.39 | 44.59 / 45.87; 82.67 / 72.86 |

Setup and hold at ss of D against CK falling (the closing edge; `setup_falling`, `hold_falling`), in ps, by the clock's transition:

| constraint | 5 ps | 15 ps | 30 ps |
|---|---|---|---|
| setup, D rising (`rise_constraint`) | 13.00 | 13.00 | 10.50 |
| setup, D falling (`fall_constraint`) | 13.00 | 12.50 | 10.50 |
| hold, D rising (`rise_constraint`) | -0.50 | 1.00 | 2.50 |
| hold, D falling (`fall_constraint`) | -0.50 | 1.00 | 2.50 |
<!-- end generated: liberty -->

## Against kit cells

<!-- generated: kit by `python3 -m gobi_slice.datasheet gobi_rlatch_lp1` from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.lef, `signoff sim signoff/gobi.toml rlatch_lp --corner tt` and `... --corner ss`, build/gds/gobi_rlatch_lp1.gds; do not edit down to the end mark -->
The kit's cells from its own Liberty (sg13g2_stdcell_typ_1p20V_25C.lib, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) and LEF (sg13g2_stdcell.lef), read by `python3 -m gobi_slice.datasheet`: area (Liberty `area`, equal to the LEF SIZE), `cell_leakage_power`, and the arc's `cell_rise` / `cell_fall` at the tables' first index point. gobi_rlatch_lp1: area from its GDS, delay and static power from the runs `signoff sim signoff/gobi.toml rlatch_lp --corner tt` and `... --corner ss`.

| cell | conditions | area | delay | static power |
|---|---|---|---|---|
| sg13g2_dlhq_1: latch | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 30.8448 um2 (8.16 x 3.78 um) | GATE to Q: rise 150.5 ps, fall 160.6 ps, at 18.6 ps input slew and 1.0 fF | 368.537 pW (leakage) |
| sg13g2_dfrbpq_1: flip-flop (rising CLK, RESET_B) | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 48.9888 um2 (12.96 x 3.78 um) | CLK to Q: rise 156.3 ps, fall 154.3 ps, at 18.6 ps input slew and 1.0 fF | 510.517 pW (leakage) |
| gobi_rlatch_lp1 | tt 2.5 V, ss 2.375 V | 849.14 um2 (56.16 x 15.12 um) | CK to the later of Q and Q_N, 50 % of its swing: 20.6 .. 20.7 ps (tt), 25.8 .. 25.9 ps (ss) | 0.623 mW (tt; the largest printed), 0.577 mW (ss; the largest printed) |

gobi_rlatch_lp1 / sg13g2_dlhq_1: area 27.5 x; gobi_rlatch_lp1 / sg13g2_dfrbpq_1: area 17.3 x. The kit's figures are at its own supply and are leakage only; a CML cell draws its static power whether it switches or not, and the kit cells' switching energy is not in this table.
<!-- end generated: kit -->
