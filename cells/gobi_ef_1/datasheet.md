# gobi_ef_1: differential emitter-follower buffer

The output buffer of one gobi_slice quantizer slice. It takes a latch's VCC-referred CML
outputs and gives the same signal one VBE lower, to drive the slice's output line toward
the encoder. The parts:
- **Followers.** XQA, XQB: one npn13G2 (Nx = 1) a side, collector on VCC, base on A / A_N,
  emitter on Y / Y_N.
- **Sinks.** XSA, XSB: one gobi_sink_1 a side (cells/gobi_sink_1/datasheet.md): npn13G2
  (Nx = 1) with a 10 um rppd emitter resistor, base on the VB_EF track, 220 uA each.

Logic: Y = A, Y_N = !A. Legal inputs are A ^ A_N (differential).

## Ports

| port | direction | level |
|---|---|---|
| A, A_N | input | a latch's CML outputs: high vdd - 0.03 .. vdd, low vdd - 0.25 .. vdd - 0.20 (both ends run in bench ef) |
| Y, Y_N | output | one VBE below the input: at tt high vdd - 0.844 V, low vdd - 1.014 V for the narrow input set (see Levels) |
| VB | bias | the tails' track; it passes through and is not connected to any device here |
| VB_EF | bias input | the sinks' track: from the stated reference, 220 uA into a diode-connected gobi_sink_1 (OUT tied to VB_EF), as gobi_bias will give it; 1.394 V at tt, 1.411 V at ss |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE; the followers' collectors |
| VEE | supply | 0 V, the substrate; the sinks' emitter resistors return here |

Stated current: 440 uA in all from VEE, the two sinks' 220 uA. That is the value that the
ef bench's `tail_err_pct` is measured against. The EF draws it all the time, switching or not.

## The bench (benches/ef.sp)

- **Bias.** VB_EF from an ideal 220 uA (`isink`) into a diode-connected gobi_sink_1. VB
  from 250 uA into a diode-connected gobi_tail_1, as in every bench (unused here).
- **Inputs.** Two sets, the two ends of a latch's output range. *Narrow*: high vdd - 0.03,
  low vdd - 0.20 (170 mV, the smallest swing). *Wide*: high vdd, low vdd - 0.25 (250 mV). The
  wide set's high input puts the high output at VCC - VBE. That is the sink's largest VCE,
  VCC - VBE - I RE (design review R2). Its low input gives the followers their largest VCE,
  VBE + 0.25 V.
- **Edges.** Straight ramps of 20 ps (16 ps from 10 to 90 %). The latches are not built
  yet. The only CML outputs the library has measured are gobi_cs_1's: its extracted
  outputs take 24.5 ps (tt) and 29.9 ps (ss) from 10 to 90 % (16.0 and 20.0 ps from 20
  to 80 %). Those figures come from run R below. The delay depends on this choice: see
  "10 ps edges" below.
- **Load, per output.** 20 fF for the slice's output line toward the encoder, which is the
  per-node C of the paper (*A 4 bit 10 GS/s Flash ADC frontend in SiGe technology with
  very low power consumption*, Ritter and Möller, Section II.B). Plus one encoder input,
  whose stand-in is an npn13G2 (Nx = 1) pair with its bases on Y / Y_N, collectors on
  VCC and emitters on an ideal 250 uA sink. That is how the latches' benches load a latch
  output. The encoder is not designed. A CML gate whose input pair sits one VBE below
  CML is what this output level serves.
