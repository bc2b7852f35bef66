# gobi_ckbuf_1: clock emitter-follower buffer

The clock buffer of one gobi_slice quantizer slice, one per slice (design review R13). It
takes the column's clock line and gives the same signal one VBE lower, at the level of
the latches' clock pairs, to the CK and CK_N pins of the slice's flip-flop (gobi_msr_1 or
gobi_mstis_1).
The parts:
- **Followers.** XQA, XQB: one npn13G2 (Nx = 1) a side, collector on VCC, base on A / A_N,
  emitter on Y / Y_N.
- **Sinks.** XQSA, XQSB: one npn13G2 (Nx = 1) a side with an rppd emitter resistor
  (w 1 um, l 9.5 um), base on the VB_EF track. The rppd is gobi_sink_1's, 0.5 um
  shorter, so on the same VB_EF each sink carries about 230 uA against that cell's 220 uA,
  with an emitter drop near 0.58 V (tt).

Logic: Y = A, Y_N = !A. Legal inputs are A ^ A_N (differential).

The sinks are sized for the heavier slice. A falling output is pulled down by its sink
alone, and Y_N carries gobi_mstis_1's CK_N pin (27.1 fF at tt, 28.6 fF at ss in the
Liberty files) and 8 fF of slice wiring. At 230 uA a sink slews that at about 6 mV/ps, so
a 200 mV fall takes about 32 ps and fits in a 10 GHz half period. The 15 ps delay row at
ss into gobi_mstis_1 is the tight one.

## Ports

| port | direction | level |
|---|---|---|
| A, A_N | input | the column's clock line: VCC-referred CML, high at vdd, low vdd - 0.20 |
| Y, Y_N | output | one VBE below the input, high about vdd - 0.82 (tt) / vdd - 0.77 (ss), low 200 mV lower (Levels) |
| VB | bias | the tails' track; it passes through and is not connected to any device here |
| VB_EF | bias input | the sinks' track, from the stated reference: 220 uA into a diode-connected gobi_sink_1 (OUT tied to VB_EF), as gobi_bias will give it |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE; the followers' collectors |
| VEE | supply | 0 V, the substrate; the sinks' emitter resistors return here |

The clock line's driver is not drawn. We take its high level at VCC, as a CML driver
with plain load resistors gives it, because that is the sinks' worst case for VCE. A line
at the comparator's levels (high VCC - 30 mV, 170 mV swing) would give about 30 mV less
swing and was not run.

Stated current: 460 uA in all from VEE, the two sinks' 230 uA. That is the value that the
ckbuf bench's `tail_err_pct` is measured against.

**Clock levels for the latches.** The latch benches drive CK between vdd - 1.10 and
vdd - 0.85 V (250 mV). This buffer gives about vdd - 1.02 to vdd - 0.82 V at tt and
vdd - 0.97 to vdd - 0.77 V at ss, a 200 mV swing about 60 mV (tt) to 100 mV (ss) higher
in the middle. The latches and flip-flops have not been run at these levels.

## The bench (benches/ckbuf.sp)

