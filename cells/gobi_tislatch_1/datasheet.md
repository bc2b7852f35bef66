# gobi_tislatch_1: CML latch with a transimpedance-stage (TIS) load

The TIS-latch of *A 4 bit 10 GS/s Flash ADC frontend in SiGe technology with very low power
consumption* (Ritter and Möller), Section III.B, Fig. 8, redesigned for npn13G2 at 2.5 V
(design review R4). Transparent while CK is high (Q follows D), holds while CK is low.
The parts (schematic `gobi_tislatch_1.spice`):
- **Latch core.** Tracking pair XD1/XD2 (bases D/D_N), latching pair XL1/XL2 (bases Q/Q_N),
  clock pair XC1/XC2 (bases CK/CK_N), all npn13G2 Nx = 1, on tail I_1.
- **TIS.** The core's collector nodes nq, nqn are the inputs of a differential TIS: pair
  XTA/XTB (bases nq/nqn, collectors Q/Q_N), loads R_C (XRCA/XRCB, rppd w 1 um l 1.3 um,
  404 Ohm) to VCC, shunt feedback R_F (XRFA/XRFB, rppd w 0.5 um l 2.2 um, 1.26 kOhm) from
  each output to its own input, tail I_2.
- **Keep-alive.** XRB (rhigh w 0.5 um l 2.2 um, one bend, 16.8 kOhm) joins the emitters of
  the tracking and the latching pair (nets et, el).
- **Tails.** I_1: XQ1 + XRE1 (npn13G2 + rppd w 1 um l 2.6 um, 738 Ohm, base on VB), a
  tail of the gobi_tail_1 kind drawn in the cell for 225 uA. I_2: XT2, XT3, XT4, three
  gobi_tail_1 (250 uA each) in parallel, 750 uA.