- **delay_ps.** From the input's 50 % crossing to the output's 50 % crossing (of that
  output's own settled levels). The bench prints Y rise, Y_N fall, Y fall and Y_N rise,
  for the narrow set and then the wide set.

## Measured

All figures are from the extracted netlist (run X: `signoff extract build/h_ef/h_ef.toml
gobi_sink_1 gobi_ef_1`, 2026-12-22 19:23 UTC, of build/gds/gobi_ef_1.gds sha256
51fe0f332d2b3bc0...; netlist build/extracted/gobi_ef_1.spice sha256 255c77815765...).
The runs, all on 2026-12-22, times in UTC:
- **S-tt**: `signoff sim build/h_ef/h_ef.toml ef --corner tt`, 19:23. It ran tt (2.5 V),
  tt vdd=2.5 and tt vdd=2.625. The run folders were copied to build/h_ef/sim_tt/spec/ef/
  (run.sp, cells.spice, run.log, post.log, ef.raw), and the summary is in build/h_ef/sim_tt.out.
- **S-ss**: the same with `--corner ss`, 19:23. It ran ss (2.375 V, 85 C, wcs), ss vdd=2.5
  and ss vdd=2.625. Output in build/h_ef/sim_ss/ and build/h_ef/sim_ss.out.
- **H**: `python3 -m gobi_slice.headroom --raw R/ef.raw --netlist R/run.sp --netlist
  R/cells.spice --instance xdut=gobi_ef_1 --instance xrefef=gobi_sink_1` (VCE, 4
  decimals; again with `--digits 3` for VBC and the reference) and `python3 -m
  gobi_slice.headroom --raw R/ef.raw --level a --level an --level y --level yn --level vbef
  --level xdut.xsa_e1 --level xdut.xsb_e1 --level xrefef.e1 --range xdut.xsa_e1 --range
  xdut.xsb_e1` (levels at the two operating points, op1 the narrow set and op2 the wide;
  `--digits 5` for the hand check), for R each run folder of S-tt and S-ss
  (build/h_ef/sim_tt/spec/ef/tt, tt_vdd_2.625; build/h_ef/sim_ss/spec/ef/ss,
  ss_vdd_2.625), 21:20. The bench writes both sets' operating point and transient to
  ef.raw, so H reads S's own runs. Output: build/h_headroom/ef_*.txt (commands in
  build/h_headroom/commands.txt). Its largest VCE
  equals signoff's `vce_max_v` at every point (1.1090, 1.2336, 1.0213, 1.2166 V). It
  replaces a scratch ngspice control block of 19:23 that reran the same decks. One table
  figure changes (XQA's largest VCE at ss 2.625 V, 1.0208 to 1.0207 V: 1.020749 V, which
  the earlier table rounded twice), and the hand check now takes the reference's VBE at
  the operating point (0.81458 V) where the control block took the narrow set's
  transient maximum (0.81486 V).
- **E10**: S's decks with `tr = 10p`, ngspice, 19:25 (build/h_ef/edge10/).
- **R**: `python3 -m gobi_slice.headroom --raw build/h_ef/cs_edges/cs_CORNER.raw --edge
  out,150p,650p`, CORNER tt and ss, 21:20. It reads gobi_cs_1's OUT in the cs bench's
  first transient (tap 1, the step at 200 ps) from copies of the raw files that
  `signoff run signoff/gobi.toml` wrote at 18:47 (build/signoff/gobi/spec/cs/CORNER/cs.raw).
  It reads at the printed 0.5 ps points and does not interpolate. Output in
  build/h_headroom/cs_edges_tt.txt and cs_edges_ss.txt; the same figures as the scratch
  script of 19:32 that it replaces.
- **C**: `signoff run build/h_ef/h_ef.toml --only drc,lvs,pex,lef,original,abutment`,
  19:21. All six checks passed (SIGNOFF PARTIAL, since only those were run). Output in
  build/h_ef/final_checks.out and final_checks_report.json.

| figure | tt (2.5 V, 27 C) | ss (2.375 V, 85 C, wcs) | run | limit |
|---|---|---|---|---|
| single-ended swing Y / Y_N, narrow set | 169.97 / 169.97 mV | 169.87 / 169.87 mV | S, `ef.swing_mv` | >= 150 mV (`ef_swing`) |
| single-ended swing Y / Y_N, wide set | 249.96 / 249.96 mV | 249.85 / 249.85 mV | S, `ef.swing_mv` | >= 150 mV |
| total sink current (VEE pin), narrow / wide set | 439.18 / 439.17 uA (0.185 / 0.189 % off 440 uA) | 437.32 / 437.30 uA (0.610 / 0.614 %) | S, `ef.tail_ua`, `ef.tail_err_pct` | <= 10 % (`ef_tail`) |
| delay, narrow set: Y rise, Y_N fall, Y fall, Y_N rise | 3.66, 6.57, 6.68, 3.64 ps | 4.48, 7.61, 7.72, 4.46 ps | S, `ef.delay_ps` (the deck's order) | <= 10 ps (`ef_delay`) |
| delay, wide set: Y rise, Y_N fall, Y fall, Y_N rise | 3.36, 8.70, **8.85**, 3.35 ps | 4.13, 9.67, **9.82**, 4.11 ps | S, `ef.delay_ps` | <= 10 ps |
| largest VCE of any HBT at the corner's own supply | 1.1090 V (XSA's Q1) | 1.0213 V (XQB) | S, `ef.vce_max_v` | |
| largest VCE at 2.5 V / 2.625 V | 1.1090 / **1.2336** V | 1.0920 / **1.2166** V | S, `ef.vce_max_v` (`ef_vce`, `ef_vce_min_bv`) | <= 1.6 V; 1.4 V stretch |
| static power, VCC x VEE-pin current | 1.098 mW | 1.039 mW | S (`tail_ua` x vdd) | |
| area | 33.60 x 15.12 um = 508.03 um2 | same | C, `gobi_ef_1.area_um2` | |