- **Bias.** VB_EF from an ideal 220 uA (`isink`) into a diode-connected gobi_sink_1. VB
  from 250 uA into a diode-connected gobi_tail_1, which feeds the flip-flops' tails.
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
  more. `fmax_ghz` is, for each slice, the highest rate up to which every rate passes, 0
  if the first misses, and the list runs on until both slices have missed.
  `rate_swing_mv` gives each slice's least swing per rate, so the step of 2.5 GHz bounds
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
| VEE pin current of gobi_ckbuf_1 (both sinks), TIS slice / R slice (uA) | `tail_ua` | 459.16 / 459.16 | 459.41 / 459.41 | 455.25 / 455.25 | 455.45 / 455.45 | 455.67 / 455.67 | none |
| its error against the stated 2 x 230 uA (%) | `tail_err_pct` | 0.182 / 0.182 | 0.128 / 0.128 | 1.033 / 1.033 | 0.989 / 0.989 | 0.941 / 0.941 | `ckbuf_tail` <= 10 % |
| Y high / Y low / Y_N high / Y_N low, TIS slice; then R slice (V) | `vhi` `vlo` `vhin` `vlon` | 1.6845 / 1.4843 / 1.6838 / 1.4841; 1.6845 / 1.4843 / 1.6838 / 1.4841 | 1.8095 / 1.6093 / 1.8088 / 1.6091; 1.8094 / 1.6093 / 1.8087 / 1.6091 | 1.6026 / 1.4024 / 1.6019 / 1.4022; 1.6024 / 1.4024 / 1.6017 / 1.4023 | 1.7276 / 1.5274 / 1.7269 / 1.5273; 1.7275 / 1.5274 / 1.7267 / 1.5273 | 1.8526 / 1.6524 / 1.8518 / 1.6522; 1.8524 / 1.6524 / 1.8517 / 1.6522 | none |
| single-ended swing, Y / Y_N, TIS slice; then R slice (mV) | `swing_mv` | 200.18 / 199.74; 200.12 / 199.67 | 200.18 / 199.74; 200.12 / 199.67 | 200.19 / 199.62; 200.02 / 199.44 | 200.22 / 199.60; 200.05 / 199.40 | 200.19 / 199.62; 200.02 / 199.44 | `ckbuf_swing` >= 150 mV |
| Y high level below VCC, TIS slice / R slice (mV) | `y_high_drop_mv` | 815.5 / 815.5 | 815.5 / 815.6 | 772.4 / 772.6 | 772.4 / 772.5 | 772.4 / 772.6 | none |
| Y low level below VCC, TIS slice / R slice (mV) | `y_low_drop_mv` | 1015.7 / 1015.7 | 1015.7 / 1015.7 | 972.6 / 972.6 | 972.6 / 972.6 | 972.6 / 972.6 | none |
| delay, 50 % of swing: Y rise, Y_N fall, Y fall, Y_N rise, TIS slice; then R slice (ps) | `delay_ps` | 3.69 / 11.75 / 10.15 / 4.01; 3.53 / 8.02 / 6.68 / 4.16 | 3.68 / 11.72 / 10.12 / 4.00; 3.53 / 7.99 / 6.66 / 4.16 | 4.53 / 13.42 / 11.91 / 4.88; 4.36 / 9.65 / 8.18 / 5.04 | 4.53 / 13.37 / 11.89 / 4.88; 4.36 / 9.62 / 8.16 / 5.04 | 4.52 / 13.36 / 11.84 / 4.87; 4.35 / 9.52 / 8.13 / 5.04 | `ckbuf_delay` <= 15 ps |
| least single-ended swing of Y and Y_N over cycles 2 to 9, TIS slice / R slice, per rate from 5 GHz in 2.5 GHz steps up to the first rate that both miss (mV) | `rate_swing_mv` | 199.1 / 199.6; 198.4 / 199.2; 193.6 / 196.1; 179.5 / 186.0; 161.2 / 169.3; 144.6 / 151.9; 129.6 / 135.4 | 199.1 / 199.6; 198.4 / 199.2; 193.7 / 196.2; 179.6 / 186.1; 161.4 / 169.4; 144.7 / 152.1; 129.7 / 135.6 | 198.9 / 199.4; 196.7 / 197.9; 186.9 / 190.9; 168.7 / 174.7; 149.4 / 155.0; 132.4 / 136.7 | 198.9 / 199.4; 196.7 / 198.0; 186.9 / 190.9; 168.7 / 174.7; 149.6 / 155.0; 132.9 / 136.8 | 198.9 / 199.4; 196.7 / 198.0; 187.1 / 191.1; 168.9 / 175.1; 149.7 / 155.4; 132.6 / 137.1 | none |
| highest rate of the list up to which the swing stays at 150 mV or more, TIS slice / R slice (GHz) | `fmax_ghz` | 15.0 / 17.5 | 15.0 / 17.5 | 12.5 / 15.0 | 12.5 / 15.0 | 12.5 / 15.0 | `ckbuf_fmax` >= 10 GHz |
| largest VCE of any HBT of either gobi_ckbuf_1 (post script) (V) | `vce_max_v` | 1.1251 | 1.2498 | 0.9860 | 1.1110 | 1.2356 | `ckbuf_vce` <= 1.6 V (at vdd 2.5, 2.625 V); `ckbuf_vce_min_bv` <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) |
| static power, vdd x VEE pin current (the bench has no source on the cell's VCC pin; the inputs' base current is in the VEE pin) (mW) | vdd x `tail_ua` | 1.1479 / 1.1479 | 1.2060 / 1.2060 | 1.0812 / 1.0812 | 1.1386 / 1.1386 | 1.1961 / 1.1961 | none |

