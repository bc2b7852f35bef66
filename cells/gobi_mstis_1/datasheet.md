# gobi_mstis_1: master-slave flip-flop of TIS-latches

The slice's flip-flop with transimpedance-stage latches: two gobi_tislatch_lp1 in
series, the master on the crossed clock pair (*A 4 bit 10 GS/s Flash ADC frontend in SiGe
technology with very low power consumption*, Ritter and Möller, Sections III.B and IV).
The master tracks D while CK is low and holds from the rising edge; the slave tracks the
master's held output while CK is high, so its data pair sees the master's own output
levels. The schematic (`gobi_mstis_1.spice`) holds the two latch instances and nothing
else.

Logic: a flip-flop on CK rising. Q takes D at the rising edge of CK (CK_N falling) and
holds it for the whole period, Q_N = !Q. Legal inputs: CK ^ CK_N and D ^ D_N. Recipe:
FUNCTIONS = {Q: IQ, Q_N: IQN}, FLIPFLOP = {clocked_on CK, next_state D, state IQ IQN}.

| instance | cell | CK pin | CK_N pin | D pair | Q pair |
|---|---|---|---|---|---|
| XM (master) | gobi_tislatch_lp1 | CK_N | CK | D, D_N | qm, qm_n |
| XS (slave) | gobi_tislatch_lp1 | CK | CK_N | qm, qm_n | Q, Q_N |

## Ports

| port | direction | level |
|---|---|---|
| D, D_N | input | the comparator's outputs (high vdd - 0.03, low vdd - 0.20), or a latch's own outputs |
| CK, CK_N | input (clock) | the benches' stated clock, low vdd - 1.10 V and high vdd - 0.85 V with 10 ps edges; gobi_ckbuf_1 gives the levels and edges of its own datasheet |
| Q, Q_N | output | CML, VCC-referred, the slave's: held high about VCC - 0.07 V (tt) to VCC - 0.08 V (ss), held low VCC - 0.24 V to VCC - 0.26 V |
| VB | bias input | 250 uA into a diode-connected gobi_tail_1 (the stated reference) |
| VB_EF | bias | second bias track, reserved in every row cell, not connected here |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE |
| VEE | supply | 0 V, the substrate |

**Stated current: 500 uA** from VEE, the two latches' 250 uA each; `tail_err_pct` is
taken against it.

## Measured

The tables between the `generated` marks are written by `python3 -m gobi_slice.datasheet
gobi_mstis_1` (`make datasheets`) from the runs that each table names, which `make datasheets`
keeps in build/sim/mstis.tt and build/sim/mstis.ss. signoff's `rebuilt` check
compares this page with the one just built.

The bench is benches/mstis.sp on the shared latch control block,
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

