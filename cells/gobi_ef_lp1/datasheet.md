# gobi_ef_lp1: output emitter follower of the lp family

The output buffer of one gobi_slice quantizer slice at the slice's current budget
(architecture, Section 1: about 200 uA). It takes the slave latch's VCC-referred CML
outputs and gives the same signal one VBE lower, to drive the slice's output line toward
the encoder. The circuit is gobi_ef_1's with smaller sinks. The parts:
- **Followers.** XQA, XQB: one npn13G2 (Nx = 1) a side, collector on VCC, base on A / A_N,
  emitter on Y / Y_N.
- **Sinks.** XQSA, XQSB: one npn13G2 (Nx = 1) a side with an rppd emitter resistor
  (w 0.5 um, l 11.2 um), base on the VB_EF track, about 103 uA each with an emitter drop
  near 0.6 V.

Logic: Y = A, Y_N = !A. Legal inputs are A ^ A_N (differential).

The falling edge is the slow one. Once the follower cuts off, the sink alone discharges
the output line, so we gave the sinks as much of the 210 uA row as fits. gobi_sink_1
cannot be used here because on the shared VB_EF it carries 220 uA a side. The sinks are
drawn inside the cell, as gobi_ckbuf_1's are, with the rppd half as wide as gobi_sink_1's
and 12 % longer. We scaled its length from gobi_ckbuf_1's (9.5 um, 120.7 uA a sink) and
checked it with one short schematic run at ss (`signoff sim signoff/gobi.toml ef_lp
--schematic --corner ss`): l = 11.2 um gives 207.4 uA and a worst delay of 20.4 ps. By the
same scaling 11.0 um would give about 211 uA, over the row, and was not run.

## Ports

| port | direction | level |
|---|---|---|
| A, A_N | input | the slave latch's CML outputs: high vdd - 0.09 .. vdd - 0.02, low vdd - 0.26 .. vdd - 0.19 (gobi_rlatch_lp1, gobi_tislatch_lp1, extracted, tt and ss; the bench's two input sets are below) |
| Y, Y_N | output | one VBE below the input (`y_high_drop_mv`, `y_low_drop_mv` in the measured table; Levels) |
| VB | bias | the tails' track; it passes through and is not connected to any device here |
| VB_EF | bias input | the sinks' track: from the stated reference, 220 uA into a diode-connected gobi_sink_1 (OUT tied to VB_EF), as gobi_bias will give it |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE; the followers' collectors |
| VEE | supply | 0 V, the substrate; the sinks' emitter resistors return here |

Stated current: 206 uA in all from VEE, the two sinks' 103 uA. That is the value that
the ef_lp bench's `tail_err_pct` is measured against, and `ef_lp_current` holds the
measured current to 210 uA.

## The bench (benches/ef_lp.sp)

- **Bias.** VB_EF from an ideal 220 uA (`isink`) into a diode-connected gobi_sink_1. VB
  from 250 uA into a diode-connected gobi_tail_1, as in every bench (unused here).
- **Inputs.** Two sets, the two ends of the lp latches' output range (their datasheets,
  extracted, held against D). *Narrow*: high vdd - 0.08, low vdd - 0.24 (160 mV),
  gobi_tislatch_lp1 at tt. *Wide*: high vdd, low vdd - 0.21 (210 mV). The wide set's high
  input is 20 mV above gobi_rlatch_lp1's and puts the high output at VCC - VBE, the
  sinks' largest VCE, VCC - VBE - I RE (design review R2). Its low input is
  gobi_rlatch_lp1's low at ss, so its swing is more than the 186 mV that any lp latch
  gives, and its falling edge is the slowest.
