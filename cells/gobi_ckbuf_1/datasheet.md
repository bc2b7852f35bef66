# gobi_ckbuf_1: clock emitter-follower buffer

The clock buffer of one gobi_slice quantizer slice, one per slice (design review R13). It
takes the column's clock line and gives the same signal one VBE lower, at the level of
the latches' clock pairs, to the CK and CK_N pins of the slice's master and slave latch.
The parts:
- **Followers.** XQA, XQB: one npn13G2 (Nx = 1) a side, collector on VCC, base on A / A_N,
  emitter on Y / Y_N.
- **Sinks.** XQSA, XQSB: one npn13G2 (Nx = 1) a side with an rppd emitter resistor
  (w 0.5 um, l 9.5 um), base on the VB_EF track. The rppd is half as wide as
  gobi_sink_1's, so on the same VB_EF each sink carries about 120 / 220 of that cell's
  current, with an emitter drop near 0.6 V.

Logic: Y = A, Y_N = !A. Legal inputs are A ^ A_N (differential).

We sized it at the plan's 240 uA. A sink of 120 uA slews the roughly 22 fF of a slice's
clock node at about 5.5 mV/ps, so a 200 mV fall takes about 36 ps and fits in a 10 GHz
half period. The 15 ps delay row at ss is the tight one.

## Ports

| port | direction | level |
|---|---|---|
| A, A_N | input | the column's clock line: VCC-referred CML, high at vdd, low vdd - 0.20 |
| Y, Y_N | output | one VBE below the input, high about vdd - 0.80 (tt) / vdd - 0.75 (ss), low 200 mV lower (Levels) |
| VB | bias | the tails' track; it passes through and is not connected to any device here |
| VB_EF | bias input | the sinks' track, from the stated reference: 220 uA into a diode-connected gobi_sink_1 (OUT tied to VB_EF), as gobi_bias will give it |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE; the followers' collectors |
| VEE | supply | 0 V, the substrate; the sinks' emitter resistors return here |

The clock line's driver is not drawn. We take its high level at VCC, as a CML driver
with plain load resistors gives it, because that is the sinks' worst case for VCE. A line
at the comparator's levels (high VCC - 30 mV, 170 mV swing) would give about 30 mV less
swing and was not run.

Stated current: 240 uA in all from VEE, the two sinks' 120 uA. That is the value that the
ckbuf bench's `tail_err_pct` is measured against.

**Clock levels for the latches.** The latch benches drive CK between vdd - 1.10 and
vdd - 0.85 V (250 mV). This buffer gives about vdd - 1.00 to vdd - 0.80 V at tt and
vdd - 0.95 to vdd - 0.75 V at ss, a 200 mV swing about 50 mV (tt) to 100 mV (ss) higher
in the middle. The latches have not been run at these levels.

## The bench (benches/ckbuf.sp)

- **Bias.** VB_EF from an ideal 220 uA (`isink`) into a diode-connected gobi_sink_1. VB
  from 250 uA into a diode-connected gobi_tail_1, which feeds the load latches' tails.
- **Input.** A and A_N at the clock line's levels, high vdd and low vdd - 0.20, as
  straight ramps of 20 ps (16 ps from 10 to 90 %), the edges of bench ef.
- **Load.** One slice's clock: its extracted flip-flop, Y on CK and Y_N on CK_N, and 8 fF a
  side of the slice's clock wiring, about 110 um of 0.2 um Metal2 at the kit's Magic
  figures (18.2 aF/um2 and 34.8 aF/um to substrate). The bench holds two copies of the
  buffer on the same input, one into gobi_mstis_1 (the TIS slice) and one into gobi_msr_1
  (the R slice), and prints every figure for the TIS slice, then the R slice. The masters'
  data are held at the comparator's levels. The slice is not drawn yet, so the wiring is
  an estimate.