<!-- generated: measured by `python3 -m gobi_slice.datasheet gobi_mstis_1` from `signoff sim signoff/gobi.toml mstis --corner tt` and `... --corner ss`, build/gds/gobi_mstis_1.gds; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml mstis --corner tt` and `signoff sim signoff/gobi.toml mstis --corner ss`, each at the corner's own supply and at the supplies of the rows' `at`. Values in the order the bench prints them.

| figure | name | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V | rows |
|---|---|---|---|---|---|---|---|
| VEE pin current (op, CK high, D high), pass 1 / pass 2 (uA) | `tail_ua` | 497.58 / 497.72 | 498.20 / 498.20 | 496.83 / 496.95 | 497.53 / 497.53 | 498.16 / 498.11 | none |
| its error against the stated 500 uA (%) | `tail_err_pct` | 0.484 / 0.457 | 0.360 / 0.360 | 0.635 / 0.610 | 0.494 / 0.494 | 0.368 / 0.379 | `mstis_tail` <= 10 % |
| static power, v(VCC) x VCC pin current (op), pass 1 / pass 2 (mW) | `power_mw` | 1.2428 / 1.2432 | 1.3067 / 1.3067 | 1.1773 / 1.1776 | 1.2411 / 1.2411 | 1.3050 / 1.3048 | none |
| Q high / Q low / Q_N high / Q_N low held against D, pass 1; then pass 2 (V) | `vhi` `vlo` `vhin` `vlon` | 2.4300 / 2.2628 / 2.4287 / 2.2631; 2.4300 / 2.2628 / 2.4287 / 2.2631 | 2.5549 / 2.3876 / 2.5536 / 2.3880; 2.5550 / 2.3876 / 2.5537 / 2.3879 | 2.2971 / 2.1180 / 2.2961 / 2.1185; 2.2972 / 2.1180 / 2.2962 / 2.1184 | 2.4221 / 2.2429 / 2.4211 / 2.2433; 2.4221 / 2.2428 / 2.4212 / 2.2433 | 2.5470 / 2.3676 / 2.5460 / 2.3682; 2.5471 / 2.3676 / 2.5461 / 2.3681 | none |
| single-ended held swing, Q / Q_N, pass 1; then pass 2 (mV) | `swing_mv` | 167.14 / 165.55; 167.20 / 165.62 | 167.28 / 165.64; 167.34 / 165.70 | 179.07 / 177.66; 179.16 / 177.79 | 179.19 / 177.73; 179.28 / 177.86 | 179.36 / 177.85; 179.46 / 177.99 | `mstis_swing` >= 150 mV |
| Q - Q_N after 2 ns holding 1 / holding 0, pass 1; then pass 2 (V) | `hold1` `hold0` | 0.1669 / -0.1658; 0.1669 / -0.1659 | 0.1670 / -0.1660; 0.1670 / -0.1660 | 0.1786 / -0.1781; 0.1787 / -0.1782 | 0.1787 / -0.1782; 0.1788 / -0.1783 | 0.1788 / -0.1784; 0.1789 / -0.1785 | none |
| clock to the later output at 50 % of its own swing, capturing with D low / D high, pass 1; then pass 2 (ps) | `clk_q_ps` | 63.44 / 64.20; 63.49 / 64.21 | 63.37 / 64.13; 63.42 / 64.14 | 79.91 / 80.33; 79.97 / 80.33 | 79.82 / 80.23; 79.87 / 80.23 | 79.72 / 80.13; 79.78 / 80.12 | `mstis_clk_q` <= 30 ps |
| clock to Q - Q_N = 0, capturing with D low / D high, pass 1; then pass 2 (ps) | `clk_q_diff_ps` | 62.20 / 62.43; 62.26 / 62.43 | 62.13 / 62.35; 62.18 / 62.35 | 78.35 / 78.16; 78.41 / 78.14 | 78.25 / 78.06; 78.31 / 78.03 | 78.15 / 77.95; 78.20 / 77.93 | none |
| highest clock rate of the list (2.5 GHz steps) up to which every rate stores the PRBS4 pattern, pass 1 / pass 2 (GHz) | `fmax_ghz` | 5.0 / 5.0 | 5.0 / 5.0 | 5.0 / 5.0 | 5.0 / 5.0 | 5.0 / 5.0 | `mstis_fmax` >= 10 GHz; `mstis_fmax_stretch` >= 20 GHz (stretch) |
| largest VCE of any HBT of the cell (post script) (V) | `vce_max_v` | 1.2944 | 1.4188 | 1.1745 | 1.2998 | 1.4234 | `mstis_vce` <= 1.6 V (at vdd 2.5, 2.625 V); `mstis_vce_min_bv` <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) |

Printed by the bench and not in the table (crossing times, measures and flags from which the figures above are made): `fmax_step_ghz`, `holdok`, `tck`, `qa`, `qb`, `qna`, `qnb`, `tq`, `tqn`, `tdq`, `dk`, `qk`.

signoff's verdict on each row (spec/table.md of each run folder): worst value, where, status.

| row | limit | tt | ss |
|---|---|---|---|
| `mstis_swing` | >= 150 mV | 165.55 mV at tt: met | 177.66 mV at ss: met |
| `mstis_tail` | <= 10 % | 0.48406 % at tt: met | 0.63485 % at ss: met |
| `mstis_clk_q` | <= 30 ps | 64.214 ps at tt: missed | 80.335 ps at ss: missed |
| `mstis_fmax` | >= 10 GHz | 5 GHz at tt: missed | 5 GHz at ss: missed |
| `mstis_fmax_stretch` | >= 20 GHz (stretch) | 5 GHz at tt: missed (stretch) | 5 GHz at ss: missed (stretch) |
| `mstis_vce` | <= 1.6 V (at vdd 2.5, 2.625 V) | 1.4188 V at tt vdd=2.625: met | 1.4234 V at ss vdd=2.625: met |
| `mstis_vce_min_bv` | <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) | 1.4188 V at tt vdd=2.625: missed (stretch) | 1.4234 V at ss vdd=2.625: missed (stretch) |

Area: the bounding box of build/gds/gobi_mstis_1.gds (klayout.db; `python3 -m gobi_slice.build gds gobi_mstis_1`), 157.44 x 15.12 um = 2380.49 um2, 328 sites of 0.48 um.
<!-- end generated: measured -->

The rate search below gives, for each rate, the least signed Q - Q_N at the sample
points 5 % of a period before each capturing edge, the bit being the one captured one
edge before, over 15 cycles of the PRBS4 pattern.

<!-- generated: search by `python3 -m gobi_slice.datasheet gobi_mstis_1` from `signoff sim signoff/gobi.toml mstis --corner tt` and `... --corner ss`; do not edit down to the end mark -->
The rate search of bench mstis (run.log, lines `* fmax search`): the least signed Q - Q_N at the sample points, in mV, comparator levels / own levels; "not run" where the search had stopped. Run: `signoff sim signoff/gobi.toml mstis --corner tt` and `... --corner ss`.

| rate (GHz) | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| 2.5 | 167 / 167 | 167 / 168 | 180 / 180 | 180 / 181 | 180 / 180 |
| 5 | 169 / 169 | 170 / 170 | 168 / 170 | 169 / 168 | 171 / 170 |
| 7.5 | 127 / 125 | 128 / 126 | 38 / 23 | 39 / 26 | 43 / 25 |
<!-- end generated: search -->

gobi_mstis_1 meets its swing, current and 1.6 V VCE rows. It misses clock-to-Q (63 to
64 ps at tt and 80 ps at ss against 30 ps) and fmax (5 GHz at both corners against
10 GHz), because gobi_tislatch_lp1 does (58 to 80 ps and 5 GHz in its own datasheet,
design review R17). It also misses the 1.4 V stretch row on the I_2 tails (XQ2, about
1.42 V at 2.625 V), as the latch does. These rows stand in signoff/pending with the
figures above. The master's tracking pair, driven at the comparator's levels, reaches
VBC 0.397 V at ss (headroom table below), just inside the study's 0.4 V.

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC = v(b) - v(c) over the operating
points and every transient from 1 ns on, read by `gobi_slice.headroom` from the runs' raw
files; a pair gives the worse of its two devices.

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_mstis_1` from `signoff sim signoff/gobi.toml mstis --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Bench mstis, both passes: operating points, and every transient from 1 ns on (after the power-up of the hold test). Run: `signoff sim signoff/gobi.toml mstis --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| master XD1 / XD2 (tracking) | largest VCE | 0.6314 | 0.6313 | 0.5649 | 0.5649 | 0.5649 |
|  | smallest VCE | 0.3463 | 0.3460 | 0.2418 | 0.2416 | 0.2437 |
|  | largest VBC | +0.357 | +0.357 | +0.397 | +0.397 | +0.397 |
| master XL1 / XL2 (latching) | largest VCE | 0.6387 | 0.6386 | 0.5737 | 0.5713 | 0.5735 |
|  | smallest VCE | 0.3714 | 0.3714 | 0.2705 | 0.2704 | 0.2704 |
|  | largest VBC | +0.320 | +0.320 | +0.353 | +0.353 | +0.353 |
| master XC1 / XC2 (clock) | largest VCE | 0.9222 | 0.9223 | 0.9301 | 0.9302 | 0.9303 |
|  | smallest VCE | 0.7216 | 0.7197 | 0.7135 | 0.7188 | 0.7178 |
|  | largest VBC | +0.050 | +0.052 | +0.007 | -0.001 | +0.000 |
| master XTA / XTB (TIS) | largest VCE | 1.0315 | 1.0319 | 1.0076 | 1.0074 | 1.0083 |
|  | smallest VCE | 0.7847 | 0.7847 | 0.7417 | 0.7405 | 0.7417 |
|  | largest VBC | +0.028 | +0.028 | +0.028 | +0.028 | +0.028 |
| master XQ1 (I_1 tail) | largest VCE | 0.6696 | 0.7945 | 0.5721 | 0.6971 | 0.8219 |
|  | smallest VCE | 0.6349 | 0.7596 | 0.5409 | 0.6656 | 0.7903 |
|  | largest VBC | +0.138 | +0.013 | +0.180 | +0.055 | -0.070 |
| master XQ2 (I_2 tail) | largest VCE | 1.2944 | 1.4188 | 1.1745 | 1.2998 | 1.4234 |
|  | smallest VCE | 1.2225 | 1.3469 | 1.0988 | 1.2242 | 1.3473 |
|  | largest VBC | -0.413 | -0.537 | -0.332 | -0.457 | -0.582 |
| slave XD1 / XD2 (tracking) | largest VCE | 0.6407 | 0.6411 | 0.5864 | 0.5828 | 0.5860 |
|  | smallest VCE | 0.3833 | 0.3829 | 0.2842 | 0.2842 | 0.2841 |
|  | largest VBC | +0.317 | +0.317 | +0.354 | +0.355 | +0.354 |
| slave XL1 / XL2 (latching) | largest VCE | 0.6146 | 0.6143 | 0.5682 | 0.5682 | 0.5657 |
|  | smallest VCE | 0.3770 | 0.3770 | 0.2782 | 0.2781 | 0.2780 |
|  | largest VBC | +0.316 | +0.316 | +0.353 | +0.355 | +0.354 |
| slave XC1 / XC2 (clock) | largest VCE | 0.9104 | 0.9105 | 0.9124 | 0.9126 | 0.9127 |
|  | smallest VCE | 0.7192 | 0.7183 | 0.7107 | 0.7134 | 0.7122 |
|  | largest VBC | +0.053 | +0.054 | +0.009 | +0.007 | +0.008 |
| slave XTA / XTB (TIS) | largest VCE | 1.0185 | 1.0188 | 0.9911 | 0.9920 | 0.9919 |
|  | smallest VCE | 0.7986 | 0.7986 | 0.7558 | 0.7582 | 0.7558 |
|  | largest VBC | +0.013 | +0.013 | +0.011 | +0.010 | +0.011 |
| slave XQ1 (I_1 tail) | largest VCE | 0.6690 | 0.7938 | 0.5721 | 0.6970 | 0.8218 |
|  | smallest VCE | 0.6352 | 0.7600 | 0.5412 | 0.6659 | 0.7906 |
|  | largest VBC | +0.137 | +0.013 | +0.179 | +0.055 | -0.070 |
| slave XQ2 (I_2 tail) | largest VCE | 1.2932 | 1.4174 | 1.1743 | 1.2987 | 1.4221 |
|  | smallest VCE | 1.2234 | 1.3478 | 1.0980 | 1.2224 | 1.3463 |
|  | largest VBC | -0.414 | -0.538 | -0.332 | -0.457 | -0.581 |

