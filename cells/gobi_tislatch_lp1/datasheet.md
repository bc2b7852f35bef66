# gobi_tislatch_lp1: low-power TIS-latch

The TIS-latch of the slice's low-power family: gobi_tislatch_1's circuit (*A 4 bit 10
GS/s Flash ADC frontend in SiGe technology with very low power consumption*, Ritter and
Möller, Section III.B, Fig. 8, redesigned for 2.5 V in design review R4) at about 250 uA,
the same current as gobi_rlatch_lp1 and the same load. The two are the latch study's
pair at equal current. The parts (schematic `gobi_tislatch_lp1.spice`):

| part | devices | value |
|---|---|---|
| latch core | tracking XD1 / XD2 (D / D_N), latching XL1 / XL2 (Q / Q_N), clock XC1 / XC2 (CK / CK_N) | npn13G2 Nx = 1, on I_1 |
| TIS | pair XTA / XTB (bases nq / nqn, collectors Q / Q_N), on I_2 | npn13G2 Nx = 1 |
| R_C | XRCA / XRCB, Q / Q_N to VCC | rppd w 0.5 um, l 2.16 um, about 1.25 kOhm |
| R_F | XRFA / XRFB, Q to nq, Q_N to nqn | rppd w 0.5 um, l 3.14 um, b = 2, about 5.7 kOhm |
| keep-alive | XRB between et and el | rhigh w 0.5 um, l 2.2 um, b = 1, as gobi_tislatch_1 |
| I_1 tail | XQ1 + XRE1, base on VB | rppd w 0.5 um, l 2.03 um, b = 2, about 52 uA |
| I_2 tail | XQ2 + XRE2, base on VB | rppd w 1 um, l 3.14 um, about 197 uA |

Resistor values are the kit's formula at tt (as for the other cells); the currents are
the schematic's at tt.

## The sizing and why

The cell is sized so that no HBT saturates at ss (VBC <= 0.4 V, design review R17), and
within that for the shortest clock-to-Q at ss. While the latch tracks with D high, the
tracking transistor that conducts has its base at D (VCC - 0.03 V at the comparator's
levels) and its collector at nq = VCC - I_1 (R_C + R_F), so its VBC is about
I_1 (R_C + R_F) - 0.03 V. The first sizing put 0.536 V across R_C + R_F at tt, which
gave the tracking pair VBC +0.60 V at ss. That drop is now about 0.365 V at tt, so the
largest VBC at ss stays near 0.39 V.

The same drop has to carry the held swing. With the TIS pair switched, the low output
sits at VCC - R_C I_2 and the high one at VCC - R_C I_1, since the core's I_1 flows
through R_C and R_F on the other side. The TIS inputs then differ by R_F I_1 less the
swing, and this difference must be a few VT for the pair to switch. A small I_1 leaves
more of the drop for R_F I_1 and more I_2 - I_1 for the swing, but makes the core slow.

A schematic sweep ran the shared latch bench with I_1 from 45 to 80 uA, I_1 + I_2 near
250 uA (249 to 254 uA measured), and R_C and R_F set from the swing R_C (I_2 - I_1) and
the drop I_1 (R_C + R_F). It kept the points with every VBC <= 0.4 V at ss and at least
155 mV of swing at both corners. The swing is smallest at tt. The fastest kept point
was I_1 = 52.5 uA, R_C = 1.25 kOhm, R_F = 5.72 kOhm, at 61.9 ps clock-to-Q at ss, with
155.7 mV at tt and VBC 0.388 V at ss. More I_1 was faster but lost swing, and
I_1 = 45 uA kept 161 mV at tt but took 72.6 ps. The sweep is
`cells/gobi_tislatch_lp1/sweep.py`, which resizes the schematic in copies of the run
folders of `signoff sim signoff/gobi.toml tislatch_lp --schematic --corner tt` and
`... --corner ss` and runs them in ngspice. The chosen point at every supply of both
corners was run as

    PYTHONPATH=. python3 cells/gobi_tislatch_lp1/sweep.py --out build/sweep/final \
        --template RUN/ss --template RUN/ss_vdd_2.5 --template RUN/ss_vdd_2.625 \
        --template RUN/tt --template RUN/tt_vdd_2.625 --point 52.5,1250,5720 --swing-min 155