- **delay_ps.** From the input's 50 % crossing to the output's 50 % crossing (of that
  output's own settled levels): Y rise, Y_N fall, Y fall, Y_N rise.
- **fmax_ghz.** A clock at each rate of the list (5 to 25 GHz in 2.5 GHz steps, with the
  same 20 ps edges) for ten cycles. In each cycle after the first two, each output's
  peak-to-peak swing is taken, and a rate passes when the least of them is 150 mV or
  more. `fmax_ghz` is the highest rate up to which every rate passes, 0 if the first
  misses. `rate_swing_mv` gives the least swing per rate, so the step of 2.5 GHz bounds
  the figure's error.

## Measured

The tables between the `generated` marks are written by `python3 -m gobi_slice.datasheet
gobi_ckbuf_1`, which `make datasheets` runs (datasheets.mk), from the runs that each
table names: `signoff sim signoff/gobi.toml ckbuf --corner tt` and `--corner ss`, kept in
build/sim/ckbuf.tt and build/sim/ckbuf.ss.

<!-- generated: measured by `python3 -m gobi_slice.datasheet gobi_ckbuf_1` from `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`, build/gds/gobi_ckbuf_1.gds; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml ckbuf --corner tt` and `signoff sim signoff/gobi.toml ckbuf --corner ss`, each at the corner's own supply and at the supplies of the rows' `at`. Values in the order the bench prints them.

| figure | name | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V | rows |
|---|---|---|---|---|---|---|---|
| VEE pin current of gobi_ckbuf_1 (both sinks), TIS slice / R slice (uA) | `tail_ua` | 240.99 / 240.99 | 241.07 / 241.07 | 240.70 / 240.70 | 240.76 / 240.76 | 240.83 / 240.83 | none |
| its error against the stated 2 x 120 uA (%) | `tail_err_pct` | 0.413 / 0.413 | 0.445 / 0.445 | 0.292 / 0.292 | 0.318 / 0.318 | 0.348 / 0.348 | `ckbuf_tail` <= 10 % |
| Y high / Y low / Y_N high / Y_N low, TIS slice; then R slice (V) | `vhi` `vlo` `vhin` `vlon` | 1.7046 / 1.5045 / 1.7042 / 1.5044; 1.7045 / 1.5045 / 1.7041 / 1.5044 | 1.8296 / 1.6295 / 1.8292 / 1.6294; 1.8295 / 1.6295 / 1.8290 / 1.6294 | 1.6267 / 1.4266 / 1.6262 / 1.4266; 1.6264 / 1.4266 / 1.6259 / 1.4266 | 1.7517 / 1.5516 / 1.7512 / 1.5516; 1.7514 / 1.5516 / 1.7509 / 1.5516 | 1.8767 / 1.6766 / 1.8762 / 1.6766; 1.8764 / 1.6766 / 1.8759 / 1.6766 | none |
| single-ended swing, Y / Y_N, TIS slice; then R slice (mV) | `swing_mv` | 200.15 / 199.74; 200.05 / 199.62 | 200.15 / 199.74; 200.05 / 199.62 | 200.12 / 199.59; 199.84 / 199.28 | 200.12 / 199.59; 199.83 / 199.28 | 200.12 / 199.59; 199.83 / 199.28 | `ckbuf_swing` >= 150 mV |
| Y high level below VCC, TIS slice / R slice (mV) | `y_high_drop_mv` | 795.4 / 795.5 | 795.4 / 795.5 | 748.3 / 748.6 | 748.3 / 748.6 | 748.3 / 748.6 | none |
| Y low level below VCC, TIS slice / R slice (mV) | `y_low_drop_mv` | 995.5 / 995.5 | 995.5 / 995.5 | 948.4 / 948.4 | 948.4 / 948.4 | 948.4 / 948.4 | none |
| delay, 50 % of swing: Y rise, Y_N fall, Y fall, Y_N rise, TIS slice; then R slice (ps) | `delay_ps` | 4.63 / 27.39 / 24.25 / 4.95; 4.49 / 21.64 / 17.09 / 5.13 | 4.62 / 27.35 / 24.21 / 4.95; 4.48 / 21.84 / 17.04 / 5.13 | 5.65 / 29.32 / 26.34 / 6.01; 5.49 / 24.14 / 19.35 / 6.19 | 5.65 / 29.27 / 26.28 / 6.01; 5.49 / 23.79 / 19.29 / 6.18 | 5.64 / 29.23 / 26.23 / 6.00; 5.48 / 23.74 / 19.23 / 6.18 | `ckbuf_delay` <= 15 ps |
| least single-ended swing of Y and Y_N over cycles 2 to 9, TIS slice / R slice, per rate from 5 GHz in 2.5 GHz steps up to the first rate that both miss (mV) | `rate_swing_mv` | 197.6 / 198.4; 174.5 / 183.1; 143.8 / 153.7; 123.0 / 130.5 | 197.6 / 198.4; 174.6 / 183.2; 143.9 / 153.8; 123.1 / 130.7 | 194.3 / 196.1; 164.4 / 172.6; 134.6 / 141.6 | 194.3 / 196.2; 164.5 / 172.8; 134.8 / 141.8 | 194.4 / 196.2; 164.6 / 172.9; 134.9 / 142.0 | none |
| highest rate of the list up to which the swing stays at 150 mV or more, TIS slice / R slice (GHz) | `fmax_ghz` | 7.5 / 10.0 | 7.5 / 10.0 | 7.5 / 7.5 | 7.5 / 7.5 | 7.5 / 7.5 | `ckbuf_fmax` >= 10 GHz |
| largest VCE of any HBT of either gobi_ckbuf_1 (post script) (V) | `vce_max_v` | 1.1217 | 1.2464 | 0.9800 | 1.1049 | 1.2297 | `ckbuf_vce` <= 1.6 V (at vdd 2.5, 2.625 V); `ckbuf_vce_min_bv` <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) |
| static power, vdd x VEE pin current (the bench has no source on the cell's VCC pin; the inputs' base current is in the VEE pin) (mW) | vdd x `tail_ua` | 0.6025 / 0.6025 | 0.6328 / 0.6328 | 0.5717 / 0.5717 | 0.6019 / 0.6019 | 0.6322 / 0.6322 | none |

Printed by the bench and not in the table (crossing times, measures and flags from which the figures above are made): `vain`, `vaip`, `ta_up`, `ta_dn`, `vccv`, `tup`, `tdn`, `tupn`, `tdnn`, `rate_ghz`.

signoff's verdict on each row (spec/table.md of each run folder): worst value, where, status.

| row | limit | tt | ss |
|---|---|---|---|
| `ckbuf_swing` | >= 150 mV | 199.62 mV at tt: met | 199.28 mV at ss: met |
| `ckbuf_tail` | <= 10 % | 0.41297 % at tt: met | 0.29153 % at ss: met |
| `ckbuf_delay` | <= 15 ps | 27.389 ps at tt: missed | 29.316 ps at ss: missed |
| `ckbuf_fmax` | >= 10 GHz | 7.5 GHz at tt: missed | 7.5 GHz at ss: missed |
| `ckbuf_vce` | <= 1.6 V (at vdd 2.5, 2.625 V) | 1.2464 V at tt vdd=2.625: met | 1.2297 V at ss vdd=2.625: met |
| `ckbuf_vce_min_bv` | <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) | 1.2464 V at tt vdd=2.625: met (stretch) | 1.2297 V at ss vdd=2.625: met (stretch) |

Area: the bounding box of build/gds/gobi_ckbuf_1.gds (klayout.db; `python3 -m gobi_slice.build gds gobi_ckbuf_1`), 33.6 x 15.12 um = 508.03 um2, 70 sites of 0.48 um.
<!-- end generated: measured -->

The falling edges are the slow ones. Once a follower cuts off, its sink alone discharges
the output, so Y_N falls as A rises and Y falls as A falls.

## Levels

Operating point of the bench (A low, A_N high):

<!-- generated: levels by `python3 -m gobi_slice.datasheet gobi_ckbuf_1` from `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Levels at the operating point(s) of bench ckbuf (A low, A_N high; the copy into the TIS slice), in V. Run: `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`.

| node | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| A (`a`) | 2.3000 | 2.4250 | 2.1750 | 2.3000 | 2.4250 |
| A_N (`an`) | 2.5000 | 2.6250 | 2.3750 | 2.5000 | 2.6250 |
| Y (`yt`) | 1.5046 | 1.6296 | 1.4267 | 1.5517 | 1.6767 |
| Y_N (`ynt`) | 1.7043 | 1.8292 | 1.6263 | 1.7513 | 1.8763 |
| VB_EF (`vbef`) | 1.3936 | 1.3936 | 1.4102 | 1.4102 | 1.4103 |
| XQSA emitter, I RE (`xdutt.ea`) | 0.5980 | 0.5982 | 0.6616 | 0.6618 | 0.6620 |
| XQSB emitter, I RE (`xdutt.eb`) | 0.5983 | 0.5985 | 0.6619 | 0.6620 | 0.6622 |
<!-- end generated: levels -->

The stated output levels for signoff, Y = ["vdd - 0.93", "vdd - 0.82"] (a 0 at most
vdd - 0.93 V, a 1 at least vdd - 0.82 V), hold against `y_high_drop_mv` and
`y_low_drop_mv` at both corners. The least margin is the low level at ss, about 18 mV.

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC = v(b) - v(c) over the operating
point and the delay transient, read by `gobi_slice.headroom` from the runs' raw files.
Limits: VCE <= 1.6 V (binding), <= 1.4 V (stretch); VBC against 0.4 V (saturation).

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_ckbuf_1` from `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Bench ckbuf, operating point and the delay transient, both copies of the buffer. Run: `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| XQA (follower, Y) | largest VCE | 0.9957 | 0.9957 | 0.9486 | 0.9486 | 0.9486 |
|  | smallest VCE | 0.7940 | 0.7941 | 0.7468 | 0.7469 | 0.7469 |
|  | largest VBC | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| XQB (follower, Y_N) | largest VCE | 0.9956 | 0.9956 | 0.9484 | 0.9484 | 0.9484 |
|  | smallest VCE | 0.7957 | 0.7958 | 0.7487 | 0.7487 | 0.7487 |
|  | largest VBC | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| XQSA (sink of Y) | largest VCE | 1.1217 | 1.2464 | 0.9800 | 1.1049 | 1.2297 |
|  | smallest VCE | 0.8999 | 1.0247 | 0.7592 | 0.8839 | 1.0087 |
|  | largest VBC | -0.104 | -0.229 | -0.010 | -0.135 | -0.260 |
| XQSB (sink of Y_N) | largest VCE | 1.1059 | 1.2307 | 0.9645 | 1.0893 | 1.2141 |
|  | smallest VCE | 0.9080 | 1.0328 | 0.7670 | 0.8918 | 1.0165 |
|  | largest VBC | -0.113 | -0.238 | -0.019 | -0.144 | -0.269 |
| the bench's VB_EF reference (gobi_sink_1) | largest VCE | 0.8160 | 0.8160 | 0.7729 | 0.7729 | 0.7729 |
|  | smallest VCE | 0.8137 | 0.8137 | 0.7705 | 0.7705 | 0.7705 |
|  | largest VBC | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |

Worst of the table: largest VCE 1.2464 V (XQSA (sink of Y), tt 2.625 V; xdutr.xqsa at 2.699e-10 s (plot 2, transient analysis)); smallest VCE 0.7468 V (XQA (follower, Y), ss 2.375 V; xdutr.xqa at 2.777e-10 s (plot 2, transient analysis)); largest VBC +0.000 V (XQA (follower, Y), tt 2.5 V; xdutt.xqa at 2.2e-10 s (plot 2, transient analysis)).
<!-- end generated: headroom -->

The sinks' largest VCE is with the output high and A at VCC, the case of design review
R2: VCC - VBE(EF) - I RE, about 2.625 - 0.80 - 0.60 = 1.23 V at tt. The followers' largest
VCE is VBE + 0.20 V, with A at its low level.

## Hand check

**Sink current (tt).** The rppd is w = 0.5 um, l = 9.5 um, b = 0. By the kit's model
(resistors_mod.lib, res_typ: rsh_rppd 260 Ohm/sq, W = w + 0.006 + 0.006 = 0.512 um,
(1 - df sqrt(dp)) = 0.99684, rc = 35e-6 / w = 70 Ohm at each end), RE = 260 x 9.5 /
0.512 x 0.99684 + 2 x 70 = 4809.0 + 140 = 4949.0 Ohm. The sinks' emitters (`xdut.ea`,
`xdut.eb` in the Levels table) sit at about 0.599 V at tt, so I = 0.599 V / 4949 Ohm =
121 uA each, 242 uA for the pair against the 241.3 uA of the measured table.
tests/test_ckbuf_figures.py holds the two within 1 %.

**Falling delay (tt).** C on each output is about 2 x 6.17 fF of latch clock pins (the
tt Liberty), 8 fF of wiring and about 2 fF of the cell's own (its extracted wiring and the
sink's collector), about 22 fF. I / C = 120 uA / 22 fF = 5.5 mV/ps, so the 100 mV half
swing takes 18 ps from the start of the input's edge. The input's 50 % point is 10 ps
after that start, which leaves about 8 ps by hand, a floor under the falling delays of
the measured table, because the follower does not cut off at the start of the edge.

**Clock rate (tt).** At 15 GHz a half period is 33 ps, and the 20 ps input edge takes
the first 10 ps of it before the follower lets go, so the sink has about 23 ps at
5.5 mV/ps, about 130 mV. At 12.5 GHz (40 ps) it has about 30 ps, which is enough for the
whole 200 mV. That brackets the measured 12.5 GHz; tests/test_ckbuf_figures.py
recomputes each rate's swing from the bench's waveforms.

## Not run

- No mismatch samples.
- The latches have not been benched at this buffer's levels (see Ports).
- The 2.625 V points come from the rows' `at`. No separate `--at` run was made.
- The slice's clock wiring is an estimate until the slice is drawn.

## Library views

<!-- generated: liberty by `python3 -m gobi_slice.datasheet gobi_ckbuf_1` from `python3 -m gobi_slice.characterise tt|ss` and `python3 -m gobi_slice.build liberty tt|ss` (`make`); do not edit down to the end mark -->
The library's own Liberty files, build/lib/gobi_slice_tt.lib and gobi_slice_ss.lib (`make` writes them from the characteriser's runs on the extracted netlist; lib/ holds the committed copies, which signoff's `rebuilt` holds equal), read by `python3 -m gobi_slice.datasheet`. What they say of timing follows the table.

| figure | tt 2.5 V | ss 2.375 V |
|---|---|---|
| `cell_leakage_power` (static power from VCC, mW) | 0.6018 | 0.5700 |
| input pin capacitance, A (fF) | 2.41 | 2.62 |
| input pin capacitance, A_N (fF) | 2.41 | 2.62 |
| input pin capacitance, VB (fF) | 5.07 | 5.06 |
| input pin capacitance, VB_EF (fF) | 10.26 | 10.83 |
| `area` (um2) | 508.03 | 508.03 |

Timing at tt 2.5 V (gobi_slice_tt.lib): A to Y (A_N falling as A rises), combinational, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 1.60 / 3.88; 5.17 / 10.72 | 2.51 / 11.36; 5.63 / 22.07 | 4.01 / 31.78; 8.01 / 50.00 |
| 15 ps | 2.08 / 3.48; 15.07 / 15.90 | 3.57 / 8.67; 15.25 / 22.41 | 6.22 / 26.81; 15.97 / 48.57 |
| 30 ps | 2.28 / 2.99; 30.01 / 30.15 | 4.15 / 7.22; 30.11 / 31.69 | 7.77 / 21.64; 30.55 / 49.43 |

Timing at ss 2.375 V (gobi_slice_ss.lib): A to Y (A_N falling as A rises), combinational, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 1.96 / 4.17; 5.36 / 11.76 | 3.01 / 11.86; 6.26 / 23.58 | 4.78 / 32.48; 9.91 / 52.66 |
| 15 ps | 2.58 / 4.21; 15.15 / 16.34 | 4.34 / 9.61; 15.43 / 23.96 | 7.43 / 28.07; 16.99 / 51.19 |
| 30 ps | 2.85 / 3.75; 30.04 / 30.31 | 5.08 / 8.62; 30.23 / 32.42 | 9.36 / 23.54; 30.92 / 52.18 |

No clock: gobi_ckbuf_1 is combinational (Y = A, Y_N = !A): it carries the clock but has no clock pin of its own, so no clock-to-output delay, setup or hold.
<!-- end generated: liberty -->

## Against kit cells

The kit cell with the same function is a buffer (Y = A).

<!-- generated: kit by `python3 -m gobi_slice.datasheet gobi_ckbuf_1` from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.lef, `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`, build/gds/gobi_ckbuf_1.gds; do not edit down to the end mark -->
The kit's cells from its own Liberty (sg13g2_stdcell_typ_1p20V_25C.lib, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) and LEF (sg13g2_stdcell.lef), read by `python3 -m gobi_slice.datasheet`: area (Liberty `area`, equal to the LEF SIZE), `cell_leakage_power`, and the arc's `cell_rise` / `cell_fall` at the tables' first index point. gobi_ckbuf_1: area from its GDS, delay and static power from the runs `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`.

| cell | conditions | area | delay | static power |
|---|---|---|---|---|
| sg13g2_buf_1: buffer, the same function as Y = A | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 7.2576 um2 (1.92 x 3.78 um) | A to X: rise 49.7 ps, fall 52.7 ps, at 18.6 ps input slew and 1.0 fF | 110.317 pW (leakage) |
| gobi_ckbuf_1 | tt 2.5 V, ss 2.375 V | 508.03 um2 (33.6 x 15.12 um) | A to Y, 50 % of swing, one slice's clock load: 4.5 .. 27.4 ps (tt), 5.5 .. 29.3 ps (ss) | 0.602 mW (tt; the largest printed), 0.572 mW (ss; the largest printed) |

gobi_ckbuf_1 / sg13g2_buf_1: area 70.0 x. The kit's figures are at its own supply and are leakage only; a CML cell draws its static power whether it switches or not, and the kit cell's switching energy is not in this table.
<!-- end generated: kit -->
