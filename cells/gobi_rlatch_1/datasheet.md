# gobi_rlatch_1: CML latch with load resistors (R-latch)

The R-latch of *A 4 bit 10 GS/s Flash ADC frontend in SiGe technology with very low
power consumption* (Ritter and Möller), Section III.A, Fig. 6, for IHP SG13G2 npn13G2 at
2.5 V. The parts:
- **Tracking current switch** XQ3/XQ4, bases on D / D_N, collectors on Q_N / Q.
- **Latching current switch** XQ5/XQ6, cross-coupled: XQ5 base Q, collector Q_N; XQ6
  base Q_N, collector Q.
- **Clock current switch** XQ1/XQ2, one VBE down, bases on CK / CK_N. It steers the tail
  into the tracking pair while CK is high, and into the latching pair while CK is low.
- **Loads** XR1 (Q) and XR2 (Q_N): rppd w = 1 um, l = 2.6 um to VCC, about 736 Ohm at tt
  (260 Ohm/sq; the kit's formula as in tests/test_bench_figures.py). The output high
  level is VCC. The loads were 2.8 um long until the shared latch bench timed each output
  at 50 % of its own swing (design review R15): with them, clock-to-Q at ss was 25.26 to
  25.49 ps against the 25 ps row (`signoff sim signoff/gobi.toml rlatch --corner ss`,
  2026-12-23). At 2.6 um the held swing is about 7 % smaller and the row is met
  (Measured).
- **Bleeds** XB1 (td, the tracking pair's emitters) and XB2 (tl, the latching pair's):
  rhigh w = 0.5 um, l = 5.7 um, b = 1 to VEE, about 40 uA each, the same resistor as
  gobi_cs_1's bleeds. This is not in Fig. 6. Without
  the bleeds, the emitter node of the pair that is switched off floats up towards its
  bases. When its clock transistor turns on, that transistor must first pull the node
  down before the pair switches. In an extracted draft (l = 2.5 um loads, no bleeds)
  that gave 26.2 ps clock-to-Q at ss (limit 25 ps). The same draft with every extracted
  capacitor on td removed gave 22.9 ps, and with the bleeds added, 19.4 ps. Those were
  scratch runs of 2026-12-22 on drafts that are not kept, so they cannot be repeated;
  the drawn cell's clock-to-Q is in the measured table below. While the
  latch holds, the td bleed flows through the tracking pair and follows D.
  - When D is opposite to the stored value, the td bleed lowers the high output by
    I_bleed R, about 29 mV by hand (40 uA x 736 Ohm).
  - The low output carries the tail plus the tl bleed.
  - So the held swing is about I_tail R. The bench's `swing_mv` is read in this case:
    it samples with D opposite to the stored value.
- **Tail** XT1: one gobi_tail_1 (250 uA) on VB, drawn by gobi_tail_1's own `draw()`.

Logic: transparent while CK is high: Q follows D, Q_N = !Q. Holds while CK is low.
Legal inputs: CK ^ CK_N and D ^ D_N. Recipe: FUNCTIONS = {Q: IQ, Q_N: IQN},
LATCH = {enable CK, data_in D, state IQ IQN}.

## Ports

| port | direction | level |
|---|---|---|
| D, D_N | input | both ends of the range: the comparator's outputs (high vdd - 0.03, low vdd - 0.20) and the latch's own outputs (high VCC, low the Q low level held against D, which pass 1 of the bench measures: `vlo` in the measured table) |
| CK, CK_N | input (clock) | the benches' stated clock, low vdd - 1.10 V and high vdd - 0.85 V with 10 ps edges; gobi_ckbuf_1 gives the levels and edges of its own datasheet |
| Q, Q_N | output | CML, VCC-referred. High: about VCC while tracking (Levels); VCC less the td bleed's I R while holding against D (`vhi`). Low: one held swing below that while holding against D (`vlo`); the tail and the td bleed's I R below VCC while tracking (Levels) |
| VB | bias input | 250 uA into a diode-connected gobi_tail_1 (the stated reference) |
| VB_EF | bias | second bias track, reserved in every row cell, not connected here |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE |
| VEE | supply | 0 V, the substrate |

**Stated current: 335 uA** from VEE: the tail's 250 uA plus the two bleeds. The bench's
`tail_err_pct` is taken against 335 uA.

## Measured

The tables between the `generated` marks are written by `python3 -m gobi_slice.datasheet
gobi_rlatch_1`, which `make datasheets` runs (datasheets.mk). It reads the runs that each
table names: `signoff sim signoff/gobi.toml rlatch --corner tt` and `--corner ss`, which
`make datasheets` keeps in build/sim/rlatch.tt and build/sim/rlatch.ss. signoff extracts
build/gds/*.gds with Magic for each run and runs the bench in ngspice with one thread, so
the tables are the same on every rebuild of the same GDS; signoff's `rebuilt` check
compares this page with the one just built.

The bench is benches/rlatch.sp on the shared latch control block,
benches/latch_control.inc, which every latch bench includes. Its load is the next latch's
data pair as a bare pair: two npn13G2 (Nx = 1) on Q / Q_N into an ideal 250 uA sink, which
loads Q less than a drawn latch's D pins. It runs two passes.
Pass 1 drives data at the comparator's levels, pass 2 at the Q high and low levels that
the latch held in pass 1. Every figure is printed once per pass, clock-to-Q once per
opening edge. `clk_q_ps` is the later of Q and Q_N to reach 50 % of its own swing;
`clk_q_diff_ps`, the crossing of Q - Q_N, is printed beside it and binds nothing (design
review R15).

<!-- generated: measured by `python3 -m gobi_slice.datasheet gobi_rlatch_1` from `signoff sim signoff/gobi.toml rlatch --corner tt` and `... --corner ss`, build/gds/gobi_rlatch_1.gds; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml rlatch --corner tt` and `signoff sim signoff/gobi.toml rlatch --corner ss`, each at the corner's own supply and at the supplies of the rows' `at`. Values in the order the bench prints them.

| figure | name | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V | rows |
|---|---|---|---|---|---|---|---|
| VEE pin current (op, CK high, D high), pass 1 / pass 2 (uA) | `tail_ua` | 334.84 / 334.78 | 341.54 / 341.42 | 323.61 / 323.56 | 329.73 / 329.63 | 335.86 / 335.70 | none |
| its error against the stated 335 uA (%) | `tail_err_pct` | 0.047 / 0.066 | 1.952 / 1.916 | 3.400 / 3.415 | 1.573 / 1.603 | 0.255 / 0.209 | `rlatch_tail` <= 10 % |
| static power, v(VCC) x VCC pin current (op), pass 1 / pass 2 (mW) | `power_mw` | 0.8354 / 0.8352 | 0.8947 / 0.8944 | 0.7645 / 0.7644 | 0.8200 / 0.8198 | 0.8770 / 0.8766 | none |
| Q high / Q low / Q_N high / Q_N low held against D, pass 1; then pass 2 (V) | `vhi` `vlo` `vhin` `vlon` | 2.4673 / 2.2862 / 2.4673 / 2.2862; 2.4674 / 2.2862 / 2.4674 / 2.2862 | 2.5900 / 2.4088 / 2.5900 / 2.4088; 2.5901 / 2.4088 / 2.5901 / 2.4088 | 2.3422 / 2.1470 / 2.3422 / 2.1469; 2.3422 / 2.1470 / 2.3422 / 2.1470 | 2.4649 / 2.2695 / 2.4649 / 2.2695; 2.4649 / 2.2696 / 2.4649 / 2.2696 | 2.5876 / 2.3921 / 2.5876 / 2.3921; 2.5877 / 2.3922 / 2.5876 / 2.3922 | none |
| single-ended held swing, Q / Q_N, pass 1; then pass 2 (mV) | `swing_mv` | 181.13 / 181.18; 181.14 / 181.19 | 181.24 / 181.25; 181.29 / 181.30 | 195.27 / 195.34; 195.15 / 195.22 | 195.39 / 195.42; 195.29 / 195.32 | 195.50 / 195.49; 195.44 / 195.43 | `rlatch_swing` >= 150 mV |
| Q - Q_N after 2 ns holding 1 / holding 0, pass 1; then pass 2 (V) | `hold1` `hold0` | 0.1812 / -0.1811; 0.1812 / -0.1811 | 0.1813 / -0.1812; 0.1813 / -0.1813 | 0.1954 / -0.1953; 0.1952 / -0.1951 | 0.1954 / -0.1954; 0.1953 / -0.1953 | 0.1955 / -0.1955; 0.1954 / -0.1954 | none |
| clock to the later output at 50 % of its own swing, opening with D low / D high, pass 1; then pass 2 (ps) | `clk_q_ps` | 19.31 / 19.36; 19.30 / 19.34 | 19.32 / 19.37; 19.30 / 19.35 | 24.07 / 24.11; 24.03 / 24.07 | 24.07 / 24.11; 24.03 / 24.07 | 24.10 / 24.12; 24.09 / 24.08 | `rlatch_clk_q` <= 25 ps |
| clock to Q - Q_N = 0, opening with D low / D high, pass 1; then pass 2 (ps) | `clk_q_diff_ps` | 15.85 / 15.61; 15.82 / 15.59 | 15.69 / 15.46; 15.67 / 15.44 | 20.55 / 20.28; 20.45 / 20.18 | 20.36 / 20.09; 20.25 / 19.99 | 20.17 / 19.91; 20.07 / 19.81 | none |
| highest clock rate of the list (2.5 GHz steps) up to which every rate stores the PRBS4 pattern, pass 1 / pass 2 (GHz) | `fmax_ghz` | 22.5 / 22.5 | 22.5 / 22.5 | 17.5 / 17.5 | 17.5 / 17.5 | 17.5 / 17.5 | `rlatch_fmax` >= 10 GHz; `rlatch_fmax_stretch` >= 20 GHz (stretch) |
| largest VCE of any HBT of the cell (post script) (V) | `vce_max_v` | 0.9892 | 0.9873 | 0.9964 | 0.9941 | 0.9920 | `rlatch_vce` <= 1.6 V (at vdd 2.5, 2.625 V); `rlatch_vce_min_bv` <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) |

Printed by the bench and not in the table (crossing times, measures and flags from which the figures above are made): `fmax_step_ghz`, `holdok`, `tck`, `qa`, `qb`, `qna`, `qnb`, `tq`, `tqn`, `tdq`, `dk`, `qk`.

signoff's verdict on each row (spec/table.md of each run folder): worst value, where, status.

| row | limit | tt | ss |
|---|---|---|---|
| `rlatch_swing` | >= 150 mV | 181.13 mV at tt: met | 195.15 mV at ss: met |
| `rlatch_tail` | <= 10 % | 0.066184 % at tt: met | 3.4148 % at ss: met |
| `rlatch_clk_q` | <= 25 ps | 19.358 ps at tt: met | 24.105 ps at ss: met |
| `rlatch_fmax` | >= 10 GHz | 22.5 GHz at tt: met | 17.5 GHz at ss: met |
| `rlatch_fmax_stretch` | >= 20 GHz (stretch) | 22.5 GHz at tt: met (stretch) | 17.5 GHz at ss: missed (stretch) |
| `rlatch_vce` | <= 1.6 V (at vdd 2.5, 2.625 V) | 0.9892 V at tt vdd=2.5: met | 0.9941 V at ss vdd=2.5: met |
| `rlatch_vce_min_bv` | <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) | 0.9892 V at tt vdd=2.5: met (stretch) | 0.9941 V at ss vdd=2.5: met (stretch) |

Area: the bounding box of build/gds/gobi_rlatch_1.gds (klayout.db; `python3 -m gobi_slice.build gds gobi_rlatch_1`), 62.88 x 15.12 um = 950.75 um2, 131 sites of 0.48 um.
<!-- end generated: measured -->

`rlatch_clk_q` is met at ss by under 1 ps, into the bench's bare pair and on the stated
clock. Into the D pins of a second gobi_rlatch_1 the row is missed at ss with the same
clock. No bench of the project clocks this latch from gobi_ckbuf_1 (signoff/pending,
`plan:ckbuf:latch_clock_levels`).

The rate search: the least signed Q - Q_N at the sample points, for each rate.

<!-- generated: search by `python3 -m gobi_slice.datasheet gobi_rlatch_1` from `signoff sim signoff/gobi.toml rlatch --corner tt` and `... --corner ss`; do not edit down to the end mark -->
The rate search of bench rlatch (run.log, lines `* fmax search`): the least signed Q - Q_N at the sample points, in mV, comparator levels / own levels; "not run" where the search had stopped. Run: `signoff sim signoff/gobi.toml rlatch --corner tt` and `... --corner ss`.

| rate (GHz) | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| 2.5 | 181 / 181 | 181 / 181 | 195 / 195 | 195 / 195 | 196 / 196 |
| 5 | 183 / 183 | 184 / 184 | 201 / 201 | 202 / 202 | 202 / 203 |
| 7.5 | 191 / 191 | 192 / 192 | 213 / 213 | 214 / 214 | 215 / 215 |
| 10 | 200 / 200 | 201 / 201 | 219 / 221 | 221 / 222 | 223 / 224 |
| 12.5 | 206 / 206 | 207 / 208 | 216 / 218 | 218 / 220 | 221 / 223 |
| 15 | 204 / 205 | 207 / 207 | 199 / 202 | 202 / 205 | 205 / 208 |
| 17.5 | 195 / 196 | 198 / 199 | 171 / 174 | 175 / 178 | 178 / 181 |
| 20 | 178 / 179 | 181 / 182 | 134 / 138 | 138 / 142 | 141 / 145 |
| 22.5 | 155 / 156 | 158 / 159 | not run / not run | not run / not run | not run / not run |
| 25 | 126 / 127 | 130 / 131 | not run / not run | not run / not run | not run / not run |
<!-- end generated: search -->

Notes:
- The bench leaves the power-up of its hold test (the first 1 ns, in which every source
  ramps up from 0) out of the raw file, so neither `vce_max_v` nor the headroom table
  covers it.
- While tracking (operating point, CK high, D high) the tracking pair carries the tail
  plus the td bleed, so the low level sits lower than while holding (Levels below).
- The threshold of the bench's fmax and hold checks is |Q - Q_N| >= 150 mV. A CML pair's
  outputs sit at VCC and VCC - I R, so Q - Q_N swings only +-I R, and 300 mV peak to
  peak, differential, is the 150 mV single-ended row.
- **Node capacitance.** The capacitance of Q and Q_N while tracking, which the paper's RC
  bound needs (below), is made by no committed bench: it waits for the study's committed
  AC deck (signoff/pending, row plan:study:tracking_c), and is not in these tables.

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC = v(b) - v(c) over the operating
points and the transients of both passes (from 1 ns on, after the bench's power-up),
read by `gobi_slice.headroom` from the runs' raw files:

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_rlatch_1` from `signoff sim signoff/gobi.toml rlatch --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Bench rlatch, both passes: operating points, and every transient from 1 ns on (after the power-up of the hold test). Run: `signoff sim signoff/gobi.toml rlatch --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| XQ3 (tracking, D) | largest VCE | 0.8797 | 0.8827 | 0.8338 | 0.8371 | 0.8403 |
|  | smallest VCE | 0.5340 | 0.5308 | 0.4649 | 0.4619 | 0.4588 |
|  | largest VBC | +0.227 | +0.232 | +0.239 | +0.244 | +0.249 |
| XQ4 (tracking, D_N) | largest VCE | 0.8820 | 0.8852 | 0.8363 | 0.8396 | 0.8427 |
|  | smallest VCE | 0.5321 | 0.5289 | 0.4632 | 0.4602 | 0.4571 |
|  | largest VBC | +0.229 | +0.234 | +0.240 | +0.245 | +0.250 |
| XQ5 (latching, base Q) | largest VCE | 0.8412 | 0.8421 | 0.7969 | 0.7975 | 0.7982 |
|  | smallest VCE | 0.5034 | 0.5002 | 0.4352 | 0.4322 | 0.4290 |
|  | largest VBC | +0.262 | +0.266 | +0.277 | +0.282 | +0.286 |
| XQ6 (latching, base Q_N) | largest VCE | 0.8407 | 0.8416 | 0.7969 | 0.7977 | 0.7985 |
|  | smallest VCE | 0.5044 | 0.5011 | 0.4361 | 0.4332 | 0.4300 |
|  | largest VBC | +0.263 | +0.268 | +0.278 | +0.282 | +0.286 |
| XQ1 (clock, CK) | largest VCE | 0.9547 | 0.9528 | 0.9633 | 0.9611 | 0.9589 |
|  | smallest VCE | 0.8003 | 0.7976 | 0.8032 | 0.8001 | 0.7972 |
|  | largest VBC | +0.024 | +0.027 | -0.023 | -0.020 | -0.017 |
| XQ2 (clock, CK_N) | largest VCE | 0.9892 | 0.9873 | 0.9964 | 0.9941 | 0.9920 |
|  | smallest VCE | 0.7578 | 0.7554 | 0.7551 | 0.7526 | 0.7501 |
|  | largest VBC | +0.064 | +0.066 | +0.024 | +0.027 | +0.030 |
| XT1 (tail) | largest VCE | 0.6687 | 0.7936 | 0.5709 | 0.6956 | 0.8202 |
|  | smallest VCE | 0.5996 | 0.7242 | 0.5097 | 0.6341 | 0.7587 |
|  | largest VBC | +0.220 | +0.096 | +0.268 | +0.144 | +0.019 |

Worst of the table: largest VCE 0.9964 V (XQ2 (clock, CK_N), ss 2.375 V; xdut.xq2 at 1.407e-09 s (plot 12, transient analysis)); smallest VCE 0.4290 V (XQ5 (latching, base Q), ss 2.625 V; xdut.xq5 at 1.726e-09 s (plot 20, transient analysis)); largest VBC +0.286 V (XQ6 (latching, base Q_N), ss 2.625 V; xdut.xq6 at 1.771e-09 s (plot 15, transient analysis)).
<!-- end generated: headroom -->

The stack is VCC-referred down to the clock pair, so the pairs' VCE moves by a few mV
between 2.5 V and 2.625 V, while the tail's takes the whole change in VCC. The largest
VBC is on the latching pair at ss, on the on-side while its collector sits at the low
level; it stays well below the 0.4 V saturation aim. The tail's smallest VCE at ss
2.375 V is close to the 0.5 V from which the row `tail_compliance` measures.

Levels at the bench's operating points (pass 1 and pass 2; CK high, D high):

<!-- generated: levels by `python3 -m gobi_slice.datasheet gobi_rlatch_1` from `signoff sim signoff/gobi.toml rlatch --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Levels at the operating point(s) of bench rlatch (pass 1 / pass 2 (CK high, D high)), in V. Run: `signoff sim signoff/gobi.toml rlatch --corner tt` and `... --corner ss`.

| node | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| Q (`q`) | 2.4992 / 2.4994 | 2.6242 / 2.6244 | 2.3727 / 2.3735 | 2.4976 / 2.4985 | 2.6226 / 2.6235 |
| Q_N (`qn`) | 2.2542 / 2.2540 | 2.3742 / 2.3742 | 2.1169 / 2.1160 | 2.2369 / 2.2362 | 2.3570 / 2.3563 |
| D (`d`) | 2.4700 / 2.4674 | 2.5950 / 2.5900 | 2.3450 / 2.3422 | 2.4700 / 2.4649 | 2.5950 / 2.5876 |
| td (tracking emitters) (`xdut.td`) | 1.6453 / 1.6427 | 1.7699 / 1.7649 | 1.5625 / 1.5596 | 1.6870 / 1.6818 | 1.8115 / 1.8040 |
| tl (latching emitters) (`xdut.tl`) | 1.7323 / 1.7325 | 1.8554 / 1.8555 | 1.6630 / 1.6639 | 1.7856 / 1.7865 | 1.9083 / 1.9092 |
| CK (`ck`) | 1.6500 / 1.6500 | 1.7750 / 1.7750 | 1.5250 / 1.5250 | 1.6500 / 1.6500 | 1.7750 / 1.7750 |
| tail (clock emitters) (`xdut.tail`) | 0.8312 / 0.8312 | 0.9561 / 0.9561 | 0.7486 / 0.7486 | 0.8735 / 0.8735 | 0.9985 / 0.9985 |
| VB (`vb`) | 0.9820 / 0.9820 | 0.9820 / 0.9820 | 0.9549 / 0.9549 | 0.9549 / 0.9549 | 0.9549 / 0.9549 |
| XT1 emitter (`xdut.xt1_e1`) | 0.1628 / 0.1628 | 0.1630 / 0.1630 | 0.1777 / 0.1777 | 0.1780 / 0.1780 | 0.1782 / 0.1782 |
<!-- end generated: levels -->

## The paper's RC bound (its eq. 16)

RC < (T_clk/2) / ln(V_K/(V_LSB/2) + 1), for the worst case in which the tracking pair
sees only V_LSB/2 after a full-scale latch.
- **R.** At tt, 260 x 2.6/1.012 x 0.99684 + 70 = 736 Ohm, the kit's formula. At ss,
  rsh 286 Ohm/sq (res_wcs) and tc1 170e-6 at 85 C give about 812 Ohm (estimate: the
  contact part is scaled as the sheet).
- **C.** Not measured by a committed run: it waits for the study's committed AC deck
  (plan:study:tracking_c). A scratch AC run of 2026-12-22 (tracking, D balanced, a
  differential AC current into Q / Q_N, C = Im(Y)/omega per side) gave 28.5 fF at tt and
  31.0 fF at ss per output, wiring and the load pair included, on the cell with 2.8 um
  loads; that deck is not kept and the figures cannot be repeated from the repository.
- **RC with those figures.** 21.0 ps at tt, about 25.2 ps at ss.
- **Bound at 10 GHz.** T_clk/2 = 50 ps and V_LSB = 31 mV.
  - With V_K = 2 kT/q (an ideal bipolar pair), V_K = 51.7 mV at 27 C and the bound is
    34.1 ps; V_K = 61.5 mV at 85 C and the bound is 31.2 ps.
  - With the paper's V_K = 70 mV, the bound is 29.3 ps.
  - With the scratch C, the cell would meet the bound by 4.1 ps (70 mV) to 6.0 ps
    (2 kT/q) at ss, and by 8.3 to 13.1 ps at tt. This V_K was not measured on this
    cell's pair.
- **Effective clock period.** The paper takes the time in which the clock pair carries
  more than I/2 (78 ps for its 10 GHz clock, in place of 100 ps). With that, the bound
  at 10 GHz becomes 22.8 ps (70 mV) or 24.3 ps (2 kT/q at 85 C), below the ss RC of
  about 25.2 ps from the scratch C. This cell's effective period at 10 GHz with 10 ps
  edges was not measured.
- **fmax is not this case.** The bench's fmax drives full-swing data, not the paper's
  V_LSB/2 worst case, so fmax is not a check of eq. 16.

## Layout

Recipe: cells/gobi_rlatch_1/layout.py. The row is gobi_tail_1 | XR2 | XB1 | XQ3 XQ1 XQ5
XQ6 XQ2 XQ4 | XB2 | XR1, with the HBTs at fp.DEVICE_Y, 7.04 um apart. The three pairs
sit at mirrored places about x = 36.32 um. The latching pair is in the middle, so that
the cross-coupled feedback is two short straps that can be told apart:
- XQ5 base -> Q lane: Metal3 at y 4.2 um;
- XQ6 base -> Q_N lane: Metal3 at y 4.9 um;

both drawn by `feedback_strap()` from the table `FEEDBACK`. Buses:
- td: Metal3, y 10.5;
- tl: Metal3, y 11.7;
- tail: Metal3, y 5.75, which meets the tail cell's collector through a Metal2 strap at
  x 1.5;
- output bars: Metal2, y 13.2, labelled Q and Q_N;
- input pins: Metal2, y 3.3, under each base.

Why this placement:
- An earlier draft put the latching pair at the row's ends, with two 40 um feedback
  bars side by side. They put 5.3 fF between Q and Q_N, and the extracted clock-to-Q at
  tt was 28 ps.
- A second draft kept the tail bus beside td. That coupling cost about 2 to 4 ps at ss.
  These drafts' runs were scratch runs of 2026-12-22: not kept, and not repeatable from
  the repository.

## Faults (design review R7)

Two patches for `patch -p1` against cells/gobi_rlatch_1/layout.py, in tests/faults/:
- **rlatch_feedback_cut.patch.** XQ5's feedback strap is not drawn, so its base floats.
- **rlatch_clk_data_swap.patch.** The pins D / D_N sit on the clock pair's bases, and
  CK / CK_N on the tracking pair's.

signoff/gobi.toml holds three [[fault]] entries for each patch (`lvs`, `logic` and
`spec:rlatch_fmax`); `signoff run signoff/gobi.toml --only faults` plants each in a copy
of the project and checks that its check fails. With either fault the bench's hold check
fails and it prints fmax_ghz = 0; lvs finds the cut feedback as a missing npn13g2 base on
Q, and the swap as devices wired differently. (These were seen in a run of a scratch
configuration of 2026-12-22 20:32 UTC, whose report is not kept.)

## Not run

- Mismatch: no row asks for it.
- The paper's worst case (V_LSB/2 input after a full-scale latch) as a simulation.
- The effective clock period in this cell, and the node capacitance (above).

## Library views

The Liberty's clock-to-output tables and the bench's `clk_q_ps` (Measured, above) are not
one figure: the bench loads Q and Q_N with the next latch's input pair into a 250 uA sink
and times from the CK / CK_N crossing with 10 ps clock edges, while the tables load both
outputs with a capacitor (5 to 40 fF), drive a straight ramp of 5 to 30 ps (20-80 %) and
time from the clock's 50 % to the output's 50 % of its settled swing on that edge, as
signoff's arcs check does.

The CK -> Q, setup and hold tables drive CK_N as the complement of CK on the same ramp
and take every time from CK's 50 %, where the pair crosses. gobi_ckbuf_1's falling output
is its slower edge, so on that clock the CK - CK_N crossing comes after CK's 50 % at the
opening edge (CK rising) and before it at the closing edge (CK falling). CK -> Q is then
longer than the tables give, and the latch closes earlier than its setup and hold tables
take it to, so the tables do not hold for that clock.

<!-- generated: liberty by `python3 -m gobi_slice.datasheet gobi_rlatch_1` from `python3 -m gobi_slice.characterise tt|ss` and `python3 -m gobi_slice.build liberty tt|ss` (`make`); do not edit down to the end mark -->
The library's own Liberty files, build/lib/gobi_slice_tt.lib and gobi_slice_ss.lib (`make` writes them from the characteriser's runs on the extracted netlist; lib/ holds the committed copies, which signoff's `rebuilt` holds equal), read by `python3 -m gobi_slice.datasheet`. What they say of timing follows the table.

| figure | tt 2.5 V | ss 2.375 V |
|---|---|---|
| `cell_leakage_power` (static power from VCC, mW) | 0.8344 | 0.7633 |
| input pin capacitance, D (fF) | 8.57 | 9.80 |
| input pin capacitance, D_N (fF) | 8.60 | 9.82 |
| input pin capacitance, CK (fF) | 6.11 | 6.96 |
| input pin capacitance, CK_N (fF) | 6.13 | 6.98 |
| input pin capacitance, VB (fF) | 13.38 | 13.94 |
| input pin capacitance, VB_EF (fF) | 8.95 | 8.95 |
| `area` (um2) | 950.75 | 950.75 |

Timing at tt 2.5 V (gobi_slice_tt.lib): CK to Q at the opening edge (CK rising, CK_N falling), rising_edge, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 18.39 / 20.64; 30.38 / 26.42 | 23.96 / 26.91; 39.93 / 36.97 | 38.39 / 42.10; 65.63 / 63.59 |
| 15 ps | 17.85 / 16.45; 32.95 / 21.58 | 22.72 / 22.86; 41.49 / 33.16 | 36.60 / 38.88; 65.83 / 61.98 |
| 30 ps | 17.81 / 18.65; 34.92 / 17.07 | 23.25 / 23.35; 42.62 / 28.71 | 36.89 / 36.98; 66.52 / 58.12 |

Setup and hold at tt of D against CK falling (the closing edge; `setup_falling`, `hold_falling`), in ps, by the clock's transition:

| constraint | 5 ps | 15 ps | 30 ps |
|---|---|---|---|
| setup, D rising (`rise_constraint`) | 10.00 | 10.00 | 9.00 |
| setup, D falling (`fall_constraint`) | 9.50 | 9.50 | 9.00 |
| hold, D rising (`rise_constraint`) | -1.50 | 0.00 | 0.50 |
| hold, D falling (`fall_constraint`) | -1.50 | 0.00 | 0.50 |

Timing at ss 2.375 V (gobi_slice_ss.lib): CK to Q at the opening edge (CK rising, CK_N falling), rising_edge, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 22.40 / 25.53; 36.20 / 31.44 | 28.51 / 32.32; 46.71 / 43.14 | 44.13 / 48.77; 74.42 / 72.26 |
| 15 ps | 21.70 / 21.16; 38.65 / 27.45 | 27.16 / 28.47; 48.26 / 40.11 | 42.28 / 45.58; 74.57 / 71.07 |
| 30 ps | 21.78 / 22.44; 41.19 / 21.58 | 27.72 / 27.44; 49.84 / 35.23 | 42.34 / 43.46; 75.48 / 67.00 |

Setup and hold at ss of D against CK falling (the closing edge; `setup_falling`, `hold_falling`), in ps, by the clock's transition:

| constraint | 5 ps | 15 ps | 30 ps |
|---|---|---|---|
| setup, D rising (`rise_constraint`) | 12.00 | 12.00 | 11.00 |
| setup, D falling (`fall_constraint`) | 11.50 | 12.00 | 10.50 |
| hold, D rising (`rise_constraint`) | -1.50 | 0.00 | 1.00 |
| hold, D falling (`fall_constraint`) | -1.00 | 0.00 | 1.00 |
<!-- end generated: liberty -->

## Against kit cells

The kit's nearest cells are its latch, sg13g2_dlhq_1 (transparent while GATE is high),
and its flip-flop, sg13g2_dfrbpq_1 (rising CLK, RESET_B), of which a master-slave pair of
these latches would take the place.

<!-- generated: kit by `python3 -m gobi_slice.datasheet gobi_rlatch_1` from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.lef, `signoff sim signoff/gobi.toml rlatch --corner tt` and `... --corner ss`, build/gds/gobi_rlatch_1.gds; do not edit down to the end mark -->
The kit's cells from its own Liberty (sg13g2_stdcell_typ_1p20V_25C.lib, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) and LEF (sg13g2_stdcell.lef), read by `python3 -m gobi_slice.datasheet`: area (Liberty `area`, equal to the LEF SIZE), `cell_leakage_power`, and the arc's `cell_rise` / `cell_fall` at the tables' first index point. gobi_rlatch_1: area from its GDS, delay and static power from the runs `signoff sim signoff/gobi.toml rlatch --corner tt` and `... --corner ss`.

| cell | conditions | area | delay | static power |
|---|---|---|---|---|
| sg13g2_dlhq_1: latch | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 30.8448 um2 (8.16 x 3.78 um) | GATE to Q: rise 150.5 ps, fall 160.6 ps, at 18.6 ps input slew and 1.0 fF | 368.537 pW (leakage) |
| sg13g2_dfrbpq_1: flip-flop (rising CLK, RESET_B) | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 48.9888 um2 (12.96 x 3.78 um) | CLK to Q: rise 156.3 ps, fall 154.3 ps, at 18.6 ps input slew and 1.0 fF | 510.517 pW (leakage) |
| gobi_rlatch_1 | tt 2.5 V, ss 2.375 V | 950.75 um2 (62.88 x 15.12 um) | CK to Q, 50 % of swing: 19.3 .. 19.4 ps (tt), 24.0 .. 24.1 ps (ss) | 0.835 mW (tt; the largest printed), 0.765 mW (ss; the largest printed) |

gobi_rlatch_1 / sg13g2_dlhq_1: area 30.8 x; gobi_rlatch_1 / sg13g2_dfrbpq_1: area 19.4 x. The kit's figures are at its own supply and are leakage only; a CML cell draws its static power whether it switches or not, and the kit cells' switching energy is not in this table.
<!-- end generated: kit -->

The CML latch is many times the kit latch's area and faster from the clock, and it draws
its static power whether it switches or not; the kit's figure is leakage only, at 1.2 V,
and its switching energy is not in this table.