Printed by the bench and not in the table (crossing times, measures and flags from which the figures above are made): `vain`, `vaip`, `ta_up`, `ta_dn`, `vccv`, `tup_t`, `tdn_t`, `tupn_t`, `tdnn_t`, `tup_r`, `tdn_r`, `tupn_r`, `tdnn_r`, `rate_ghz`.

signoff's verdict on each row (spec/table.md of each run folder): worst value, where, status.

| row | limit | tt | ss |
|---|---|---|---|
| `ckbuf_swing` | >= 150 mV | 199.67 mV at tt: met | 199.44 mV at ss: met |
| `ckbuf_tail` | <= 10 % | 0.18195 % at tt: met | 1.033 % at ss: met |
| `ckbuf_delay` | <= 15 ps | 11.751 ps at tt: met | 13.419 ps at ss: met |
| `ckbuf_fmax` | >= 10 GHz | 15 GHz at tt: met | 12.5 GHz at ss: met |
| `ckbuf_vce` | <= 1.6 V (at vdd 2.5, 2.625 V) | 1.2498 V at tt vdd=2.625: met | 1.2356 V at ss vdd=2.625: met |
| `ckbuf_vce_min_bv` | <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) | 1.2498 V at tt vdd=2.625: met (stretch) | 1.2356 V at ss vdd=2.625: met (stretch) |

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
| Y (`yt`) | 1.4845 | 1.6094 | 1.4026 | 1.5276 | 1.6525 |
| Y_N (`ynt`) | 1.6839 | 1.8089 | 1.6020 | 1.7270 | 1.8520 |
| VB_EF (`vbef`) | 1.3920 | 1.3921 | 1.4058 | 1.4058 | 1.4059 |
| XQSA emitter, I RE (`xdutt.ea`) | 0.5762 | 0.5765 | 0.6328 | 0.6331 | 0.6334 |
| XQSB emitter, I RE (`xdutt.eb`) | 0.5766 | 0.5770 | 0.6333 | 0.6335 | 0.6338 |
<!-- end generated: levels -->

