# gobi_msr_1: master-slave flip-flop of R-latches

The slice's flip-flop with resistor-load latches: two gobi_rlatch_lp1 in series, the
master on the crossed clock pair (*A 4 bit 10 GS/s Flash ADC frontend in SiGe technology
with very low power consumption*, Ritter and Möller, Section III). The master tracks D
while CK is low and holds from the rising edge; the slave tracks the master's held output
while CK is high, so its data pair sees the master's own output levels. The schematic (`gobi_msr_1.spice`) holds the two
latch instances and nothing else.

Logic: a flip-flop on CK rising. Q takes D at the rising edge of CK (CK_N falling) and
holds it for the whole period, Q_N = !Q. Legal inputs: CK ^ CK_N and D ^ D_N. Recipe:
FUNCTIONS = {Q: IQ, Q_N: IQN}, FLIPFLOP = {clocked_on CK, next_state D, state IQ IQN}.

| instance | cell | CK pin | CK_N pin | D pair | Q pair |
|---|---|---|---|---|---|
| XM (master) | gobi_rlatch_lp1 | CK_N | CK | D, D_N | qm, qm_n |
| XS (slave) | gobi_rlatch_lp1 | CK | CK_N | qm, qm_n | Q, Q_N |

## Ports

| port | direction | level |
|---|---|---|
| D, D_N | input | the comparator's outputs (high vdd - 0.03, low vdd - 0.20), or a latch's own outputs |
| CK, CK_N | input (clock) | the benches' stated clock, low vdd - 1.10 V and high vdd - 0.85 V with 10 ps edges; gobi_ckbuf_1 gives the levels and edges of its own datasheet |
| Q, Q_N | output | CML, VCC-referred, the slave's: held high about VCC - 0.02 V, held low VCC - 0.19 V (tt) to VCC - 0.21 V (ss) |
| VB | bias input | 250 uA into a diode-connected gobi_tail_1 (the stated reference) |
| VB_EF | bias | second bias track, reserved in every row cell, not connected here |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE |
| VEE | supply | 0 V, the substrate |

**Stated current: 500 uA** from VEE, the two latches' 250 uA each; `tail_err_pct` is
taken against it.

## Measured

The tables between the `generated` marks are written by `python3 -m gobi_slice.datasheet
gobi_msr_1` (`make datasheets`) from the runs that each table names, which `make datasheets`
keeps in build/sim/msr.tt and build/sim/msr.ss. signoff's `rebuilt` check
compares this page with the one just built.

The bench is benches/msr.sp on the shared latch control block,
benches/latch_control.inc, with `flipflop` set. The load, the two passes and the
measures are the latch benches' own. Pass 1 drives D at the comparator's levels and pass 2
at the levels the cell held in pass 1, so both ends of the data-level range are run
(design review table, case 4). For a flip-flop the block moves the PRBS4 data and the sample
points of the rate search by half a period, so that the master sees the data as a latch
bench's latch does, and it gives the hold test one more rising edge (at 1 ns, with D
high) so that the cell holds a 1 before the first measured edge. `clk_q_ps` runs from
CK - CK_N = 0 on the rising edge to the later of Q and Q_N at 50 % of its own swing. The
latch benches print the same figures as before this change (`make datasheets` rebuilt
every latch page unchanged).

gobi_msr_1 meets every binding row at both corners. It misses the 20 GHz stretch row,
storing the pattern up to 15 GHz at tt and 12.5 GHz at ss.