Worst of the table: largest VCE 1.4234 V (master XQ2 (I_2 tail), ss 2.625 V; xdut.xm_xq2 at 2.30948e-09 s (plot 8, transient analysis)); smallest VCE 0.2416 V (master XD1 / XD2 (tracking), ss 2.5 V; xdut.xm_xd2 at 1.605e-09 s (plot 3, transient analysis)); largest VBC +0.397 V (master XD1 / XD2 (tracking), ss 2.5 V; xdut.xm_xd2 at 3.205e-09 s (plot 5, transient analysis)).
<!-- end generated: headroom -->

Levels at the bench's operating points (pass 1 and pass 2; CK high, D high). With CK
high the master holds whatever the operating point gave it, so qm and Q need not follow D
there.

<!-- generated: levels by `python3 -m gobi_slice.datasheet gobi_mstis_1` from `signoff sim signoff/gobi.toml mstis --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Levels at the operating point(s) of bench mstis (pass 1 / pass 2 (CK high, D high)), in V. Run: `signoff sim signoff/gobi.toml mstis --corner tt` and `... --corner ss`.

| node | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| Q (`q`) | 2.3085 / 2.2604 | 2.4333 / 2.4420 | 2.1642 / 2.1154 | 2.4239 / 2.4239 | 2.5488 / 2.3647 |
| Q_N (`qn`) | 2.3839 / 2.4319 | 2.5087 / 2.5000 | 2.2502 / 2.2989 | 2.2401 / 2.2401 | 2.3647 / 2.5488 |
| qm (master Q) (`xdut.qm`) | 2.3384 / 2.2641 | 2.4632 / 2.4654 | 2.1971 / 2.1207 | 2.4245 / 2.4245 | 2.5495 / 2.3701 |
| qm_n (master Q_N) (`xdut.qm_n`) | 2.3543 / 2.4285 | 2.4791 / 2.4769 | 2.2181 / 2.2944 | 2.2401 / 2.2401 | 2.3647 / 2.5442 |
| D (`d`) | 2.4700 / 2.4300 | 2.5950 / 2.5549 | 2.3450 / 2.2971 | 2.4700 / 2.4221 | 2.5950 / 2.5470 |
| D_N (`dn`) | 2.3000 / 2.2628 | 2.4250 / 2.3877 | 2.1750 / 2.1180 | 2.3000 / 2.2429 | 2.4250 / 2.3677 |
| CK (`ck`) | 1.6500 / 1.6500 | 1.7750 / 1.7750 | 1.5250 / 1.5250 | 1.6500 / 1.6500 | 1.7750 / 1.7750 |
| CK_N (`ckn`) | 1.4000 / 1.4000 | 1.5250 / 1.5250 | 1.2750 / 1.2750 | 1.4000 / 1.4000 | 1.5250 / 1.5250 |
| VB (`vb`) | 0.9818 / 0.9818 | 0.9818 / 0.9818 | 0.9542 / 0.9542 | 0.9542 / 0.9542 | 0.9543 / 0.9543 |
| master nq (TIS input) (`xdut.xm_nq`) | 2.1991 / 2.2391 | 2.3239 / 2.3232 | 2.0439 / 2.0880 | 2.0945 / 2.0944 | 2.2192 / 2.3373 |
| slave nq (TIS input) (`xdut.xs_nq`) | 2.2090 / 2.2584 | 2.3338 / 2.3306 | 2.0560 / 2.1101 | 2.0938 / 2.0938 | 2.2185 / 2.3594 |
<!-- end generated: levels -->

## Layout

Recipe: cells/gobi_mstis_1/layout.py. The master and the slave are drawn by
gobi_tislatch_lp1's own recipe (`Canvas.part` in gobi_slice/draw.py) and placed side by
side, master on the left, so the cell is 157.44 um wide (328 sites). The frame gives the
rails, the VB and VB_EF tracks and one substrate tie along VEE over the whole width. The
master's Q and Q_N reach the slave's D and D_N on Metal3 through the device row, which
the latch leaves free between its et and et2 buses, and the clock pair crosses on Metal3
above the ec bus. Extracted (`signoff extract signoff/gobi.toml gobi_mstis_1`), qm carries
12.4 fF and qm_n 9.3 fF of wiring against 2.5 and 2.1 fF on Q and Q_N; no clock net
couples to them.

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

<!-- generated: liberty by `python3 -m gobi_slice.datasheet gobi_mstis_1` from `python3 -m gobi_slice.characterise tt|ss` and `python3 -m gobi_slice.build liberty tt|ss` (`make`); do not edit down to the end mark -->
The library's own Liberty files, build/lib/gobi_slice_tt.lib and gobi_slice_ss.lib (`make` writes them from the characteriser's runs on the extracted netlist; lib/ holds the committed copies, which signoff's `rebuilt` holds equal), read by `python3 -m gobi_slice.datasheet`. What they say of timing follows the table.

| figure | tt 2.5 V | ss 2.375 V |
|---|---|---|
| `cell_leakage_power` (static power from VCC, mW) | 1.2424 | 1.1756 |
| input pin capacitance, D (fF) | 6.76 | 7.89 |
| input pin capacitance, D_N (fF) | 6.92 | 8.10 |
| input pin capacitance, CK (fF) | 23.95 | 25.46 |
| input pin capacitance, CK_N (fF) | 27.10 | 28.60 |
| input pin capacitance, VB (fF) | 40.13 | 44.00 |
| input pin capacitance, VB_EF (fF) | 24.37 | 24.36 |
| `area` (um2) | 2380.49 | 2380.49 |

Timing at tt 2.5 V (gobi_slice_tt.lib): CK to Q at the capturing edge (CK rising, CK_N falling), rising_edge, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 62.71 / 64.35; 47.11 / 40.19 | 68.16 / 69.69; 52.40 / 45.98 | 82.52 / 82.87; 76.50 / 69.78 |
| 15 ps | 56.52 / 58.27; 46.50 / 38.99 | 62.05 / 63.66; 52.02 / 45.06 | 76.49 / 76.89; 76.56 / 69.25 |
| 30 ps | 50.12 / 52.27; 43.34 / 35.29 | 55.79 / 57.68; 49.96 / 42.20 | 70.45 / 71.02; 76.29 / 67.85 |

Setup and hold at tt of D against CK rising (the capturing edge; `setup_rising`, `hold_rising`), in ps, by the clock's transition:

| constraint | 5 ps | 15 ps | 30 ps |
|---|---|---|---|
| setup, D rising (`rise_constraint`) | 7.50 | 8.00 | 7.50 |
| setup, D falling (`fall_constraint`) | 6.50 | 7.50 | 7.50 |
| hold, D rising (`rise_constraint`) | -5.50 | -6.00 | -6.00 |
| hold, D falling (`fall_constraint`) | -4.50 | -5.50 | -6.00 |

Timing at ss 2.375 V (gobi_slice_ss.lib): CK to Q at the capturing edge (CK rising, CK_N falling), rising_edge, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 78.59 / 79.90; 60.80 / 50.67 | 84.72 / 85.98; 65.98 / 56.69 | 100.56 / 100.62; 89.57 / 80.73 |
| 15 ps | 72.98 / 74.31; 60.28 / 49.60 | 79.16 / 80.42; 65.62 / 55.83 | 95.05 / 95.09; 89.55 / 80.17 |
| 30 ps | 66.65 / 68.17; 58.16 / 46.68 | 72.95 / 74.32; 64.09 / 53.46 | 88.99 / 89.06; 89.11 / 78.69 |

Setup and hold at ss of D against CK rising (the capturing edge; `setup_rising`, `hold_rising`), in ps, by the clock's transition:

| constraint | 5 ps | 15 ps | 30 ps |
|---|---|---|---|
| setup, D rising (`rise_constraint`) | 17.00 | 16.50 | 16.00 |
| setup, D falling (`fall_constraint`) | 15.00 | 15.00 | 15.00 |
| hold, D rising (`rise_constraint`) | -7.00 | -8.00 | -8.50 |
| hold, D falling (`fall_constraint`) | -6.00 | -7.00 | -8.00 |
<!-- end generated: liberty -->

## Against kit cells

<!-- generated: kit by `python3 -m gobi_slice.datasheet gobi_mstis_1` from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.lef, `signoff sim signoff/gobi.toml mstis --corner tt` and `... --corner ss`, build/gds/gobi_mstis_1.gds; do not edit down to the end mark -->
The kit's cells from its own Liberty (sg13g2_stdcell_typ_1p20V_25C.lib, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) and LEF (sg13g2_stdcell.lef), read by `python3 -m gobi_slice.datasheet`: area (Liberty `area`, equal to the LEF SIZE), `cell_leakage_power`, and the arc's `cell_rise` / `cell_fall` at the tables' first index point. gobi_mstis_1: area from its GDS, delay and static power from the runs `signoff sim signoff/gobi.toml mstis --corner tt` and `... --corner ss`.

| cell | conditions | area | delay | static power |
|---|---|---|---|---|
| sg13g2_dfrbpq_1: flip-flop (rising CLK, RESET_B) | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 48.9888 um2 (12.96 x 3.78 um) | CLK to Q: rise 156.3 ps, fall 154.3 ps, at 18.6 ps input slew and 1.0 fF | 510.517 pW (leakage) |
| gobi_mstis_1 | tt 2.5 V, ss 2.375 V | 2380.49 um2 (157.44 x 15.12 um) | CK to the later of Q and Q_N, 50 % of its swing: 63.4 .. 64.2 ps (tt), 79.9 .. 80.3 ps (ss) | 1.243 mW (tt; the largest printed), 1.178 mW (ss; the largest printed) |

gobi_mstis_1 / sg13g2_dfrbpq_1: area 48.6 x. The kit's figures are at its own supply and are leakage only; a CML cell draws its static power whether it switches or not, and the kit cell's switching energy is not in this table.
<!-- end generated: kit -->