with RUN the `spec/tislatch_lp` folder of each corner's run. R_F and XRE1 are bent twice
(b = 2) so that R_F stands in its column and XRE1 lies clear of XRB.

The drawn cell is about 1.3 times slower than its schematic, as before. It meets the
swing, current, VBC and binding VCE rows, and it misses clock-to-Q and fmax at both
corners (Measured). These misses stand in signoff/pending with their figures. They are
the study's answer for a TIS-latch that is kept out of saturation at this current and
supply, not a fault of the drawing. The smaller R_C I_2 also lifts the TIS emitters, so
the I_2 tail XQ2 reaches VCE 1.42 V at 2.625 V at both corners, over the 1.4 V stretch
row.

Logic: transparent while CK is high (Q follows D, Q_N = !Q), holds while CK is low.
Legal inputs: (CK ^ CK_N) & (D ^ D_N).

## Ports

| port | direction | level |
|---|---|---|
| Q, Q_N | output | VCC-referred CML: held high about VCC - 0.08 V (tt) to VCC - 0.09 V (ss), held low VCC - 0.24 V to VCC - 0.26 V |
| D, D_N | input | the comparator's outputs (high vdd - 0.03, low vdd - 0.20), or a latch's own outputs |
| CK, CK_N | input (clock) | the benches' stated clock, low vdd - 1.10 V and high vdd - 0.85 V with 10 ps edges; gobi_ckbuf_1 gives the levels and edges of its own datasheet |
| VB | bias input | 250 uA into a diode-connected gobi_tail_1 |
| VB_EF | bias | second bias track, reserved in every row cell, not connected here |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE |
| VEE | supply | 0 V, the substrate |

**Stated current: 250 uA** from VEE (I_1 + I_2); `tislatch_lp_current` bounds it at
260 uA, and `tail_err_pct` is taken against 250 uA.

## Measured

The tables between the `generated` marks are written by `python3 -m gobi_slice.datasheet
gobi_tislatch_lp1` (`make datasheets`) from the runs that each table names, kept in
build/sim/tislatch_lp.tt and build/sim/tislatch_lp.ss; signoff's `rebuilt` check
compares this page with the one just built. The bench, benches/tislatch_lp.sp, runs the
shared latch control block (benches/latch_control.inc) with the same load and levels as
every latch bench. The load is the next latch's data pair as a bare pair (two npn13G2 into
an ideal 250 uA sink), which loads Q less than a drawn latch's D pins.