<!-- generated: measured by `python3 -m gobi_slice.datasheet gobi_msr_1` from `signoff sim signoff/gobi.toml msr --corner tt` and `... --corner ss`, build/gds/gobi_msr_1.gds; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml msr --corner tt` and `signoff sim signoff/gobi.toml msr --corner ss`, each at the corner's own supply and at the supplies of the rows' `at`. Values in the order the bench prints them.

| figure | name | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V | rows |
|---|---|---|---|---|---|---|---|
| VEE pin current (op, CK high, D high), pass 1 / pass 2 (uA) | `tail_ua` | 496.04 / 496.17 | 502.72 / 502.83 | 484.60 / 487.51 | 493.54 / 493.63 | 499.67 / 499.76 | none |
| its error against the stated 500 uA (%) | `tail_err_pct` | 0.793 / 0.766 | 0.543 / 0.566 | 3.080 / 2.497 | 1.292 / 1.273 | 0.065 / 0.049 | `msr_tail` <= 10 % |
| static power, v(VCC) x VCC pin current (op), pass 1 / pass 2 (mW) | `power_mw` | 1.2382 / 1.2385 | 1.3176 / 1.3179 | 1.1464 / 1.1534 | 1.2291 / 1.2293 | 1.3066 / 1.3069 | none |
| Q high / Q low / Q_N high / Q_N low held against D, pass 1; then pass 2 (V) | `vhi` `vlo` `vhin` `vlon` | 2.4809 / 2.3093 / 2.4809 / 2.3092; 2.4809 / 2.3093 / 2.4809 / 2.3092 | 2.6046 / 2.4329 / 2.6046 / 2.4328; 2.6046 / 2.4329 / 2.6046 / 2.4328 | 2.3549 / 2.1701 / 2.3549 / 2.1700; 2.3549 / 2.1701 / 2.3549 / 2.1700 | 2.4786 / 2.2937 / 2.4786 / 2.2937; 2.4786 / 2.2937 / 2.4786 / 2.2937 | 2.6024 / 2.4173 / 2.6024 / 2.4173; 2.6024 / 2.4173 / 2.6024 / 2.4173 | none |
| single-ended held swing, Q / Q_N, pass 1; then pass 2 (mV) | `swing_mv` | 171.61 / 171.69; 171.61 / 171.69 | 171.71 / 171.75; 171.71 / 171.75 | 184.78 / 184.88; 184.77 / 184.87 | 184.91 / 184.98; 184.91 / 184.97 | 185.04 / 185.07; 185.03 / 185.06 | `msr_swing` >= 150 mV |
| Q - Q_N after 2 ns holding 1 / holding 0, pass 1; then pass 2 (V) | `hold1` `hold0` | 0.1717 / -0.1716; 0.1717 / -0.1716 | 0.1718 / -0.1717; 0.1718 / -0.1717 | 0.1849 / -0.1848; 0.1849 / -0.1848 | 0.1850 / -0.1849; 0.1850 / -0.1849 | 0.1851 / -0.1850; 0.1851 / -0.1850 | none |
| clock to the later output at 50 % of its own swing, capturing with D low / D high, pass 1; then pass 2 (ps) | `clk_q_ps` | 21.26 / 21.08; 21.25 / 21.07 | 21.23 / 21.05; 21.22 / 21.04 | 26.56 / 26.37; 26.55 / 26.36 | 26.52 / 26.32; 26.51 / 26.31 | 26.48 / 26.29; 26.47 / 26.27 | `msr_clk_q` <= 30 ps |
| clock to Q - Q_N = 0, capturing with D low / D high, pass 1; then pass 2 (ps) | `clk_q_diff_ps` | 18.04 / 17.71; 18.03 / 17.71 | 17.88 / 17.55; 17.87 / 17.55 | 23.50 / 23.20; 23.50 / 23.20 | 23.29 / 22.99; 23.29 / 22.99 | 23.09 / 22.79; 23.09 / 22.79 | none |
| highest clock rate of the list (2.5 GHz steps) up to which every rate stores the PRBS4 pattern, pass 1 / pass 2 (GHz) | `fmax_ghz` | 15.0 / 15.0 | 17.5 / 17.5 | 12.5 / 12.5 | 12.5 / 12.5 | 12.5 / 12.5 | `msr_fmax` >= 10 GHz; `msr_fmax_stretch` >= 20 GHz (stretch) |
| largest VCE of any HBT of the cell (post script) (V) | `vce_max_v` | 1.0117 | 1.0105 | 1.0234 | 1.0213 | 1.0193 | `msr_vce` <= 1.6 V (at vdd 2.5, 2.625 V); `msr_vce_min_bv` <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) |

Printed by the bench and not in the table (crossing times, measures and flags from which the figures above are made): `fmax_step_ghz`, `holdok`, `tck`, `qa`, `qb`, `qna`, `qnb`, `tq`, `tqn`, `tdq`, `dk`, `qk`.

signoff's verdict on each row (spec/table.md of each run folder): worst value, where, status.

| row | limit | tt | ss |
|---|---|---|---|
| `msr_swing` | >= 150 mV | 171.61 mV at tt: met | 184.77 mV at ss: met |
| `msr_tail` | <= 10 % | 0.79282 % at tt: met | 3.0803 % at ss: met |
| `msr_clk_q` | <= 30 ps | 21.256 ps at tt: met | 26.563 ps at ss: met |
| `msr_fmax` | >= 10 GHz | 15 GHz at tt: met | 12.5 GHz at ss: met |
| `msr_fmax_stretch` | >= 20 GHz (stretch) | 15 GHz at tt: missed (stretch) | 12.5 GHz at ss: missed (stretch) |
| `msr_vce` | <= 1.6 V (at vdd 2.5, 2.625 V) | 1.0117 V at tt vdd=2.5: met | 1.0213 V at ss vdd=2.5: met |
| `msr_vce_min_bv` | <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) | 1.0117 V at tt vdd=2.5: met (stretch) | 1.0213 V at ss vdd=2.5: met (stretch) |

Area: the bounding box of build/gds/gobi_msr_1.gds (klayout.db; `python3 -m gobi_slice.build gds gobi_msr_1`), 112.32 x 15.12 um = 1698.28 um2, 234 sites of 0.48 um.
<!-- end generated: measured -->

The rate search below gives, for each rate, the least signed Q - Q_N at the sample
points 5 % of a period before each capturing edge, the bit being the one captured one
edge before, over 15 cycles of the PRBS4 pattern.

<!-- generated: search by `python3 -m gobi_slice.datasheet gobi_msr_1` from `signoff sim signoff/gobi.toml msr --corner tt` and `... --corner ss`; do not edit down to the end mark -->
The rate search of bench msr (run.log, lines `* fmax search`): the least signed Q - Q_N at the sample points, in mV, comparator levels / own levels; "not run" where the search had stopped. Run: `signoff sim signoff/gobi.toml msr --corner tt` and `... --corner ss`.

| rate (GHz) | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| 2.5 | 171 / 171 | 171 / 171 | 182 / 182 | 183 / 183 | 183 / 183 |
| 5 | 161 / 161 | 161 / 161 | 176 / 176 | 176 / 175 | 175 / 175 |
| 7.5 | 170 / 169 | 169 / 169 | 196 / 196 | 197 / 197 | 197 / 197 |
| 10 | 187 / 187 | 187 / 187 | 203 / 203 | 205 / 205 | 207 / 207 |
| 12.5 | 191 / 191 | 192 / 192 | 184 / 184 | 187 / 187 | 190 / 190 |
| 15 | 179 / 179 | 182 / 182 | 120 / 122 | 124 / 126 | 129 / 130 |
| 17.5 | 149 / 149 | 152 / 152 | not run / not run | not run / not run | not run / not run |
| 20 | not run / not run | 87 / 87 | not run / not run | not run / not run | not run / not run |
<!-- end generated: search -->


## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC = v(b) - v(c) over the operating
points and every transient from 1 ns on, read by `gobi_slice.headroom` from the runs' raw
files; a pair gives the worse of its two devices.

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_msr_1` from `signoff sim signoff/gobi.toml msr --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Bench msr, both passes: operating points, and every transient from 1 ns on (after the power-up of the hold test). Run: `signoff sim signoff/gobi.toml msr --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| master XQ3 / XQ4 (tracking) | largest VCE | 0.9001 | 0.9005 | 0.8487 | 0.8490 | 0.8493 |
|  | smallest VCE | 0.5330 | 0.5305 | 0.4618 | 0.4619 | 0.4618 |
|  | largest VBC | +0.211 | +0.212 | +0.223 | +0.225 | +0.226 |
| master XQ5 / XQ6 (latching) | largest VCE | 0.8284 | 0.8292 | 0.7817 | 0.7821 | 0.7826 |
|  | smallest VCE | 0.5292 | 0.5283 | 0.4539 | 0.4536 | 0.4532 |
|  | largest VBC | +0.231 | +0.233 | +0.245 | +0.247 | +0.250 |
| master XQ1 / XQ2 (clock) | largest VCE | 1.0107 | 1.0097 | 1.0223 | 1.0203 | 1.0183 |
|  | smallest VCE | 0.7533 | 0.7486 | 0.7478 | 0.7461 | 0.7445 |
|  | largest VBC | +0.060 | +0.065 | +0.022 | +0.024 | +0.025 |
| master XQT (tail) | largest VCE | 0.6696 | 0.7944 | 0.5726 | 0.6973 | 0.8221 |
|  | smallest VCE | 0.5992 | 0.7238 | 0.5089 | 0.6333 | 0.7578 |
|  | largest VBC | +0.214 | +0.089 | +0.261 | +0.136 | +0.012 |
| slave XQ3 / XQ4 (tracking) | largest VCE | 0.8992 | 0.9057 | 0.8583 | 0.8601 | 0.8618 |
|  | smallest VCE | 0.5153 | 0.5139 | 0.4409 | 0.4395 | 0.4380 |
|  | largest VBC | +0.228 | +0.233 | +0.246 | +0.249 | +0.251 |
| slave XQ5 / XQ6 (latching) | largest VCE | 0.8242 | 0.8258 | 0.7821 | 0.7825 | 0.7828 |
|  | smallest VCE | 0.5209 | 0.5184 | 0.4499 | 0.4486 | 0.4470 |
|  | largest VBC | +0.226 | +0.229 | +0.239 | +0.242 | +0.244 |
| slave XQ1 / XQ2 (clock) | largest VCE | 1.0117 | 1.0105 | 1.0234 | 1.0213 | 1.0193 |
|  | smallest VCE | 0.7529 | 0.7481 | 0.7472 | 0.7456 | 0.7440 |
|  | largest VBC | +0.061 | +0.066 | +0.023 | +0.025 | +0.027 |
| slave XQT (tail) | largest VCE | 0.6697 | 0.7945 | 0.5727 | 0.6975 | 0.8222 |
|  | smallest VCE | 0.6008 | 0.7254 | 0.5103 | 0.6347 | 0.7592 |
|  | largest VBC | +0.213 | +0.088 | +0.259 | +0.135 | +0.010 |