- **Edges.** Straight ramps of 20 ps (16 ps from 10 to 90 %), as in bench ef.
- **Load, per output.** 20 fF for the slice's output line toward the encoder, the
  per-node C of the paper (*A 4 bit 10 GS/s Flash ADC frontend in SiGe technology with
  very low power consumption*, Ritter and Möller, Section II.B). Plus one encoder input.
  The encoder is not designed, so its input is stood in for by an npn13G2 (Nx = 1) pair
  with its bases on Y / Y_N, collectors on VCC and emitters on an ideal 250 uA sink, as
  in bench ef.
- **delay_ps.** From the input's 50 % crossing to the output's 50 % crossing (of that
  output's own settled levels). The bench prints Y rise, Y_N fall, Y fall and Y_N rise,
  for the narrow set and then the wide set.

## Measured

The tables between the `generated` marks are written by `python3 -m gobi_slice.datasheet
gobi_ef_lp1`, which `make datasheets` runs (datasheets.mk), from the runs that each table
names. signoff extracts build/gds/*.gds with Magic for each run and runs the bench in
ngspice with one thread.

<!-- generated: measured by `python3 -m gobi_slice.datasheet gobi_ef_lp1` from `signoff sim signoff/gobi.toml ef_lp --corner tt` and `... --corner ss`, build/gds/gobi_ef_lp1.gds; do not edit down to the end mark -->
Runs: `signoff sim signoff/gobi.toml ef_lp --corner tt` and `signoff sim signoff/gobi.toml ef_lp --corner ss`, each at the corner's own supply and at the supplies of the rows' `at`. Values in the order the bench prints them.

| figure | name | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V | rows |
|---|---|---|---|---|---|---|---|
| VEE pin current of gobi_ef_lp1 (both sinks), narrow / wide input set (uA) | `tail_ua` | 207.13 / 207.16 | 207.19 / 207.21 | 207.38 / 207.40 | 207.43 / 207.45 | 207.48 / 207.50 | `ef_lp_current` <= 210 uA |
| its error against the stated 206 uA (%) | `tail_err_pct` | 0.550 / 0.561 | 0.575 / 0.588 | 0.670 / 0.680 | 0.693 / 0.703 | 0.717 / 0.728 | `ef_lp_tail` <= 10 % |
| Y high / Y low / Y_N high / Y_N low, narrow; then wide (V) | `vhi` `vlo` `vhin` `vlon` | 1.6291 / 1.4691 / 1.6289 / 1.4689; 1.7090 / 1.4991 / 1.7088 / 1.4988 | 1.7541 / 1.5941 / 1.7539 / 1.5939; 1.8340 / 1.6241 / 1.8338 / 1.6238 | 1.5519 / 1.3921 / 1.5517 / 1.3919; 1.6318 / 1.4221 / 1.6316 / 1.4218 | 1.6769 / 1.5171 / 1.6767 / 1.5169; 1.7568 / 1.5471 / 1.7566 / 1.5468 | 1.8019 / 1.6421 / 1.8017 / 1.6419; 1.8818 / 1.6721 / 1.8816 / 1.6718 | none |
| single-ended swing, Y / Y_N, narrow; then wide (mV) | `swing_mv` | 159.98 / 159.97; 209.94 / 209.94 | 159.97 / 159.97; 209.94 / 209.94 | 159.79 / 159.78; 209.74 / 209.74 | 159.79 / 159.78; 209.74 / 209.74 | 159.79 / 159.78; 209.74 / 209.73 | `ef_lp_swing` >= 150 mV |
| Y high level below VCC, narrow / wide (mV) | `y_high_drop_mv` | 870.9 / 791.0 | 870.9 / 791.0 | 823.1 / 743.2 | 823.1 / 743.2 | 823.1 / 743.2 | none |
| Y low level below VCC, narrow / wide (mV) | `y_low_drop_mv` | 1030.9 / 1000.9 | 1030.9 / 1000.9 | 982.9 / 952.9 | 982.9 / 952.9 | 982.9 / 952.9 | none |
| delay, 50 % of swing: Y rise, Y_N fall, Y fall, Y_N rise, narrow; then wide (ps) | `delay_ps` | 5.11 / 15.52 / 15.82 / 5.09; 4.69 / 20.35 / 20.67 / 4.67 | 5.11 / 15.48 / 15.79 / 5.09; 4.68 / 20.31 / 20.63 / 4.67 | 6.18 / 17.05 / 17.37 / 6.15; 5.69 / 21.78 / 22.12 / 5.67 | 6.17 / 17.00 / 17.33 / 6.15; 5.69 / 21.73 / 22.07 / 5.67 | 6.16 / 16.96 / 17.28 / 6.14; 5.68 / 21.68 / 22.02 / 5.66 | `ef_lp_delay` <= 25 ps |
| largest VCE of any HBT of gobi_ef_lp1 (post script) (V) | `vce_max_v` | 1.1085 | 1.2333 | 0.9831 | 1.0898 | 1.2146 | `ef_lp_vce` <= 1.6 V (at vdd 2.5, 2.625 V); `ef_lp_vce_min_bv` <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) |
| static power, vdd x VEE pin current (the bench has no source on the cell's VCC pin; the inputs' base current is in the VEE pin) (mW) | vdd x `tail_ua` | 0.5178 / 0.5179 | 0.5439 / 0.5439 | 0.4925 / 0.4926 | 0.5186 / 0.5186 | 0.5446 / 0.5447 | none |

Printed by the bench and not in the table (crossing times, measures and flags from which the figures above are made): `vain`, `vaip`, `ta_up`, `ta_dn`, `tup`, `tdn`, `tupn`, `tdnn`, `vccv`.

signoff's verdict on each row (spec/table.md of each run folder): worst value, where, status.

| row | limit | tt | ss |
|---|---|---|---|
| `ef_lp_swing` | >= 150 mV | 159.97 mV at tt: met | 159.78 mV at ss: met |
| `ef_lp_tail` | <= 10 % | 0.56095 % at tt: met | 0.68032 % at ss: met |
| `ef_lp_current` | <= 210 uA | 207.16 uA at tt: met | 207.4 uA at ss: met |
| `ef_lp_delay` | <= 25 ps | 20.673 ps at tt: met | 22.125 ps at ss: met |
| `ef_lp_vce` | <= 1.6 V (at vdd 2.5, 2.625 V) | 1.2333 V at tt vdd=2.625: met | 1.2146 V at ss vdd=2.625: met |
| `ef_lp_vce_min_bv` | <= 1.4 V (at vdd 2.5, 2.625 V) (stretch) | 1.2333 V at tt vdd=2.625: met (stretch) | 1.2146 V at ss vdd=2.625: met (stretch) |

Area: the bounding box of build/gds/gobi_ef_lp1.gds (klayout.db; `python3 -m gobi_slice.build gds gobi_ef_lp1`), 33.6 x 15.12 um = 508.03 um2, 70 sites of 0.48 um.
<!-- end generated: measured -->

The falling edges are the slow ones, and they grow with the input swing: from the
narrow to the wide set (160 to 210 mV) the worst fall at ss goes from 17.4 to 22.1 ps.
No lp latch gives more than 186 mV, so the bench's wide set stops at 210 mV. A slave
latch with a larger swing, such as bench ef's 250 mV set, would need larger sinks than
the 210 uA row allows (signoff/pending, plan:ef_lp:input_swing).

## Levels

Operating points of the bench (narrow set, then wide set; A low and A_N high in both):

<!-- generated: levels by `python3 -m gobi_slice.datasheet gobi_ef_lp1` from `signoff sim signoff/gobi.toml ef_lp --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Levels at the operating point(s) of bench ef_lp (narrow input set / wide input set), in V. Run: `signoff sim signoff/gobi.toml ef_lp --corner tt` and `... --corner ss`.

| node | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| A (`a`) | 2.2600 / 2.2900 | 2.3850 / 2.4150 | 2.1350 / 2.1650 | 2.2600 / 2.2900 | 2.3850 / 2.4150 |
| A_N (`an`) | 2.4200 / 2.5000 | 2.5450 / 2.6250 | 2.2950 / 2.3750 | 2.4200 / 2.5000 | 2.5450 / 2.6250 |
| Y (`y`) | 1.4691 / 1.4991 | 1.5941 / 1.6241 | 1.3921 / 1.4221 | 1.5171 / 1.5471 | 1.6421 / 1.6721 |
| Y_N (`yn`) | 1.6289 / 1.7088 | 1.7539 / 1.8337 | 1.5517 / 1.6316 | 1.6767 / 1.7566 | 1.8017 / 1.8816 |
| VB_EF (`vbef`) | 1.3946 / 1.3946 | 1.3946 / 1.3946 | 1.4129 / 1.4129 | 1.4129 / 1.4129 | 1.4129 / 1.4129 |
| XQSA emitter, I RE (`xdut.ea`) | 0.6034 / 0.6035 | 0.6036 / 0.6036 | 0.6696 / 0.6696 | 0.6698 / 0.6698 | 0.6699 / 0.6700 |
| XQSB emitter, I RE (`xdut.eb`) | 0.6036 / 0.6037 | 0.6038 / 0.6039 | 0.6698 / 0.6699 | 0.6700 / 0.6701 | 0.6701 / 0.6702 |
<!-- end generated: levels -->

The stated levels for signoff drive A between gobi_rlatch_lp1's levels, vdd - 0.21 and
vdd - 0.02 V, and take Y = ["vdd - 0.93", "vdd - 0.84"] (a 0 at most vdd - 0.93 V, a 1 at
least vdd - 0.84 V). Against `y_low_drop_mv` of the wide set, whose low input is the same,
the 0 level keeps about 23 mV at ss. The 1 level keeps about 30 mV at tt, where the
wide set's high output less the 20 mV that A stays below VCC is about vdd - 0.81 V.

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC = v(b) - v(c) over the operating
points and the transients of both input sets, read by `gobi_slice.headroom` from the
runs' raw files. Limits: VCE <= 1.6 V (binding), <= 1.4 V (stretch); VBC against 0.4 V
(saturation).

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_ef_lp1` from `signoff sim signoff/gobi.toml ef_lp --corner tt` and `... --corner ss`; do not edit down to the end mark -->
Bench ef_lp, both input sets. Run: `signoff sim signoff/gobi.toml ef_lp --corner tt` and `... --corner ss`; VCE = v(c) - v(e), VBC = v(b) - v(c) between the HBT's terminal nets, in V; a group gives the worst of its HBTs.

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|---|
| XQA (follower, Y) | largest VCE | 1.0309 | 1.0309 | 0.9829 | 0.9829 | 0.9829 |
|  | smallest VCE | 0.7908 | 0.7909 | 0.7430 | 0.7430 | 0.7430 |
|  | largest VBC | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| XQB (follower, Y_N) | largest VCE | 1.0311 | 1.0311 | 0.9831 | 0.9831 | 0.9831 |
|  | smallest VCE | 0.7911 | 0.7911 | 0.7433 | 0.7433 | 0.7433 |
|  | largest VBC | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| XQSA (sink of Y) | largest VCE | 1.1085 | 1.2333 | 0.9650 | 1.0898 | 1.2146 |
|  | smallest VCE | 0.8657 | 0.9905 | 0.7225 | 0.8474 | 0.9722 |
|  | largest VBC | -0.075 | -0.200 | +0.021 | -0.104 | -0.229 |
| XQSB (sink of Y_N) | largest VCE | 1.1081 | 1.2329 | 0.9646 | 1.0894 | 1.2142 |
|  | smallest VCE | 0.8653 | 0.9902 | 0.7222 | 0.8470 | 0.9719 |
|  | largest VBC | -0.074 | -0.199 | +0.021 | -0.104 | -0.229 |
| the bench's VB_EF reference (gobi_sink_1) | largest VCE | 0.8153 | 0.8153 | 0.7724 | 0.7724 | 0.7723 |
|  | smallest VCE | 0.8144 | 0.8145 | 0.7714 | 0.7714 | 0.7714 |
|  | largest VBC | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |

Worst of the table: largest VCE 1.2333 V (XQSA (sink of Y), tt 2.625 V; xdut.xqsa at 2.761e-10 s (plot 4, transient analysis)); smallest VCE 0.7222 V (XQSB (sink of Y_N), ss 2.375 V; xdut.xqsb at 6e-10 s (plot 2, transient analysis)); largest VBC +0.021 V (XQSB (sink of Y_N), ss 2.375 V; xdut.xqsb at 6e-10 s (plot 2, transient analysis)).
<!-- end generated: headroom -->

The sinks' largest VCE is with the output high and A at VCC (wide set), the case of
design review R2: VCC - VBE(EF) - I RE, about 2.625 - 0.79 - 0.60 = 1.23 V at tt. The
followers' largest VCE is VBE + 0.24 V, with A at the narrow set's low level.

## Hand check

**Sink current (tt).** The rppd is w = 0.5 um, l = 11.2 um, b = 0. By the kit's model
(resistors_mod.lib, res_typ: rsh_rppd 260 Ohm/sq, W = w + 0.006 + 0.006 = 0.512 um,
(1 - df sqrt(dp)) = 0.99684, rc = 35e-6 / w = 70 Ohm at each end), RE = 260 x 11.2 /
0.512 x 0.99684 + 2 x 70 = 5669.5 + 140 = 5809.5 Ohm. The sinks' emitters (`xdut.ea`,
`xdut.eb` in the Levels table) sit at about 0.60 V at tt, so I = 0.60 V / 5809.5 Ohm =
103 uA each, and the VEE pin current of the measured table is the two together.
tests/test_ef_lp_figures.py holds the two within 1 %.

**Falling delay (tt, wide set).** Once the follower cuts off, the sink discharges Y at
I / C. C on Y is about 28 fF, counted as in gobi_ef_1's hand check: the 20 fF line, the
encoder stand-in's base (about 4.9 fF), the sink's collector (about 1.5 fF) and about
2 fF of extracted wiring. I / C = 103.6 uA / 28 fF = 3.7 mV/ps, so the 105 mV half swing
takes 28.4 ps from the start of the input's edge. The input's 50 % point is 10 ps after
that start, which leaves 18.4 ps by hand. That is a floor under the measured Y fall,
because the follower does not cut off at the start of the edge. tests/test_ef_lp_figures.py
holds the measured fall within 0.9 to 1.3 times this figure, and recomputes every delay
from the bench's waveforms.

## Not run

- No mismatch samples.
- The encoder input is a stand-in; the encoder is not designed.
- The lp latches' own output edges were not used to drive the bench (20 ps ramps, as in
  bench ef).
- The 2.625 V points come from the rows' `at`. No separate `--at` run was made.

## Library views

<!-- generated: liberty by `python3 -m gobi_slice.datasheet gobi_ef_lp1` from `python3 -m gobi_slice.characterise tt|ss` and `python3 -m gobi_slice.build liberty tt|ss` (`make`); do not edit down to the end mark -->
The library's own Liberty files, build/lib/gobi_slice_tt.lib and gobi_slice_ss.lib (`make` writes them from the characteriser's runs on the extracted netlist; lib/ holds the committed copies, which signoff's `rebuilt` holds equal), read by `python3 -m gobi_slice.datasheet`. What they say of timing follows the table.

| figure | tt 2.5 V | ss 2.375 V |
|---|---|---|
| `cell_leakage_power` (static power from VCC, mW) | 0.5166 | 0.4895 |
| input pin capacitance, A (fF) | 2.41 | 2.62 |
| input pin capacitance, A_N (fF) | 2.41 | 2.62 |
| input pin capacitance, VB (fF) | 5.07 | 5.06 |
| input pin capacitance, VB_EF (fF) | 10.21 | 10.78 |
| `area` (um2) | 508.03 | 508.03 |

Timing at tt 2.5 V (gobi_slice_tt.lib): A to Y (A_N falling as A rises), combinational, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 1.73 / 4.28; 5.22 / 11.97 | 2.68 / 12.87; 5.85 / 24.78 | 4.22 / 35.57; 8.68 / 55.79 |
| 15 ps | 2.30 / 4.02; 15.10 / 16.28 | 3.91 / 9.91; 15.32 / 24.66 | 6.70 / 30.62; 16.30 / 54.38 |
| 30 ps | 2.55 / 3.46; 30.02 / 30.25 | 4.61 / 8.46; 30.16 / 32.49 | 8.50 / 24.91; 30.68 / 54.67 |

Timing at ss 2.375 V (gobi_slice_ss.lib): A to Y (A_N falling as A rises), combinational, in ps: delay `cell_rise` / `cell_fall`; output transition `rise_transition` / `fall_transition` (20-80 %).

| input transition | load 5 fF | load 15 fF | load 40 fF |
|---|---|---|---|
| 5 ps | 2.11 / 4.66; 5.50 / 13.16 | 3.21 / 13.41; 6.64 / 26.53 | 5.08 / 36.35; 10.96 / 58.88 |
| 15 ps | 2.85 / 4.81; 15.21 / 16.87 | 4.74 / 10.85; 15.54 / 26.46 | 7.99 / 31.97; 17.67 / 57.43 |
| 30 ps | 3.18 / 4.34; 30.07 / 30.49 | 5.63 / 9.97; 30.32 / 33.51 | 10.22 / 27.01; 31.13 / 57.82 |

No clock: gobi_ef_lp1 is combinational (Y = A, Y_N = !A): it has no clock pin, so no clock-to-output delay, setup, hold or clock rate.
<!-- end generated: liberty -->

## Against kit cells

The kit cell with the same function is a buffer (Y = A).

<!-- generated: kit by `python3 -m gobi_slice.datasheet gobi_ef_lp1` from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.lef, `signoff sim signoff/gobi.toml ef_lp --corner tt` and `... --corner ss`, build/gds/gobi_ef_lp1.gds; do not edit down to the end mark -->
The kit's cells from its own Liberty (sg13g2_stdcell_typ_1p20V_25C.lib, under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) and LEF (sg13g2_stdcell.lef), read by `python3 -m gobi_slice.datasheet`: area (Liberty `area`, equal to the LEF SIZE), `cell_leakage_power`, and the arc's `cell_rise` / `cell_fall` at the tables' first index point. gobi_ef_lp1: area from its GDS, delay and static power from the runs `signoff sim signoff/gobi.toml ef_lp --corner tt` and `... --corner ss`.

| cell | conditions | area | delay | static power |
|---|---|---|---|---|
| sg13g2_buf_1: buffer, the same function as Y = A | sg13g2_stdcell_typ_1p20V_25C: 1.2 V, 25 C | 7.2576 um2 (1.92 x 3.78 um) | A to X: rise 49.7 ps, fall 52.7 ps, at 18.6 ps input slew and 1.0 fF | 110.317 pW (leakage) |
| gobi_ef_lp1 | tt 2.5 V, ss 2.375 V | 508.03 um2 (33.6 x 15.12 um) | A to Y, 50 % of swing: 4.7 .. 20.7 ps (tt), 5.7 .. 22.1 ps (ss) | 0.518 mW (tt; the largest printed), 0.493 mW (ss; the largest printed) |

gobi_ef_lp1 / sg13g2_buf_1: area 70.0 x. The kit's figures are at its own supply and are leakage only; a CML cell draws its static power whether it switches or not, and the kit cell's switching energy is not in this table.
<!-- end generated: kit -->