The stated output levels for signoff, Y = ["vdd - 0.93", "vdd - 0.82"] (a 0 at most
vdd - 0.93 V, a 1 at least vdd - 0.82 V), hold against `y_high_drop_mv` and
`y_low_drop_mv` at both corners. The least margin is the high level at tt, about 4 mV.

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC = v(b) - v(c) over the operating
point and the delay transient, read by `gobi_slice.headroom` from the runs' raw files.
Limits: VCE <= 1.6 V (binding), <= 1.4 V (stretch); VBC against 0.4 V (saturation).

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_ckbuf_1` from `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Bench ckbuf, operating point and the delay transient, both copies of the buffer. Run: `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| XQA (follower, Y) | largest VCE | 1.0160 | 1.0160 | 0.9729 | 0.9729 | 0.9729 |
|  | smallest VCE | 0.8134 | 0.8134 | 0.7702 | 0.7702 | 0.7702 |
|  | largest VBC | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| XQB (follower, Y_N) | largest VCE | 1.0159 | 1.0159 | 0.9728 | 0.9727 | 0.9728 |
|  | smallest VCE | 0.8161 | 0.8161 | 0.7730 | 0.7730 | 0.7730 |
|  | largest VBC | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| XQSA (sink of Y) | largest VCE | 1.1251 | 1.2498 | 0.9860 | 1.1110 | 1.2356 |
|  | smallest VCE | 0.8985 | 1.0232 | 0.7609 | 0.8860 | 1.0102 |
|  | largest VBC | -0.082 | -0.207 | +0.013 | -0.113 | -0.237 |
| XQSB (sink of Y_N) | largest VCE | 1.1073 | 1.2319 | 0.9687 | 1.0934 | 1.2181 |
|  | smallest VCE | 0.9091 | 1.0337 | 0.7709 | 0.8962 | 1.0203 |
|  | largest VBC | -0.094 | -0.219 | +0.002 | -0.124 | -0.248 |
| the bench's VB_EF reference (gobi_sink_1) | largest VCE | 0.8158 | 0.8158 | 0.7725 | 0.7725 | 0.7725 |
|  | smallest VCE | 0.8136 | 0.8136 | 0.7702 | 0.7702 | 0.7702 |
|  | largest VBC | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |

Worst of the table: largest VCE 1.2498 V (XQSA (sink of Y), tt 2.625 V; xdutr.xqsa at 2.461e-10 s (plot 2, transient analysis)); smallest VCE 0.7609 V (XQSA (sink of Y), ss 2.375 V; xdutr.xqsa at 6.615e-10 s (plot 2, transient analysis)); largest VBC +0.013 V (XQSA (sink of Y), ss 2.375 V; xdutr.xqsa at 6.609e-10 s (plot 2, transient analysis)).
<!-- end generated: headroom -->

The sinks' largest VCE is with the output high and A at VCC, the case of design review
R2: VCC - VBE(EF) - I RE, about 2.625 - 0.82 - 0.58 = 1.23 V at tt. The followers' largest
VCE is VBE + 0.20 V, with A at its low level.

## Hand check

**Sink current (tt).** The rppd is w = 1 um, l = 9.5 um, b = 0. By the kit's model
(resistors_mod.lib, res_typ: rsh_rppd 260 Ohm/sq, W = w + 0.006 + 0.006 = 1.012 um,
(1 - df sqrt(dp)) = 0.99684, rc = 35e-6 / w = 35 Ohm at each end), RE = 260 x 9.5 /
1.012 x 0.99684 + 2 x 35 = 2433.0 + 70 = 2503.0 Ohm. The sinks' emitters (`xdutt.ea`,
`xdutt.eb` in the Levels table) sit at about 0.576 V at tt, so I = 0.576 V / 2503 Ohm =
230 uA each, 460 uA for the pair against the 459.2 uA of the measured table.
tests/test_ckbuf_figures.py holds the two within 1 % for both copies.

**Falling delay (tt).** Into the TIS slice, Y_N carries gobi_mstis_1's CK_N pin (27.1 fF,
the tt Liberty), 8 fF of wiring and about 2 fF of the cell's own (its extracted wiring and
the sink's collector), about 37 fF. I / C = 230 uA / 37 fF = 6.2 mV/ps, so the 100 mV half
swing takes 16 ps from the start of the input's edge. The input's 50 % point is 10 ps
after that start, which leaves about 6 ps by hand, a floor under the measured 11.75 ps,
because the follower does not cut off at the start of the edge.

**Clock rate (tt).** Into the TIS slice at 15 GHz a half period is 33 ps. If the 20 ps
input edge takes the first 10 ps of it before the follower lets go, the sink has about
23 ps at 6.2 mV/ps, about 140 mV, against the measured 161 mV. At 12.5 GHz (40 ps) it has
about 30 ps, about 185 mV against the measured 180 mV. The hand figure puts fmax at
12.5 GHz and the bench at 15 GHz; the 10 ps before the follower lets go is the hand
figure's guess. tests/test_ckbuf_figures.py recomputes each rate's swing from the bench's
waveforms.

## Not run

- No mismatch samples.
- The flip-flops are the load, but their own figures (clock-to-Q, fmax) have not been
  taken at this buffer's levels and edges (see Ports).
- The 2.625 V points come from the rows' `at`. No separate `--at` run was made.
- The slice's clock wiring is an estimate until the slice is drawn.

## Library views

<!-- generated: liberty by `python3 -m gobi_slice.datasheet gobi_ckbuf_1` from `python3 -m gobi_slice.characterise tt|ss` and `python3 -m gobi_slice.build liberty tt|ss` (`make`); do not edit down to the end mark -->
The library's own Liberty files, build/lib/gobi_slice_tt.lib and gobi_slice_ss.lib (`make` writes them from the characteriser's runs on the extracted netlist; lib/ holds the committed copies, which signoff's `rebuilt` holds equal), read by `python3 -m gobi_slice.datasheet`. What they say of timing follows the table.

| figure | tt 2.5 V | ss 2.375 V |
|---|---|---|
| `cell_leakage_power` (static power from VCC, mW) | 1.1480 | 1.0815 |
| input pin capacitance, A (fF) | 2.42 | 2.63 |
| input pin capacitance, A_N (fF) | 2.41 | 2.63 |
| input pin capacitance, VB (fF) | 5.08 | 5.07 |
| input pin capacitance, VB_EF (fF) | 10.43 | 11.05 |
| `area` (um2) | 508.03 | 508.03 |

Timing at tt 2.5 V (gobi_slice_tt.lib): A to Y (A_N falling as A rises), combinational, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 1.20 / 2.16; 5.06 / 6.30 | 2.01 / 5.19; 5.27 / 11.44 | 3.43 / 15.64; 6.65 / 26.13 |
| 15 ps | 1.39 / 1.79; 15.00 / 15.10 | 2.54 / 4.19; 15.09 / 16.06 | 4.81 / 11.91; 15.47 / 26.04 |
| 30 ps | 1.46 / 1.65; 29.99 / 30.01 | 2.77 / 3.59; 30.01 / 30.17 | 5.58 / 9.92; 30.24 / 33.06 |

Timing at ss 2.375 V (gobi_slice_ss.lib): A to Y (A_N falling as A rises), combinational, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 1.49 / 2.51; 5.13 / 6.85 | 2.44 / 5.68; 5.54 / 12.36 | 4.07 / 16.33; 7.73 / 27.81 |
| 15 ps | 1.75 / 2.25; 15.02 / 15.21 | 3.11 / 5.00; 15.17 / 16.53 | 5.78 / 13.05; 15.82 / 27.74 |
| 30 ps | 1.84 / 2.09; 29.99 / 30.03 | 3.41 / 4.43; 30.04 / 30.33 | 6.76 / 11.62; 30.43 / 34.30 |

No clock: gobi_ckbuf_1 is combinational (Y = A, Y_N = !A): it carries the clock but has no clock pin of its own, so no clock-to-output delay, setup or hold.
<!-- end generated: liberty -->

## Against kit cells

The kit cell with the same function is a buffer (Y = A).

<!-- generated: kit by `python3 -m gobi_slice.datasheet gobi_ckbuf_1` from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.lef, `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`, build/gds/gobi_ckbuf_1.gds; do not edit down to the end mark -->
The kit's cells from its own Liberty (sg13g2_stdcell_typ_1p20V_25C.lib, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) and LEF (sg13g2_stdcell.lef), read by `python3 -m gobi_slice.datasheet`: area (Liberty `area`, equal to the LEF SIZE), `cell_leakage_power`, and the arc's `cell_rise` / `cell_fall` at the tables' first index point. gobi_ckbuf_1: area from its GDS, delay and static power from the runs `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`.

| cell | conditions | area | delay | static power |
|---|---|---|---|---|
| sg13g2_buf_1: buffer, the same function as Y = A | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 7.2576 um2 (1.92 x 3.78 um) | A to X: rise 49.7 ps, fall 52.7 ps, at 18.6 ps input slew and 1.0 fF | 110.317 pW (leakage) |
| gobi_ckbuf_1 | tt 2.5 V, ss 2.375 V | 508.03 um2 (33.6 x 15.12 um) | A to Y, 50 % of swing, one slice's clock load: 3.5 .. 11.8 ps (tt), 4.4 .. 13.4 ps (ss) | 1.148 mW (tt; the largest printed), 1.081 mW (ss; the largest printed) |

gobi_ckbuf_1 / sg13g2_buf_1: area 70.0 x. The kit's figures are at its own supply and are leakage only; a CML cell draws its static power whether it switches or not, and the kit cell's switching energy is not in this table.
<!-- end generated: kit -->