Worst of the table: largest VCE 1.0234 V (slave XQ1 / XQ2 (clock), ss 2.375 V; xdut.xs_xq1 at 1.0075e-09 s (plot 10, transient analysis)); smallest VCE 0.4380 V (slave XQ3 / XQ4 (tracking), ss 2.625 V; xdut.xs_xq4 at 1.13467e-09 s (plot 16, transient analysis)); largest VBC +0.261 V (master XQT (tail), ss 2.375 V; xdut.xm_xqt at 1.0075e-09 s (plot 2, transient analysis)).
<!-- end generated: headroom -->

Levels at the bench's operating points (pass 1 and pass 2; CK high, D high). With CK
high the master holds whatever the operating point gave it, so qm and Q need not follow D
there.

<!-- generated: levels by `python3 -m gobi_slice.datasheet gobi_msr_1` from `signoff sim signoff/gobi.toml msr --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Levels at the operating point(s) of bench msr (pass 1 / pass 2 (CK high, D high)), in V. Run: `signoff sim signoff/gobi.toml msr --corner tt` and `... --corner ss`.

| node | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| Q (`q`) | 2.3779 / 2.3778 | 2.4999 / 2.4998 | 2.2464 / 2.3739 | 2.4989 / 2.4989 | 2.6239 / 2.6239 |
| Q_N (`qn`) | 2.4142 / 2.4143 | 2.5394 / 2.5395 | 2.2813 / 2.1520 | 2.2742 / 2.2742 | 2.3963 / 2.3963 |
| qm (master Q) (`xdut.qm`) | 2.3916 / 2.3915 | 2.5149 / 2.5148 | 2.2585 / 2.3734 | 2.4983 / 2.4984 | 2.6233 / 2.6234 |
| qm_n (master Q_N) (`xdut.qm_n`) | 2.3999 / 2.3999 | 2.5237 / 2.5237 | 2.2681 / 2.1522 | 2.2745 / 2.2744 | 2.3967 / 2.3966 |
| D (`d`) | 2.4700 / 2.4809 | 2.5950 / 2.6046 | 2.3450 / 2.3549 | 2.4700 / 2.4787 | 2.5950 / 2.6024 |
| D_N (`dn`) | 2.3000 / 2.3093 | 2.4250 / 2.4329 | 2.1750 / 2.1701 | 2.3000 / 2.2937 | 2.4250 / 2.4173 |
| CK (`ck`) | 1.6500 / 1.6500 | 1.7750 / 1.7750 | 1.5250 / 1.5250 | 1.6500 / 1.6500 | 1.7750 / 1.7750 |
| CK_N (`ckn`) | 1.4000 / 1.4000 | 1.5250 / 1.5250 | 1.2750 / 1.2750 | 1.4000 / 1.4000 | 1.5250 / 1.5250 |
| VB (`vb`) | 0.9818 / 0.9818 | 0.9818 / 0.9818 | 0.9544 / 0.9544 | 0.9544 / 0.9544 | 0.9544 / 0.9544 |
| master td (`xdut.xm_td`) | 1.7230 / 1.7337 | 1.8462 / 1.8556 | 1.6593 / 1.6689 | 1.7819 / 1.7903 | 1.9047 / 1.9119 |
| slave td (`xdut.xs_td`) | 1.6021 / 1.6020 | 1.7255 / 1.7254 | 1.5178 / 1.6006 | 1.7253 / 1.7253 | 1.8499 / 1.8500 |
<!-- end generated: levels -->

## Layout

Recipe: cells/gobi_msr_1/layout.py. The master and the slave are drawn by
gobi_rlatch_lp1's own recipe (`Canvas.part` in gobi_slice/draw.py) and placed side by
side, master on the left, so the cell is 112.32 um wide (234 sites). The frame gives the
rails, the VB and VB_EF tracks and one substrate tie along VEE over the whole width. The
clock crossing CK_N (master CK, slave CK_N) runs on Metal3 along the latches' pin row, and
the short crossing CK (master CK_N, slave CK) runs over the top. The master's Q and Q_N
go to the slave's D and D_N on Metal3 above the latches' tl bus, 0.9 um apart, and drop
to the slave's pins on Metal2 between its HBTs. The master's outputs carry more wiring
than the slave's, 11.1 fF on qm and 13.0 fF on qm_n against 4.7 and 4.5 fF on Q and Q_N
(`signoff extract signoff/gobi.toml gobi_msr_1`). In a first routing CK_N ran over the
top beside qm (4.2 fF between them, 14.2 fF on qm), and clock-to-Q was 24.7 ps at tt and
30.2 ps at ss (`signoff sim signoff/gobi.toml msr --corner tt|ss` on the recipe of commit
be66dd2). The present routing took that coupling away.

## Not run

- Mismatch: no row asks for it.
- No fault is planted in this cell.

## Library views

The Liberty's clock-to-output tables load both outputs with a capacitor (5 to 40 fF) and
time from the clock's 50 % to each output's 50 % of its settled swing, as signoff's arcs
check does, so they are not the bench's `clk_q_ps`. Setup and hold are taken against CK
rising by gobi_slice.ff_arcs, with the same bisection as the latches' (README).

The CK -> Q, setup and hold tables drive CK_N as the complement of CK on the same ramp
and take every time from CK's 50 %, where the pair crosses. gobi_ckbuf_1's falling output
is its slower edge, so on that clock the CK - CK_N crossing comes after CK's 50 % at the
capturing edge (CK rising). CK -> Q is then longer and the hold time later than the tables
give, so the tables do not hold for that clock.

<!-- generated: liberty by `python3 -m gobi_slice.datasheet gobi_msr_1` from `python3 -m gobi_slice.characterise tt|ss` and `python3 -m gobi_slice.build liberty tt|ss` (`make`); do not edit down to the end mark -->
The library's own Liberty files, build/lib/gobi_slice_tt.lib and gobi_slice_ss.lib (`make` writes them from the characteriser's runs on the extracted netlist; lib/ holds the committed copies, which signoff's `rebuilt` holds equal), read by `python3 -m gobi_slice.datasheet`. What they say of timing follows the table.

| figure | tt 2.5 V | ss 2.375 V |
|---|---|---|
| `cell_leakage_power` (static power from VCC, mW) | 1.2441 | 1.1501 |
| input pin capacitance, D (fF) | 8.12 | 9.27 |
| input pin capacitance, D_N (fF) | 8.16 | 9.32 |
| input pin capacitance, CK (fF) | 17.79 | 19.53 |
| input pin capacitance, CK_N (fF) | 23.99 | 25.59 |
| input pin capacitance, VB (fF) | 24.52 | 25.57 |
| input pin capacitance, VB_EF (fF) | 19.12 | 19.12 |
| `area` (um2) | 1698.28 | 1698.28 |

Timing at tt 2.5 V (gobi_slice_tt.lib): CK to Q at the capturing edge (CK rising, CK_N falling), rising_edge, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 19.77 / 21.27; 31.44 / 26.26 | 25.81 / 27.75; 42.36 / 38.43 | 41.34 / 43.92; 71.11 / 68.78 |
| 15 ps | 19.89 / 17.36; 36.47 / 19.61 | 24.76 / 23.21; 45.63 / 33.25 | 39.30 / 39.87; 71.32 / 66.15 |
| 30 ps | 20.16 / 19.91; 42.02 / 14.03 | 26.00 / 24.24; 48.26 / 25.89 | 39.79 / 37.25; 72.73 / 60.42 |

Setup and hold at tt of D against CK rising (the capturing edge; `setup_rising`, `hold_rising`), in ps, by the clock's transition:

| constraint | 5 ps | 15 ps | 30 ps |
|---|---|---|---|
| setup, D rising (`rise_constraint`) | 14.00 | 14.50 | 12.50 |
| setup, D falling (`fall_constraint`) | 16.00 | 16.50 | 14.00 |
| hold, D rising (`rise_constraint`) | -12.50 | -12.50 | -11.00 |
| hold, D falling (`fall_constraint`) | -14.50 | -14.50 | -12.50 |

Timing at ss 2.375 V (gobi_slice_ss.lib): CK to Q at the capturing edge (CK rising, CK_N falling), rising_edge, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 24.17 / 27.22; 38.01 / 30.76 | 30.92 / 34.17; 49.86 / 44.24 | 47.82 / 51.57; 80.65 / 77.78 |
| 15 ps | 23.98 / 23.10; 42.48 / 25.96 | 29.75 / 30.04; 52.70 / 40.37 | 45.79 / 47.79; 80.69 / 75.65 |
| 30 ps | 25.13 / 24.33; 47.82 / 17.95 | 31.05 / 29.10; 55.90 / 32.93 | 45.96 / 45.02; 82.40 / 70.12 |

Setup and hold at ss of D against CK rising (the capturing edge; `setup_rising`, `hold_rising`), in ps, by the clock's transition:

| constraint | 5 ps | 15 ps | 30 ps |
|---|---|---|---|
| setup, D rising (`rise_constraint`) | 16.50 | 17.00 | 15.50 |
| setup, D falling (`fall_constraint`) | 18.50 | 19.00 | 17.50 |
| hold, D rising (`rise_constraint`) | -13.50 | -14.00 | -12.50 |
| hold, D falling (`fall_constraint`) | -15.50 | -16.00 | -14.00 |
<!-- end generated: liberty -->

## Against kit cells

<!-- generated: kit by `python3 -m gobi_slice.datasheet gobi_msr_1` from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.lef, `signoff sim signoff/gobi.toml msr --corner tt` and `... --corner ss`, build/gds/gobi_msr_1.gds; do not edit down to the end mark -->
The kit's cells from its own Liberty (sg13g2_stdcell_typ_1p20V_25C.lib, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) and LEF (sg13g2_stdcell.lef), read by `python3 -m gobi_slice.datasheet`: area (Liberty `area`, equal to the LEF SIZE), `cell_leakage_power`, and the arc's `cell_rise` / `cell_fall` at the tables' first index point. gobi_msr_1: area from its GDS, delay and static power from the runs `signoff sim signoff/gobi.toml msr --corner tt` and `... --corner ss`.

| cell | conditions | area | delay | static power |
|---|---|---|---|---|
| sg13g2_dfrbpq_1: flip-flop (rising CLK, RESET_B) | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 48.9888 um2 (12.96 x 3.78 um) | CLK to Q: rise 156.3 ps, fall 154.3 ps, at 18.6 ps input slew and 1.0 fF | 510.517 pW (leakage) |
| gobi_msr_1 | tt 2.5 V, ss 2.375 V | 1698.28 um2 (112.32 x 15.12 um) | CK to the later of Q and Q_N, 50 % of its swing: 21.1 .. 21.3 ps (tt), 26.4 .. 26.6 ps (ss) | 1.239 mW (tt; the largest printed), 1.153 mW (ss; the largest printed) |

gobi_msr_1 / sg13g2_dfrbpq_1: area 34.7 x. The kit's figures are at its own supply and are leakage only; a CML cell draws its static power whether it switches or not, and the kit cell's switching energy is not in this table.
<!-- end generated: kit -->