The falling edges are the slow ones: Y_N falls with A_N and Y falls with A. Once the
follower cuts off, the sink alone discharges the output.

**10 ps edges** (run E10, the same decks with `tr = 10p`, as benches/cs.sp drives its
input). The delays are, in the same order:
- tt, narrow set: 2.99, 7.76, 7.91, 2.98 ps; wide set: 2.71, 11.54, 11.71, 2.70 ps.
- ss, narrow set: 3.62, 8.61, 8.76, 3.60 ps; wide set: 3.30, 12.33, 12.51, 3.28 ps.

With such edges, the wide set's falling delay misses the 10 ps row at both corners. At
ss it needs about 270 uA a sink: with `isink` at 260, 280 and 300 uA the worst is 10.24,
9.35 and 8.58 ps (build/h_ef/edge10/ss_*). The bench uses 20 ps edges, which are faster
than gobi_cs_1's measured outputs. The latch helpers' measured output edges should
confirm this choice.

## Levels

Operating point (run H), in V. The narrow set's op has A low and A_N high; the wide set
likewise. Y_N's levels equal Y's to within 1 mV.

| | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.625 V |
|---|---|---|---|---|
| A low / high, narrow | 2.300 / 2.470 | 2.425 / 2.595 | 2.175 / 2.345 | 2.425 / 2.595 |
| Y low / high, narrow | 1.4859 / 1.6555 | 1.6109 / 1.7805 | 1.4042 / 1.5736 | 1.6541 / 1.8236 |
| A low / high, wide | 2.250 / 2.500 | 2.375 / 2.625 | 2.125 / 2.375 | 2.375 / 2.625 |
| Y low / high, wide | 1.4360 / 1.6854 | 1.5610 / 1.8104 | 1.3543 / 1.6036 | 1.6043 / 1.8535 |
| follower VBE at 220 uA (A_N - Y_N, narrow) | 0.8145 | 0.8145 | 0.7714 | 0.7714 |
| VB_EF | 1.3937 | 1.3937 | 1.4106 | 1.4106 |
| sink emitter (e1 of XSA), I RE | 0.5794 | 0.5796 | 0.6391 | 0.6397 |