<!-- generated: measured by `python3 -m gobi_slice.datasheet gobi_tislatch_lp1` from `signoff sim signoff/gobi.toml tislatch_lp --corner tt` and `... --corner ss`, build/gds/gobi_tislatch_lp1.gds; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml tislatch_lp --corner tt` and `signoff sim signoff/gobi.toml tislatch_lp --corner ss`, each at the corner's own supply and at the supplies of the rows' `at`. Values in the order the bench prints them.

| figure | name | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V | rows |
|---|---|---|---|---|---|---|---|
| VEE pin current (op, CK high, D high), pass 1 / pass 2 (uA) | `tail_ua` | 249.16 / 249.16 | 249.46 / 249.46 | 249.22 / 249.22 | 249.49 / 249.49 | 249.77 / 249.77 | `tislatch_lp_current` <= 260 uA |
| its error against the stated 250 uA (%) | `tail_err_pct` | 0.335 / 0.335 | 0.214 / 0.215 | 0.310 / 0.310 | 0.206 / 0.206 | 0.091 / 0.092 | `tislatch_lp_tail` <= 10 % |
| static power, v(VCC) x VCC pin current (op), pass 1 / pass 2 (mW) | `power_mw` | 0.6226 / 0.6226 | 0.6546 / 0.6546 | 0.5912 / 0.5912 | 0.6230 / 0.6230 | 0.6550 / 0.6550 | none |
| Q high / Q low / Q_N high / Q_N low held against D, pass 1; then pass 2 (V) | `vhi` `vlo` `vhin` `vlon` | 2.4243 / 2.2681 / 2.4241 / 2.2679; 2.4291 / 2.2631 / 2.4290 / 2.2630 | 2.5493 / 2.3930 / 2.5490 / 2.3928; 2.5541 / 2.3880 / 2.5539 / 2.3879 | 2.2894 / 2.1242 / 2.2891 / 2.1240; 2.2953 / 2.1183 / 2.2952 / 2.1181 | 2.4143 / 2.2491 / 2.4141 / 2.2489; 2.4203 / 2.2431 / 2.4201 / 2.2430 | 2.5392 / 2.3740 / 2.5390 / 2.3738; 2.5452 / 2.3679 / 2.5451 / 2.3679 | none |
| single-ended held swing, Q / Q_N, pass 1; then pass 2 (mV) | `swing_mv` | 156.20 / 156.20; 165.99 / 165.97 | 156.29 / 156.23; 166.11 / 166.05 | 165.11 / 165.12; 177.05 / 177.05 | 165.18 / 165.14; 177.15 / 177.11 | 165.26 / 165.18; 177.29 / 177.21 | `tislatch_lp_swing` >= 150 mV |
| Q - Q_N after 2 ns holding 1 / holding 0, pass 1; then pass 2 (V) | `hold1` `hold0` | 0.1565 / -0.1559; 0.1661 / -0.1658 | 0.1565 / -0.1560; 0.1662 / -0.1659 | 0.1654 / -0.1649; 0.1772 / -0.1769 | 0.1654 / -0.1649; 0.1773 / -0.1770 | 0.1655 / -0.1650; 0.1774 / -0.1771 | none |
| clock to the later output at 50 % of its own swing, opening with D low / D high, pass 1; then pass 2 (ps) | `clk_q_ps` | 58.19 / 58.34; 63.98 / 64.07 | 58.13 / 58.28; 63.91 / 64.00 | 72.56 / 72.71; 80.26 / 80.36 | 72.48 / 72.63; 80.17 / 80.26 | 72.40 / 72.55; 80.08 / 80.17 | `tislatch_lp_clk_q` <= 30 ps |
| clock to Q - Q_N = 0, opening with D low / D high, pass 1; then pass 2 (ps) | `clk_q_diff_ps` | 55.76 / 55.88; 62.42 / 62.50 | 55.70 / 55.81; 62.36 / 62.43 | 69.28 / 69.39; 78.30 / 78.38 | 69.20 / 69.30; 78.21 / 78.28 | 69.11 / 69.21; 78.12 / 78.18 | none |
| highest clock rate of the list (2.5 GHz steps) up to which every rate stores the PRBS4 pattern, pass 1 / pass 2 (GHz) | `fmax_ghz` | 5.0 / 5.0 | 5.0 / 5.0 | 5.0 / 5.0 | 5.0 / 5.0 | 5.0 / 5.0 | `tislatch_lp_fmax` >= 10 GHz; `tislatch_lp_fmax_stretch` >= 20 GHz (stretch) |
| largest VCE of any HBT of the cell (post script) (V) | `vce_max_v` | 1.2927 | 1.4176 | 1.1716 | 1.2965 | 1.4213 | `tislatch_lp_vce` <= 1.6 V (at vdd 2.5, 2.625 V); `tislatch_lp_vce_min_bv` <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) |

Printed by the bench and not in the table (crossing times, measures and flags from which the figures above are made): `fmax_step_ghz`, `holdok`, `tck`, `qa`, `qb`, `qna`, `qnb`, `tq`, `tqn`, `tdq`, `dk`, `qk`.

signoff's verdict on each row (spec/table.md of each run folder): worst value, where, status.

| row | limit | tt | ss |
|---|---|---|---|
| `tislatch_lp_swing` | >= 150 mV | 156.2 mV at tt: met | 165.11 mV at ss: met |
| `tislatch_lp_tail` | <= 10 % | 0.33522 % at tt: met | 0.31036 % at ss: met |
| `tislatch_lp_current` | <= 260 uA | 249.16 uA at tt: met | 249.22 uA at ss: met |
| `tislatch_lp_clk_q` | <= 30 ps | 64.072 ps at tt: missed | 80.355 ps at ss: missed |
| `tislatch_lp_fmax` | >= 10 GHz | 5 GHz at tt: missed | 5 GHz at ss: missed |
| `tislatch_lp_fmax_stretch` | >= 20 GHz (stretch) | 5 GHz at tt: missed (stretch) | 5 GHz at ss: missed (stretch) |
| `tislatch_lp_vce` | <= 1.6 V (at vdd 2.5, 2.625 V) | 1.4176 V at tt vdd=2.625: met | 1.4213 V at ss vdd=2.625: met |
| `tislatch_lp_vce_min_bv` | <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) | 1.4176 V at tt vdd=2.625: missed (stretch) | 1.4213 V at ss vdd=2.625: missed (stretch) |

Area: the bounding box of build/gds/gobi_tislatch_lp1.gds (klayout.db; `python3 -m gobi_slice.build gds gobi_tislatch_lp1`), 78.72 x 15.12 um = 1190.25 um2, 164 sites of 0.48 um.
<!-- end generated: measured -->

The rate search: the least signed Q - Q_N at the sample points, for each rate.

<!-- generated: search by `python3 -m gobi_slice.datasheet gobi_tislatch_lp1` from `signoff sim signoff/gobi.toml tislatch_lp --corner tt` and `... --corner ss`; do not edit down to the end mark -->
The rate search of bench tislatch_lp (run.log, lines `* fmax search`): the least signed Q - Q_N at the sample points, in mV, comparator levels / own levels; "not run" where the search had stopped. Run: `signoff sim signoff/gobi.toml tislatch_lp --corner tt` and `... --corner ss`.

| rate (GHz) | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| 2.5 | 167 / 168 | 167 / 169 | 178 / 180 | 178 / 180 | 179 / 181 |
| 5 | 167 / 168 | 167 / 168 | 173 / 173 | 173 / 173 | 173 / 174 |
| 7.5 | 146 / 143 | 147 / 144 | 118 / 104 | 118 / 105 | 118 / 105 |
<!-- end generated: search -->

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC = v(b) - v(c) over the operating
points and every transient from 1 ns on; a pair gives the worse of its two devices.

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_tislatch_lp1` from `signoff sim signoff/gobi.toml tislatch_lp --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Bench tislatch_lp, both passes: operating points, and every transient from 1 ns on (after the power-up of the hold test). Run: `signoff sim signoff/gobi.toml tislatch_lp --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| XD1 / XD2 (tracking) | largest VCE | 0.6069 | 0.6067 | 0.5417 | 0.5415 | 0.5412 |
|  | smallest VCE | 0.3554 | 0.3551 | 0.2522 | 0.2520 | 0.2518 |
|  | largest VBC | +0.349 | +0.349 | +0.390 | +0.390 | +0.391 |
| XL1 / XL2 (latching) | largest VCE | 0.6199 | 0.6199 | 0.5530 | 0.5530 | 0.5530 |
|  | smallest VCE | 0.3702 | 0.3701 | 0.2691 | 0.2690 | 0.2689 |
|  | largest VBC | +0.313 | +0.314 | +0.348 | +0.348 | +0.349 |
| XC1 / XC2 (clock) | largest VCE | 0.9284 | 0.9285 | 0.9357 | 0.9359 | 0.9360 |
|  | smallest VCE | 0.7563 | 0.7563 | 0.7343 | 0.7343 | 0.7342 |
|  | largest VBC | +0.016 | +0.016 | -0.014 | -0.014 | -0.014 |
| XTA / XTB (TIS) | largest VCE | 1.0182 | 1.0184 | 0.9946 | 0.9948 | 0.9951 |
|  | smallest VCE | 0.7857 | 0.7857 | 0.7447 | 0.7447 | 0.7446 |
|  | largest VBC | +0.027 | +0.027 | +0.025 | +0.025 | +0.025 |
| XQ1 (I_1 tail) | largest VCE | 0.6689 | 0.7937 | 0.5712 | 0.6961 | 0.8210 |
|  | smallest VCE | 0.6404 | 0.7653 | 0.5457 | 0.6705 | 0.7953 |
|  | largest VBC | +0.132 | +0.007 | +0.175 | +0.050 | -0.075 |
| XQ2 (I_2 tail) | largest VCE | 1.2927 | 1.4176 | 1.1716 | 1.2965 | 1.4213 |
|  | smallest VCE | 1.2273 | 1.3517 | 1.0991 | 1.2236 | 1.3480 |
|  | largest VBC | -0.418 | -0.542 | -0.333 | -0.458 | -0.582 |