Resistor values: ngspice on the kit's typical models (res_typ, 27 C), in scratch decks of
2026-12-22 that are not kept (the values follow from the kit's formula, as in
tests/test_bench_figures.py's docstring).

Logic: Q = IQ, Q_N = IQN; latch enabled by CK, data D (recipe `FUNCTIONS`, `LATCH`).
Legal inputs: (CK ^ CK_N) & (D ^ D_N).

## Ports

| port | direction | level |
|---|---|---|
| Q, Q_N | output | VCC-referred CML: high about VCC - 0.11 V, low about VCC - 0.28 V (Levels, and the held swing in the measured table) |
| D, D_N | input | the comparator's outputs (high vdd - 0.03, low vdd - 0.20) or this latch's own (the bench's pass 2 takes the Q levels held in pass 1) |
| CK, CK_N | input (clock) | the benches' stated clock, low vdd - 1.10 V and high vdd - 0.85 V with 10 ps edges; gobi_ckbuf_1 gives the levels and edges of its own datasheet |
| VB | bias input | 250 uA into a diode-connected gobi_tail_1 |
| VB_EF | bias | second bias track, reserved in every row cell; not connected to any device here |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE |
| VEE | supply | 0 V, the substrate |

Stated current: 975 uA in all from VEE (I_1 225 uA + I_2 750 uA); the `tislatch`
bench's `tail_err_pct` is measured against it.

## The TIS design and why

The TIS works as the paper describes: the core's collector current I_1 flows from the
output through R_F into the input, so the output on the side that carries I_1 sits about
I_1 R_F above its input, and the latching pair holds with its bases on the outputs and its
collectors on the inputs of the same side (XL1: base Q, collector nq). That reading was
checked in ngspice: the latch stores with this polarity.

What fixes the values at 2.5 V (a: the high output's drop below VCC; s: the swing):
1. **Levels.** Data at the comparator's high level (VCC - 0.03 V) sit on the tracking
   pair, whose collector is a TIS input: VBC = VCC - 0.03 V - v(nq). The input of the
   side that carries I_1 is the lowest node, about VCC - (a + s + dVBE), dVBE being the
   TIS pair's VBE difference. At the paper's values (R_C 5 kOhm, I_2 225 uA, R_F 3.5 kOhm,
   I_1 80 uA) the inputs sit about 0.85 V below VCC, which saturates the tracking pair
   (design review R4). VBC <= 0.4 V needs a + s + dVBE <= 0.43 V.
2. **Current split.** R_C (I_QTA + I_1) = a and R_C I_QTB = a + s, so the TIS pair carries
   I_QTB - I_QTA = I_1 + s/R_C and I_2 = (2a + s)/R_C - I_1. For a small a the pair is
   nearly switched in the stored state: the swing is bounded by R_C (I_2 - I_1), and when
   I_QTA falls to a few percent dVBE grows and pulls the lowest input down. A first
   design with I_2 = 2 I_1 (I_1 225 uA, I_2 500 uA, R_C 635 Ohm, R_F 1.38 kOhm, 725 uA in
   all) met every locked row but put the tracking pair at VBC 0.44 V (tt) and 0.48 V (ss),
   its input 0.45 V below VCC. With I_2 = 3 I_1 = 750 uA, R_C can drop to 404 Ohm (a about
   0.11 V) and R_F to 1.26 kOhm while the held swing stays near 170 mV.
3. **Speed.** At the project's clock levels and the bench's load, a TIS-latch at the
   paper's current split was far from the rows in schematic runs (ideal tails, tt):
   I_1 80 uA, I_2 250 uA, R_C 1.75 kOhm, R_F 3.1 kOhm gave 34 ps clock-to-Q and stored
   only to 7.5 GHz. I_1 = 225 uA, the larger I_2, and the keep-alive resistor XRB (it saves
   recharging the tracking pair's emitter node at each rising clock edge) bring the
   extracted clock-to-Q to 21 ps at ss. In the layout the emitter buses et and el (Metal3)
   run 1.1 um apart, centre to centre (their mutual capacitance was 5 fF in a first drawing and cost about 5 ps
   at ss).
4. **Keep-alive cost.** XRB keeps a few uA in the tracking pair during the latching phase,
   and that current follows D, so the held swing is smaller while D pulls the other way
   (the bench measures the swing in that state).

Total current 975 uA against gobi_rlatch_1's 335 uA (its 250 uA tail and two bleeds) is
2.9 times, and against the R-latch's 250 uA tail alone 3.9 times; the paper's
TIS-latch drew 0.76 times its R-latch. At 2.5 V, with data at the comparator's levels,
no TIS point at a lower current was found that met clock-to-Q at ss after extraction and
kept the tracking pair's VBC near 0.4 V (the 725 uA point above meets the rows only).

The design steps (schematic decks and scans, and extracted variants with altered resistor
values or one added tail in copies of signoff's run folders, 2026-12-22 19:05 to
20:35 UTC) were scratch runs: they are not kept in the repository and cannot be repeated
from it, and their figures above stand as those runs printed them. They are not results.

## Measured

The tables between the `generated` marks are written by `python3 -m gobi_slice.datasheet
gobi_tislatch_1`, which `make datasheets` runs (datasheets.mk). It reads the runs that
each table names: `signoff sim signoff/gobi.toml tislatch --corner tt` and `--corner ss`,
which `make datasheets` keeps in build/sim/tislatch.tt and build/sim/tislatch.ss. signoff
extracts build/gds/*.gds with Magic for each run and runs the bench in ngspice with one
thread, so the tables are the same on every rebuild of the same GDS; signoff's `rebuilt`
check compares this page with the one just built.

Bench benches/tislatch.sp on the shared latch control block, benches/latch_control.inc,
which every latch bench includes. Load: the next latch's data pair as a bare pair (two
npn13G2, 250 uA ideal sink), which loads Q less than a drawn latch's D pins. Pass 1 drives data at the comparator's levels, pass 2 at the Q levels that
the latch held in pass 1. `clk_q_ps` is the later of Q and Q_N to reach 50 % of its own
swing, once per opening edge; `clk_q_diff_ps`, the crossing of Q - Q_N, is printed beside
it and binds nothing (design review R15). Before that bench, this cell was measured by a
deck of its own whose fmax sample fell inside its 10 ps opening clock edge at high rates
and gave 15 GHz (tt) and 12.5 GHz (ss); the shared bench gives the figures below.

<!-- generated: measured by `python3 -m gobi_slice.datasheet gobi_tislatch_1` from `signoff sim signoff/gobi.toml tislatch --corner tt` and `... --corner ss`, build/gds/gobi_tislatch_1.gds; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml tislatch --corner tt` and `signoff sim signoff/gobi.toml tislatch --corner ss`, each at the corner's own supply and at the supplies of the rows' `at`. Values in the order the bench prints them.

| figure | name | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V | rows |
|---|---|---|---|---|---|---|---|
| VEE pin current (op, CK high, D high), pass 1 / pass 2 (uA) | `tail_ua` | 974.40 / 974.40 | 976.13 / 976.13 | 965.92 / 965.92 | 967.36 / 967.36 | 968.95 / 968.95 | none |
| its error against the stated 975 uA (%) | `tail_err_pct` | 0.061 / 0.062 | 0.116 / 0.116 | 0.931 / 0.931 | 0.783 / 0.783 | 0.620 / 0.620 | `tislatch_tail` <= 10 % |
| static power, v(VCC) x VCC pin current (op), pass 1 / pass 2 (mW) | `power_mw` | 2.4323 / 2.4323 | 2.5585 / 2.5585 | 2.2852 / 2.2853 | 2.4091 / 2.4091 | 2.5338 / 2.5339 | none |
| Q high / Q low / Q_N high / Q_N low held against D, pass 1; then pass 2 (V) | `vhi` `vlo` `vhin` `vlon` | 2.3881 / 2.2200 / 2.3876 / 2.2196; 2.3905 / 2.2176 / 2.3900 / 2.2172 | 2.5131 / 2.3447 / 2.5125 / 2.3444; 2.5155 / 2.3423 / 2.5149 / 2.3420 | 2.2506 / 2.0789 / 2.2501 / 2.0785; 2.2535 / 2.0761 / 2.2530 / 2.0756 | 2.3756 / 2.2037 / 2.3750 / 2.2033; 2.3784 / 2.2008 / 2.3779 / 2.2005 | 2.5005 / 2.3285 / 2.5000 / 2.3281; 2.5034 / 2.3256 / 2.5028 / 2.3253 | none |
| single-ended held swing, Q / Q_N, pass 1; then pass 2 (mV) | `swing_mv` | 168.15 / 167.99; 172.95 / 172.79 | 168.34 / 168.10; 173.14 / 172.90 | 171.72 / 171.63; 177.41 / 177.32 | 171.89 / 171.72; 177.58 / 177.41 | 172.09 / 171.83; 177.79 / 177.53 | `tislatch_swing` >= 150 mV |
| Q - Q_N after 2 ns holding 1 / holding 0, pass 1; then pass 2 (V) | `hold1` `hold0` | 0.1686 / -0.1676; 0.1734 / -0.1724 | 0.1687 / -0.1677; 0.1735 / -0.1726 | 0.1722 / -0.1712; 0.1778 / -0.1769 | 0.1723 / -0.1713; 0.1779 / -0.1770 | 0.1724 / -0.1715; 0.1781 / -0.1772 | none |
| clock to the later output at 50 % of its own swing, opening with D low / D high, pass 1; then pass 2 (ps) | `clk_q_ps` | 15.32 / 15.36; 16.15 / 16.19 | 15.31 / 15.34; 16.13 / 16.17 | 20.27 / 20.31; 21.35 / 21.39 | 20.24 / 20.28; 21.32 / 21.35 | 20.21 / 20.25; 21.29 / 21.32 | `tislatch_clk_q` <= 25 ps |
| clock to Q - Q_N = 0, opening with D low / D high, pass 1; then pass 2 (ps) | `clk_q_diff_ps` | 15.10 / 15.10; 16.02 / 16.01 | 15.09 / 15.08; 16.00 / 15.99 | 19.91 / 19.90; 21.11 / 21.09 | 19.88 / 19.87; 21.08 / 21.06 | 19.86 / 19.84; 21.06 / 21.03 | none |
| highest clock rate of the list (2.5 GHz steps) up to which every rate stores the PRBS4 pattern, pass 1 / pass 2 (GHz) | `fmax_ghz` | 25.0 / 25.0 | 25.0 / 25.0 | 20.0 / 20.0 | 20.0 / 20.0 | 20.0 / 20.0 | `tislatch_fmax` >= 10 GHz; `tislatch_fmax_stretch` >= 20 GHz (stretch) |
| largest VCE of any HBT of the cell (post script) (V) | `vce_max_v` | 1.2031 | 1.3272 | 1.0804 | 1.2046 | 1.3287 | `tislatch_vce` <= 1.6 V (at vdd 2.5, 2.625 V); `tislatch_vce_min_bv` <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) |

Printed by the bench and not in the table (crossing times, measures and flags from which the figures above are made): `fmax_step_ghz`, `holdok`, `tck`, `qa`, `qb`, `qna`, `qnb`, `tq`, `tqn`, `tdq`, `dk`, `qk`.

signoff's verdict on each row (spec/table.md of each run folder): worst value, where, status.

| row | limit | tt | ss |
|---|---|---|---|
| `tislatch_swing` | >= 150 mV | 167.99 mV at tt: met | 171.63 mV at ss: met |
| `tislatch_tail` | <= 10 % | 0.061542 % at tt: met | 0.93122 % at ss: met |
| `tislatch_clk_q` | <= 25 ps | 16.189 ps at tt: met | 21.387 ps at ss: met |
| `tislatch_fmax` | >= 10 GHz | 25 GHz at tt: met | 20 GHz at ss: met |
| `tislatch_fmax_stretch` | >= 20 GHz (stretch) | 25 GHz at tt: met (stretch) | 20 GHz at ss: met (stretch) |
| `tislatch_vce` | <= 1.6 V (at vdd 2.5, 2.625 V) | 1.3272 V at tt vdd=2.625: met | 1.3287 V at ss vdd=2.625: met |
| `tislatch_vce_min_bv` | <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) | 1.3272 V at tt vdd=2.625: met (stretch) | 1.3287 V at ss vdd=2.625: met (stretch) |

Area: the bounding box of build/gds/gobi_tislatch_1.gds (klayout.db; `python3 -m gobi_slice.build gds gobi_tislatch_1`), 105.12 x 15.12 um = 1589.41 um2, 219 sites of 0.48 um.
<!-- end generated: measured -->

The rate search: the bench walks the rates upwards in each pass and stops at the first
that fails.

<!-- generated: search by `python3 -m gobi_slice.datasheet gobi_tislatch_1` from `signoff sim signoff/gobi.toml tislatch --corner tt` and `... --corner ss`; do not edit down to the end mark -->
The rate search of bench tislatch (run.log, lines `* fmax search`): the least signed Q - Q_N at the sample points, in mV, comparator levels / own levels; "not run" where the search had stopped. Run: `signoff sim signoff/gobi.toml tislatch --corner tt` and `... --corner ss`.

| rate (GHz) | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| 2.5 | 163 / 168 | 164 / 169 | 166 / 172 | 166 / 172 | 167 / 173 |
| 5 | 162 / 167 | 162 / 168 | 169 / 175 | 169 / 175 | 170 / 175 |
| 7.5 | 170 / 174 | 170 / 174 | 179 / 182 | 179 / 182 | 179 / 183 |
| 10 | 175 / 177 | 175 / 177 | 181 / 184 | 182 / 184 | 182 / 185 |
| 12.5 | 176 / 178 | 176 / 178 | 180 / 183 | 181 / 183 | 181 / 184 |
| 15 | 175 / 177 | 175 / 177 | 179 / 180 | 179 / 181 | 179 / 181 |
| 17.5 | 174 / 175 | 175 / 176 | 170 / 171 | 170 / 171 | 171 / 172 |
| 20 | 170 / 171 | 170 / 171 | 158 / 158 | 158 / 158 | 159 / 158 |
| 22.5 | 162 / 163 | 163 / 163 | 143 / 141 | 143 / 141 | 144 / 142 |
| 25 | 153 / 152 | 153 / 153 | not run / not run | not run / not run | not run / not run |
| 27.5 | 142 / 140 | 142 / 141 | not run / not run | not run / not run | not run / not run |
<!-- end generated: search -->

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC = v(b) - v(c) over the operating
points and every transient of both passes from 1 ns on (after the hold test's power-up),
read by `gobi_slice.headroom` from the runs' raw files; a pair gives the
worse of its two devices. The I_2 tails are the three gobi_tail_1 transistors (x10, x16,
x19 in the extracted netlist).

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_tislatch_1` from `signoff sim signoff/gobi.toml tislatch --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Bench tislatch, both passes: operating points, and every transient from 1 ns on (after the power-up of the hold test). Run: `signoff sim signoff/gobi.toml tislatch --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| XD1 / XD2 (tracking) | largest VCE | 0.6535 | 0.6531 | 0.5999 | 0.5995 | 0.5991 |
|  | smallest VCE | 0.3560 | 0.3554 | 0.2656 | 0.2651 | 0.2645 |
|  | largest VBC | +0.378 | +0.379 | +0.411 | +0.412 | +0.412 |
| XL1 / XL2 (latching) | largest VCE | 0.6806 | 0.6804 | 0.6284 | 0.6283 | 0.6281 |
|  | smallest VCE | 0.3934 | 0.3929 | 0.3080 | 0.3076 | 0.3072 |
|  | largest VBC | +0.308 | +0.309 | +0.330 | +0.330 | +0.331 |
| XC1 / XC2 (clock) | largest VCE | 0.9983 | 0.9986 | 1.0056 | 1.0059 | 1.0061 |
|  | smallest VCE | 0.7112 | 0.7110 | 0.6983 | 0.6981 | 0.6979 |
|  | largest VBC | +0.106 | +0.106 | +0.076 | +0.076 | +0.076 |
| XTA / XTB (TIS) | largest VCE | 1.0605 | 1.0611 | 1.0347 | 1.0352 | 1.0358 |
|  | smallest VCE | 0.8396 | 0.8396 | 0.8089 | 0.8089 | 0.8090 |
|  | largest VBC | +0.023 | +0.023 | +0.020 | +0.020 | +0.020 |
| XQ1 (I_1 tail) | largest VCE | 0.6716 | 0.7963 | 0.5755 | 0.7001 | 0.8248 |
|  | smallest VCE | 0.5957 | 0.7203 | 0.5075 | 0.6320 | 0.7566 |
|  | largest VBC | +0.221 | +0.097 | +0.266 | +0.142 | +0.017 |
| I_2 tails (gobi_tail_1: x10, x16, x19) | largest VCE | 1.2031 | 1.3272 | 1.0804 | 1.2046 | 1.3287 |
|  | smallest VCE | 1.1621 | 1.2862 | 1.0366 | 1.1607 | 1.2847 |
|  | largest VBC | -0.345 | -0.469 | -0.261 | -0.386 | -0.510 |

Worst of the table: largest VCE 1.3287 V (I_2 tails (gobi_tail_1: x10, x16, x19), ss 2.625 V; xdut.x16 at 1.05067e-09 s (plot 11, transient analysis)); smallest VCE 0.2645 V (XD1 / XD2 (tracking), ss 2.625 V; xdut.xd1 at 2.2e-09 s (plot 6, transient analysis)); largest VBC +0.412 V (XD1 / XD2 (tracking), ss 2.625 V; xdut.xd1 at 1.624e-09 s (plot 10, transient analysis)).
<!-- end generated: headroom -->

Levels at the bench's operating points (pass 1 and pass 2; CK high, D high):

<!-- generated: levels by `python3 -m gobi_slice.datasheet gobi_tislatch_1` from `signoff sim signoff/gobi.toml tislatch --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Levels at the operating point(s) of bench tislatch (pass 1 / pass 2 (CK high, D high)), in V. Run: `signoff sim signoff/gobi.toml tislatch --corner tt` and `... --corner ss`.

| node | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| Q (`q`) | 2.3942 / 2.3942 | 2.5190 / 2.5190 | 2.2578 / 2.2578 | 2.3826 / 2.3827 | 2.5075 / 2.5075 |
| Q_N (`qn`) | 2.2128 / 2.2128 | 2.3372 / 2.3372 | 2.0711 / 2.0710 | 2.1956 / 2.1955 | 2.3201 / 2.3200 |
| nq (TIS input) (`xdut.nq`) | 2.1137 / 2.1137 | 2.2381 / 2.2381 | 1.9562 / 1.9561 | 2.0807 / 2.0806 | 2.2050 / 2.2049 |
| nqn (TIS input) (`xdut.nqn`) | 2.2109 / 2.2108 | 2.3353 / 2.3353 | 2.0657 / 2.0657 | 2.1902 / 2.1902 | 2.3146 / 2.3147 |
| et (tracking emitters) (`xdut.et`) | 1.6544 / 1.5733 | 1.7793 / 1.6982 | 1.5730 / 1.4796 | 1.6979 / 1.6045 | 1.8229 / 1.7293 |
| el (latching emitters) (`xdut.el`) | 1.7013 / 1.6796 | 1.8262 / 1.8045 | 1.6293 / 1.6044 | 1.7542 / 1.7292 | 1.8790 / 1.8541 |
| ec (clock emitters) (`xdut.ec`) | 0.8347 / 0.8345 | 0.9597 / 0.9595 | 0.7531 / 0.7529 | 0.8780 / 0.8778 | 1.0030 / 1.0028 |
| et2 (TIS emitters) (`xdut.et2`) | 1.3507 / 1.3507 | 1.4751 / 1.4750 | 1.2399 / 1.2400 | 1.3644 / 1.3644 | 1.4887 / 1.4888 |
| D (`d`) | 2.4700 / 2.3881 | 2.5950 / 2.5131 | 2.3450 / 2.2507 | 2.4700 / 2.3756 | 2.5950 / 2.5005 |
| D_N (`dn`) | 2.3000 / 2.2200 | 2.4250 / 2.3448 | 2.1750 / 2.0789 | 2.3000 / 2.2037 | 2.4250 / 2.3285 |
| CK (`ck`) | 1.6500 / 1.6500 | 1.7750 / 1.7750 | 1.5250 / 1.5250 | 1.6500 / 1.6500 | 1.7750 / 1.7750 |
| CK_N (`ckn`) | 1.4000 / 1.4000 | 1.5250 / 1.5250 | 1.2750 / 1.2750 | 1.4000 / 1.4000 | 1.5250 / 1.5250 |
<!-- end generated: levels -->

Against the headroom table's aim for the top pairs (VCE >= about 0.4 V, VBC <= 0.4 V at both data
level ends): the tracking pair's VBC reaches about 0.4 V at ss, with the comparator's high
data on the transistor that is on and its collector on nq. The tracking pair's smallest
VCE is below 0.4 V at both corners, and the latching pair's at ss: at 85 C the VBE is
lower, so VBC 0.4 V is a VCE of about 0.3 V there (signoff/pending, plan:headroom:tislatch_saturation).
No VCE comes near the 1.6 V row; the largest is an I_2 tail at 2.625 V, below the 1.4 V
stretch value.

## Area and layout

The cell is one row (its size in the measured table's area line): one row of HBTs at the row height, gobi_tail_1 at the left
end and two at the right, I_1's tail and XRB between the clock pair; pairs mirrored about
x = 47.54 um. Pins on Metal2 (Q, Q_N, D, D_N at y 5.5 um; CK, CK_N at y 13.2 um), rails
and bias tracks as every row cell. The latching pair's feedback (XL1 base to Q, XL2 base
to Q_N) is drawn by `feedback_strap()` in layout.py; the clock and data pins by
`BASE_PORTS`. signoff's drc, lvs, pex, lef, original and abutment checks run on it in
`signoff run signoff/gobi.toml`.

## Not run, or not here

- No mismatch samples; no corner other than tt and ss.
- VCE and VBC are between terminal nets of the extracted netlist, not internal nodes.
- The paper's correlation method (Section III.C) is not run here (the study, step 5).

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

<!-- generated: liberty by `python3 -m gobi_slice.datasheet gobi_tislatch_1` from `python3 -m gobi_slice.characterise tt|ss` and `python3 -m gobi_slice.build liberty tt|ss` (`make`); do not edit down to the end mark -->
The library's own Liberty files, build/lib/gobi_slice_tt.lib and gobi_slice_ss.lib (`make` writes them from the characteriser's runs on the extracted netlist; lib/ holds the committed copies, which signoff's `rebuilt` holds equal), read by `python3 -m gobi_slice.datasheet`. What they say of timing follows the table.

| figure | tt 2.5 V | ss 2.375 V |
|---|---|---|
| `cell_leakage_power` (static power from VCC, mW) | 2.4319 | 2.2844 |
| input pin capacitance, D (fF) | 6.82 | 8.02 |
| input pin capacitance, D_N (fF) | 6.85 | 8.05 |
| input pin capacitance, CK (fF) | 6.33 | 7.19 |
| input pin capacitance, CK_N (fF) | 6.59 | 7.51 |
| input pin capacitance, VB (fF) | 39.70 | 42.34 |
| input pin capacitance, VB_EF (fF) | 15.85 | 15.83 |
| `area` (um2) | 1589.41 | 1589.41 |

Timing at tt 2.5 V (gobi_slice_tt.lib): CK to Q at the opening edge (CK rising, CK_N falling), rising_edge, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 15.01 / 16.18; 12.29 / 10.61 | 16.87 / 17.81; 14.11 / 12.10 | 21.42 / 21.59; 21.59 / 18.09 |
| 15 ps | 13.82 / 15.33; 12.04 / 9.80 | 15.55 / 16.81; 14.14 / 11.49 | 19.95 / 20.39; 22.21 / 17.88 |
| 30 ps | 14.13 / 16.44; 15.78 / 11.65 | 15.75 / 17.87; 17.45 / 13.18 | 19.81 / 21.25; 24.87 / 18.77 |

Setup and hold at tt of D against CK falling (the closing edge; `setup_falling`, `hold_falling`), in ps, by the clock's transition:

| constraint | 5 ps | 15 ps | 30 ps |
|---|---|---|---|
| setup, D rising (`rise_constraint`) | -0.50 | -2.50 | -3.00 |
| setup, D falling (`fall_constraint`) | -0.50 | -2.50 | -3.00 |
| hold, D rising (`rise_constraint`) | 5.00 | 6.50 | 8.50 |
| hold, D falling (`fall_constraint`) | 5.00 | 6.50 | 8.50 |

Timing at ss 2.375 V (gobi_slice_ss.lib): CK to Q at the opening edge (CK rising, CK_N falling), rising_edge, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 19.62 / 21.09; 15.90 / 13.65 | 21.68 / 22.96; 17.57 / 15.11 | 26.62 / 27.22; 24.45 / 20.91 |
| 15 ps | 17.87 / 19.71; 14.72 / 12.28 | 19.83 / 21.48; 16.79 / 14.03 | 24.67 / 25.59; 24.32 / 20.27 |
| 30 ps | 18.12 / 20.81; 18.78 / 14.05 | 20.02 / 22.48; 20.34 / 15.53 | 24.62 / 26.35; 26.93 / 21.08 |

Setup and hold at ss of D against CK falling (the closing edge; `setup_falling`, `hold_falling`), in ps, by the clock's transition:

| constraint | 5 ps | 15 ps | 30 ps |
|---|---|---|---|
| setup, D rising (`rise_constraint`) | 1.50 | -0.50 | -1.50 |
| setup, D falling (`fall_constraint`) | 1.50 | -0.50 | -1.50 |
| hold, D rising (`rise_constraint`) | 6.00 | 7.50 | 10.00 |
| hold, D falling (`fall_constraint`) | 6.00 | 7.50 | 10.00 |
<!-- end generated: liberty -->

## Against kit cells

The kit's nearest cells are its latch, sg13g2_dlhq_1 (transparent while GATE is high),
and its flip-flop, sg13g2_dfrbpq_1 (rising CLK, RESET_B), of which a master-slave pair of
these latches would take the place.

<!-- generated: kit by `python3 -m gobi_slice.datasheet gobi_tislatch_1` from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.lef, `signoff sim signoff/gobi.toml tislatch --corner tt` and `... --corner ss`, build/gds/gobi_tislatch_1.gds; do not edit down to the end mark -->
The kit's cells from its own Liberty (sg13g2_stdcell_typ_1p20V_25C.lib, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) and LEF (sg13g2_stdcell.lef), read by `python3 -m gobi_slice.datasheet`: area (Liberty `area`, equal to the LEF SIZE), `cell_leakage_power`, and the arc's `cell_rise` / `cell_fall` at the tables' first index point. gobi_tislatch_1: area from its GDS, delay and static power from the runs `signoff sim signoff/gobi.toml tislatch --corner tt` and `... --corner ss`.

| cell | conditions | area | delay | static power |
|---|---|---|---|---|
| sg13g2_dlhq_1: latch | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 30.8448 um2 (8.16 x 3.78 um) | GATE to Q: rise 150.5 ps, fall 160.6 ps, at 18.6 ps input slew and 1.0 fF | 368.537 pW (leakage) |
| sg13g2_dfrbpq_1: flip-flop (rising CLK, RESET_B) | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 48.9888 um2 (12.96 x 3.78 um) | CLK to Q: rise 156.3 ps, fall 154.3 ps, at 18.6 ps input slew and 1.0 fF | 510.517 pW (leakage) |
| gobi_tislatch_1 | tt 2.5 V, ss 2.375 V | 1589.41 um2 (105.12 x 15.12 um) | CK to Q, 50 % of swing: 15.3 .. 16.2 ps (tt), 20.3 .. 21.4 ps (ss) | 2.432 mW (tt; the largest printed), 2.285 mW (ss; the largest printed) |

gobi_tislatch_1 / sg13g2_dlhq_1: area 51.5 x; gobi_tislatch_1 / sg13g2_dfrbpq_1: area 32.4 x. The kit's figures are at its own supply and are leakage only; a CML cell draws its static power whether it switches or not, and the kit cells' switching energy is not in this table.
<!-- end generated: kit -->

The CML latch is many times the kit latch's area and faster from the clock, and it draws
its static power whether it switches or not; the kit's figure is leakage only, at 1.2 V,
and its switching energy is not in this table.