Referred to VCC, the outputs sit at high vdd - 0.844, low vdd - 1.014 (tt, narrow) and high
vdd - 0.801, low vdd - 0.971 (ss, narrow). For the wide set they are vdd - 0.814 / vdd - 1.064 (tt)
and vdd - 0.771 / vdd - 1.021 (ss). The stated output levels for signoff,
Y = ["vdd - 0.95", "vdd - 0.88"] (highest 0, lowest 1), hold both sets' levels at both
corners, with 21 mV or more to spare (the narrow set's low level at ss).

## Headroom

Run H, over the operating point and the transient of both input sets. VCE = v(c) - v(e),
VBC = v(b) - v(c), all between terminal nets, in V. Limits: VCE <= 1.6 V (binding),
<= 1.4 V (stretch); VBC against 0.4 V (saturation).

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.625 V |
|---|---|---|---|---|---|
| XQA (follower, Y) | largest VCE | 1.0640 | 1.0640 | 1.0207 | 1.0207 |
| | smallest VCE | 0.8139 | 0.8139 | 0.7707 | 0.7707 |
| | largest VBC | 0.000 | 0.000 | 0.000 | 0.000 |
| XQB (follower, Y_N) | largest VCE | 1.0645 | 1.0646 | **1.0213** | 1.0213 |
| | smallest VCE | 0.8144 | 0.8145 | 0.7713 | 0.7713 |
| | largest VBC | 0.000 | 0.000 | 0.000 | 0.000 |
| XSA (sink of Y) | largest VCE | **1.1090** | **1.2336** | 0.9673 | **1.2166** |
| | smallest VCE | 0.8568 | 0.9815 | 0.7152 | 0.9646 |
| | largest VBC | -0.042 | -0.167 | +0.056 | -0.194 |
| XSB (sink of Y_N) | largest VCE | 1.1079 | 1.2325 | 0.9662 | 1.2156 |
| | smallest VCE | 0.8557 | 0.9804 | 0.7142 | 0.9636 |
| | largest VBC | -0.042 | -0.167 | +0.057 | -0.193 |
| the bench's VB_EF reference (gobi_sink_1, diode-connected) | VCE = VBE | 0.815 | 0.815 | 0.772 | 0.772 |

Where they occur:
- **Followers.** The largest VCE is VBE + (VCC - A) with A settled at vdd - 0.25 (wide
  set): XQA's at the transient's end (1 ns), XQB's between A_N's edges (446 to 485 ps).
  (The earlier text put it at the follower's VBE peak on the rising edge; run H finds it
  with A settled low.) The smallest VCE is
  with A at VCC. The largest VBC, 0, is also with A at VCC (wide set): the base sits on
  the collector's rail.
- **Sinks.** The largest VCE is with the output high at the wide set's input (A at VCC),
  in the transient just after Y rises (248 ps at tt; signoff names xdut.xsa_xq1), and for
  XSB just after Y_N rises (648.5 ps; 1.2325 V at tt 2.625 V; the earlier text put it at
  the operating point). This is the case of design review R2:
  VCC - VBE(EF) - I RE = 2.625 - 0.81 - 0.58 = 1.23 V at tt. Without the emitter drop it
  would be 1.81 V. The smallest VCE is at ss 2.375 V with the output low in the wide set.
  There, VBC reaches +0.057 V, far from saturation.

Every HBT stays below 1.4 V at every point. The worst is 1.2336 V (XSA, tt 2.625 V),
0.37 V under the binding 1.6 V and 0.17 V under the 1.4 V stretch value.

## Hand check

**Sink current and emitter drop (tt).** The rppd is w = 1 um, l = 10 um, b = 0. By the
kit's model (resistors_mod.lib, res_typ: rsh_rppd 260 Ohm/sq, W = w + 0.006 + 0.006 = 1.012 um,
(1 - df sqrt(dp)) = 0.99684, rc = 35 Ohm at each end), RE = 260 x 10 / 1.012 x 0.99684 + 2 x 35 = 2561.1 + 70
= 2631.1 Ohm. With run H's VB_EF = 1.39373 V and the reference's own VBE, 0.81458 V
(VB_EF - 0.57915 V on its e1, at the narrow set's operating point; same current, same RE),
I = (1.39373 - 0.81458) / 2631.1 = 220.1 uA and I RE = 0.57915 V. The run
gives e1 = 0.5794 V (XSA) and 0.5797 V (XSB), so I = 220.2 uA each by the same RE.
The VEE pin carries 439.18 uA for the two (S-tt), 219.6 uA each, 0.2 % under the hand figure.
The emitter drop of 0.58 V is above the 0.45 V that the 1.4 V stretch row needs.

**Falling delay (tt, wide set).** Once the follower cuts off, the sink discharges Y at I / C.
C on Y, at the wide set's operating point (ngspice `show` on the S-tt deck, 19:28 UTC, build/h_ef/handcap/cap.sp):
- 20 fF line;
- 2.24 fF of extracted wiring on Y (the Cw cards of build/extracted/gobi_ef_1.spice that touch Y);
- the sink's collector, cbc + cbcp (the model's collector-substrate part) = 0.38 + 1.09 fF;
- the load's base, cbe + cbc = 4.55 + 0.34 fF (on, at the output's high level).

That gives C = 28.6 fF and I / C = 220 uA / 28.6 fF = 7.7 mV/ps. The run's steepest fall of Y is
7.99 mV/ps. The half swing is 125 mV, so C dV / I = 28.6 fF x 125 mV / 220 uA = 16.3 ps from the
start of the input's edge, and the input's 50 % point comes 10 ps after that start, which
gives 6.3 ps by hand. The run gives 8.85 ps. The hand figure is a floor: the follower does
not cut off at the start of the edge, and the output falls more slowly until its emitter
current has dropped. For the narrow set, the input's own slope (8.5 mV/ps) is barely
above I / C. The follower then never fully cuts off, and the C dV / I picture gives only
1.1 ps against the run's 6.7 ps; there the delay is the follower's lag behind its input.

## Not run

- Signoff's logic, liberty and arcs checks: gobi_ef_1 has no Liberty yet (the characteriser
  lists gobi_tail_1 and gobi_cs_1 only), and no Verilog was built for it here. The
  [[cell]] entry (legal, levels, bias, fixture) was only read by `signoff validate`.
- No mismatch samples. The sinks' current error between the two sides and against the
  reference is not measured beyond the nominal runs.
- Input pin capacitance and the load of the EF on a latch output: not measured.
- The 2.625 V points come from the rows' `at`. No separate `--at` run was made.
- ngspice prints the kit's r3_cmc warning "V(i1,c) voltage is greater than specified by
  vmax" for the rppd resistors at ss, as it does in the cs and tail benches' ss runs.
  It was not looked into.