Worst of the table: largest VCE 1.4213 V (XQ2 (I_2 tail), ss 2.625 V; xdut.xq2 at 1.6155e-09 s (plot 2, transient analysis)); smallest VCE 0.2518 V (XD1 / XD2 (tracking), ss 2.625 V; xdut.xd1 at 5.805e-09 s (plot 3, transient analysis)); largest VBC +0.391 V (XD1 / XD2 (tracking), ss 2.625 V; xdut.xd1 at 6.3586e-09 s (plot 3, transient analysis)).
<!-- end generated: headroom -->

Levels at the bench's operating points (pass 1 and pass 2; CK high, D high):

<!-- generated: levels by `python3 -m gobi_slice.datasheet gobi_tislatch_lp1` from `signoff sim signoff/gobi.toml tislatch_lp --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Levels at the operating point(s) of bench tislatch_lp (pass 1 / pass 2 (CK high, D high)), in V. Run: `signoff sim signoff/gobi.toml tislatch_lp --corner tt` and `... --corner ss`.

| node | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| Q (`q`) | 2.4318 / 2.4318 | 2.5568 / 2.5568 | 2.2988 / 2.2987 | 2.4237 / 2.4237 | 2.5487 / 2.5486 |
| Q_N (`qn`) | 2.2601 / 2.2601 | 2.3848 / 2.3848 | 2.1146 / 2.1146 | 2.2393 / 2.2393 | 2.3639 / 2.3639 |
| nq (TIS input) (`xdut.nq`) | 2.1340 / 2.1343 | 2.2588 / 2.2591 | 1.9685 / 1.9687 | 2.0933 / 2.0936 | 2.2181 / 2.2183 |
| nqn (TIS input) (`xdut.nqn`) | 2.2582 / 2.2579 | 2.3829 / 2.3826 | 2.1091 / 2.1089 | 2.2338 / 2.2336 | 2.3584 / 2.3582 |
| et (tracking emitters) (`xdut.et`) | 1.6993 / 1.6547 | 1.8243 / 1.7797 | 1.6267 / 1.5725 | 1.7516 / 1.6974 | 1.8766 / 1.8223 |
| el (latching emitters) (`xdut.el`) | 1.7418 / 1.7275 | 1.8667 / 1.8524 | 1.6756 / 1.6579 | 1.8006 / 1.7828 | 1.9255 / 1.9077 |
| ec (clock emitters) (`xdut.ec`) | 0.8782 / 0.8781 | 1.0031 / 1.0031 | 0.8050 / 0.8049 | 0.9300 / 0.9299 | 1.0550 / 1.0549 |
| et2 (TIS emitters) (`xdut.et2`) | 1.4477 / 1.4474 | 1.5723 / 1.5720 | 1.3428 / 1.3426 | 1.4674 / 1.4672 | 1.5920 / 1.5918 |
| D (`d`) | 2.4700 / 2.4243 | 2.5950 / 2.5493 | 2.3450 / 2.2894 | 2.4700 / 2.4143 | 2.5950 / 2.5393 |
| D_N (`dn`) | 2.3000 / 2.2681 | 2.4250 / 2.3930 | 2.1750 / 2.1242 | 2.3000 / 2.2491 | 2.4250 / 2.3740 |
| CK (`ck`) | 1.6500 / 1.6500 | 1.7750 / 1.7750 | 1.5250 / 1.5250 | 1.6500 / 1.6500 | 1.7750 / 1.7750 |
| CK_N (`ckn`) | 1.4000 / 1.4000 | 1.5250 / 1.5250 | 1.2750 / 1.2750 | 1.4000 / 1.4000 | 1.5250 / 1.5250 |
<!-- end generated: levels -->

## Layout

Recipe: cells/gobi_tislatch_lp1/layout.py. The row is XTA | XRCA XRFA | XL1 XD1 XC1 XQ1
and its mirror XQ2 XC2 XD2 XL2 | XRFB XRCB | XTB, about x = 37.92 um; XTA, XTB, XC1 and
XC2 are turned by 180 degrees as in gobi_tislatch_1. R_C and R_F stand upright between
the TIS and latching transistors, and XRE1, XRE2 and XRB lie under the row. R_F is bent
twice, so its two contacts are at its ends as in an unbent resistor, and the right-hand
R_C and R_F are mirrored images of the left-hand ones. XRE1 is bent twice too and lies
beside XRE2, with its outer contact kept clear of XQ1's base strap. Both tails are drawn
in the cell, so it is 78.72 um wide (164 sites) against gobi_tislatch_1's 105.12 um. The
resistor spacings come from the rules (EXTB.c, Sal.b), as the recipe states.

## Not run

- Mismatch: no row asks for it.
- The planted faults of design review R7 are in gobi_tislatch_1; none is planted in
  this cell.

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

<!-- generated: liberty by `python3 -m gobi_slice.datasheet gobi_tislatch_lp1` from `python3 -m gobi_slice.characterise tt|ss` and `python3 -m gobi_slice.build liberty tt|ss` (`make`); do not edit down to the end mark -->
The library's own Liberty files, build/lib/gobi_slice_tt.lib and gobi_slice_ss.lib (`make` writes them from the characteriser's runs on the extracted netlist; lib/ holds the committed copies, which signoff's `rebuilt` holds equal), read by `python3 -m gobi_slice.datasheet`. What they say of timing follows the table.

| figure | tt 2.5 V | ss 2.375 V |
|---|---|---|
| `cell_leakage_power` (static power from VCC, mW) | 0.6219 | 0.5895 |
| input pin capacitance, D (fF) | 6.77 | 7.93 |
| input pin capacitance, D_N (fF) | 6.78 | 7.93 |
| input pin capacitance, CK (fF) | 5.89 | 6.62 |
| input pin capacitance, CK_N (fF) | 6.05 | 6.82 |
| input pin capacitance, VB (fF) | 20.96 | 21.95 |
| input pin capacitance, VB_EF (fF) | 12.22 | 12.22 |
| `area` (um2) | 1190.25 | 1190.25 |

Timing at tt 2.5 V (gobi_slice_tt.lib): CK to Q at the opening edge (CK rising, CK_N falling), rising_edge, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 57.05 / 58.44; 44.67 / 38.11 | 62.74 / 63.83; 50.30 / 43.95 | 77.48 / 77.08; 75.50 / 67.98 |
| 15 ps | 50.39 / 52.01; 43.41 / 36.68 | 56.21 / 57.47; 49.45 / 42.90 | 71.09 / 70.82; 75.35 / 67.52 |
| 30 ps | 44.10 / 45.97; 37.95 / 31.70 | 50.02 / 51.41; 45.86 / 39.27 | 65.13 / 64.91; 74.60 / 66.23 |

Setup and hold at tt of D against CK falling (the closing edge; `setup_falling`, `hold_falling`), in ps, by the clock's transition:

| constraint | 5 ps | 15 ps | 30 ps |
|---|---|---|---|
| setup, D rising (`rise_constraint`) | 31.50 | 23.00 | 16.50 |
| setup, D falling (`fall_constraint`) | 32.00 | 23.00 | 17.00 |
| hold, D rising (`rise_constraint`) | 4.00 | 3.50 | 3.00 |
| hold, D falling (`fall_constraint`) | 4.00 | 3.50 | 3.00 |

Timing at ss 2.375 V (gobi_slice_ss.lib): CK to Q at the opening edge (CK rising, CK_N falling), rising_edge, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 70.73 / 72.47; 56.86 / 48.11 | 77.08 / 78.62; 62.54 / 54.22 | 93.17 / 93.29; 87.60 / 78.61 |
| 15 ps | 64.60 / 66.52; 55.84 / 46.87 | 71.02 / 72.70; 61.82 / 53.28 | 87.17 / 87.41; 87.41 / 78.11 |
| 30 ps | 57.82 / 60.04; 51.62 / 42.88 | 64.37 / 66.25; 58.82 / 50.19 | 80.67 / 81.03; 86.36 / 76.55 |

Setup and hold at ss of D against CK falling (the closing edge; `setup_falling`, `hold_falling`), in ps, by the clock's transition:

| constraint | 5 ps | 15 ps | 30 ps |
|---|---|---|---|
| setup, D rising (`rise_constraint`) | 59.00 | 51.00 | 41.00 |
| setup, D falling (`fall_constraint`) | 60.00 | 51.50 | 41.50 |
| hold, D rising (`rise_constraint`) | 4.50 | 4.00 | 4.00 |
| hold, D falling (`fall_constraint`) | 4.50 | 4.00 | 4.00 |
<!-- end generated: liberty -->

## Against kit cells

<!-- generated: kit by `python3 -m gobi_slice.datasheet gobi_tislatch_lp1` from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.lef, `signoff sim signoff/gobi.toml tislatch_lp --corner tt` and `... --corner ss`, build/gds/gobi_tislatch_lp1.gds; do not edit down to the end mark -->
The kit's cells from its own Liberty (sg13g2_stdcell_typ_1p20V_25C.lib, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) and LEF (sg13g2_stdcell.lef), read by `python3 -m gobi_slice.datasheet`: area (Liberty `area`, equal to the LEF SIZE), `cell_leakage_power`, and the arc's `cell_rise` / `cell_fall` at the tables' first index point. gobi_tislatch_lp1: area from its GDS, delay and static power from the runs `signoff sim signoff/gobi.toml tislatch_lp --corner tt` and `... --corner ss`.

| cell | conditions | area | delay | static power |
|---|---|---|---|---|
| sg13g2_dlhq_1: latch | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 30.8448 um2 (8.16 x 3.78 um) | GATE to Q: rise 150.5 ps, fall 160.6 ps, at 18.6 ps input slew and 1.0 fF | 368.537 pW (leakage) |
| sg13g2_dfrbpq_1: flip-flop (rising CLK, RESET_B) | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 48.9888 um2 (12.96 x 3.78 um) | CLK to Q: rise 156.3 ps, fall 154.3 ps, at 18.6 ps input slew and 1.0 fF | 510.517 pW (leakage) |
| gobi_tislatch_lp1 | tt 2.5 V, ss 2.375 V | 1190.25 um2 (78.72 x 15.12 um) | CK to the later of Q and Q_N, 50 % of its swing: 58.2 .. 64.1 ps (tt), 72.6 .. 80.4 ps (ss) | 0.623 mW (tt; the largest printed), 0.591 mW (ss; the largest printed) |

gobi_tislatch_lp1 / sg13g2_dlhq_1: area 38.6 x; gobi_tislatch_lp1 / sg13g2_dfrbpq_1: area 24.3 x. The kit's figures are at its own supply and are leakage only; a CML cell draws its static power whether it switches or not, and the kit cells' switching energy is not in this table.
<!-- end generated: kit -->
