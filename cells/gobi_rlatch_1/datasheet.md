# gobi_rlatch_1: CML latch with load resistors (R-latch)

The R-latch of *A 4 bit 10 GS/s Flash ADC frontend in SiGe technology with very low
power consumption* (Ritter and Möller), Section III.A, Fig. 6, for IHP SG13G2 npn13G2 at
2.5 V. The parts:
- **Tracking current switch** XQ3/XQ4, bases on D / D_N, collectors on Q_N / Q.
- **Latching current switch** XQ5/XQ6, cross-coupled: XQ5 base Q, collector Q_N; XQ6
  base Q_N, collector Q.
- **Clock current switch** XQ1/XQ2, one VBE down, bases on CK / CK_N. It steers the tail
  into the tracking pair while CK is high, and into the latching pair while CK is low.
- **Loads** XR1 (Q) and XR2 (Q_N): rppd w = 1 um, l = 2.8 um to VCC, about 787 Ohm at tt
  (260 Ohm/sq; the kit's formula as in tests/test_bench_figures.py). The output high
  level is VCC.
- **Bleeds** XB1 (td, the tracking pair's emitters) and XB2 (tl, the latching pair's):
  rhigh w = 0.5 um, l = 5.7 um, b = 1 to VEE, about 40 uA each, the same resistor as
  gobi_cs_1's bleeds. This is not in Fig. 6, and the brief did not ask for it. Without
  the bleeds, the emitter node of the pair that is switched off floats up towards its
  bases. When its clock transistor turns on, that transistor must first pull the node
  down before the pair switches. In an extracted draft (l = 2.5 um loads, no bleeds)
  that gave 26.2 ps clock-to-Q at ss (limit 25 ps). The same draft with every extracted
  capacitor on td removed gave 22.9 ps, and with the bleeds added, 19.4 ps (runs in
  build/h_rlatch/diag/). The drawn cell with bleeds gives 21.6 ps (below). While the
  latch holds, the td bleed flows through the tracking pair and follows D.
  - When D is opposite to the stored value, the td bleed lowers the high output by
    I_bleed R, about 33 mV.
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
| D, D_N | input | both ends of the range: the comparator's outputs (high vdd - 0.03, low vdd - 0.20) and the latch's own outputs (high VCC, low the Q low level held against D: VCC - 0.229 V at tt, VCC - 0.244 V at ss) |
| CK, CK_N | input (clock) | from the clock EF buffer: low vdd - 1.10, high vdd - 0.85 |
| Q, Q_N | output | CML, VCC-referred. High: VCC - 1 mV while tracking; VCC - 35 mV while holding against D (the td bleed). Low: VCC - 229 mV (tt) or VCC - 244 mV (ss) while holding against D; VCC - 262 mV (tt) or VCC - 277 mV (ss) while tracking |
| VB | bias input | 250 uA into a diode-connected gobi_tail_1 (the stated reference) |
| VB_EF | bias | second bias track, reserved in every row cell, not connected here |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE |
| VEE | supply | 0 V, the substrate |

**Stated current: 335 uA** from VEE: the tail's 250 uA plus the two bleeds (334.8 uA
measured at tt). The bench's `tail_err_pct` is taken against 335 uA.

## Measured

All figures are from the extracted netlist: signoff's Magic extraction of
build/gds/gobi_rlatch_1.gds (sha256 be6c9c9bb4984d1e...; an earlier build of the same recipe geometry, 445a0625..., gave the same extracted netlist and the same figures at 20:17), written to
build/extracted/gobi_rlatch_1.spice (sha256 b80503a96412c04c...), on 2026-12-22. The
runs, all times UTC:
- **L**: `signoff run build/h_rlatch/h_rlatch.toml --only drc,lvs,pex,lef,original,abutment`,
  20:31. drc, lvs, pex, lef, original and abutment each PASS, with gobi_tail_1 and gobi_cs_1
  in the library. Output: build/h_rlatch/run_final.out, logs in build/signoff/h_rlatch/
  (later emptied by run F).
- **T**: `signoff sim build/h_rlatch/h_rlatch.toml rlatch --corner tt --out build/h_rlatch/sim_tt`,
  20:31. Corners tt (2.5 V), tt vdd=2.5 and tt vdd=2.625. Kept in build/h_rlatch/final/sim_tt/
  (run.log, post.log and rlatch.raw of each run, spec/table.md); summary in
  build/h_rlatch/final/sim_tt.out.
- **S**: the same with `--corner ss --out build/h_rlatch/sim_ss`, 20:31. Corners ss
  (2.375 V, 85 C, wcs), ss vdd=2.5 and ss vdd=2.625. Kept in build/h_rlatch/final/sim_ss/.
- **H**: `python3 -m gobi_slice.headroom --raw R/rlatch.raw --netlist R/run.sp --netlist
  R/cells.spice --instance xdut=gobi_rlatch_1 --from 1n --digits 3` (the HBTs) and
  `python3 -m gobi_slice.headroom --raw R/rlatch.raw --level q --level qn --level d
  --level xdut.td --level xdut.tl --level ck --level xdut.tail --level vb --level
  xdut.xt1_e1` (the levels), for R each run folder of T and S kept in
  build/h_rlatch/final/ (sim_tt/spec/rlatch/tt, tt_vdd_2.625; sim_ss/spec/rlatch/ss,
  ss_vdd_2.625), 21:20. Output: build/h_headroom/rlatch_*.txt (commands in
  build/h_headroom/commands.txt). It replaces a scratch
  script of 20:34 whose table had rounded six VBC and VCE figures twice (to 4, then 3
  decimals); those six change by 0.001 V below.
- **C**: ngspice AC runs of the 20:17 decks of T and S (build/h_rlatch/rc/y_tt.sp, y_ss.sp), about
  20:26. The latch is tracking with D balanced, and a differential AC current goes into
  Q / Q_N. C = Im(Y)/omega per side.
- **F**: `signoff run build/h_rlatch/h_rlatch.toml --only faults`, 20:32 (first run 20:21,
  same result). Report copied to
  build/h_rlatch/faults_report.json.

The bench is benches/rlatch.sp. Its load is the next latch's data pair: two npn13G2
(Nx = 1) on Q / Q_N into an ideal 250 uA sink. It runs two passes. Pass 1 drives data at
the comparator's levels. Pass 2 drives data at the latch's own levels (high VCC, low the
Q low level measured in pass 1). Every figure is printed once per pass.

| figure | tt (2.5 V, 27 C) | ss (2.375 V, 85 C, wcs) | run | limit |
|---|---|---|---|---|
| single-ended swing, Q / Q_N, held against toggling D, pass 1; pass 2 | 193.98 / 194.03; 193.26 / 193.31 mV | 209.59 / 209.67; 208.66 / 208.73 mV | T, S (`rlatch.swing_mv`) | >= 150 mV (`rlatch_swing`) |
| Q high / low at the end of the hold phases (pass 1) | 2.4652 / 2.2712 V | 2.3402 / 2.1306 V | T, S (`vhi`, `vlo`) | |
| VEE pin current; error against 335 uA | 334.84 uA, 0.05 % (pass 2: 335.60 uA, 0.18 %) | 323.60 uA, 3.40 % (pass 2: 324.33 uA, 3.19 %) | T, S (`tail_ua`, `tail_err_pct`) | <= 10 % (`rlatch_tail`) |
| clock to Q, 50 % of swing (CK/CK_N crossing to Q/Q_N crossing): Q falling, Q rising; pass 2 | 16.70, 16.45; 16.55, 16.31 ps | 21.62, 21.33; 21.32, 21.04 ps | T, S (`clk_q_ps`) | <= 25 ps (`rlatch_clk_q`) |
| fmax (highest rate of 2.5 .. 30 GHz up to which every rate stores with \|Q - Q_N\| >= 150 mV), both passes | 20 GHz | 17.5 GHz | T, S (`fmax_ghz`) | >= 10 GHz (`rlatch_fmax`); stretch 20 GHz: met at tt, missed at ss |
| hold over 2 ns with D toggling, Q - Q_N at its end: stored 1 / stored 0 | +0.1940 / -0.1940 V | +0.2097 / -0.2096 V | T, S (`hold1`, `hold0`) | >= 0.15 V (the bench's hold check) |
| largest VCE of any HBT at the corner's own supply | 0.9908 V (xq2) | 0.9972 V (xq2) | T, S (`vce_max_v`, post script) | <= 1.6 V; 1.4 V stretch |
| largest VCE at 2.5 V / 2.625 V | 0.9908 / 0.9889 V | 0.9951 / 0.9930 V | T, S (`rlatch_vce`) | <= 1.6 V; 1.4 V stretch |
| power, vdd x the VCC pin current (operating point, CK high, D high) | 0.835 mW (2.625 V: 0.895 mW) | 0.764 mW (2.5 V: 0.820 mW; 2.625 V: 0.877 mW) | T, S (`power_mw`) | |
| node capacitance of Q (and of Q_N), differential mode, tracking, 1 to 4 GHz | 28.5 fF | 31.0 fF | C | |
| area | 62.88 x 15.12 um = 950.75 um2 (131 sites) | same | L (`gobi_rlatch_1.area_um2`) | |

Notes:
- The bench's VCE figure also covers its power-up, the first 1 ns of each transient,
  in which every source ramps up from 0. The largest VCE falls at 1.057 to 1.075 ns,
  just after that power-up, at the first clock edge. Table H below leaves the power-up
  out.
- Output levels while tracking (run T, operating point with CK high and D high): Q =
  2.4992 V, Q_N = 2.2371 V at tt. The tracking pair carries the tail plus the td bleed
  (about 290 uA), so the low level sits 262 mV below VCC.
- The threshold of the bench's fmax and hold checks is |Q - Q_N| >= 150 mV. The common
  brief wrote 300 mV. A CML pair's outputs sit at VCC and VCC - I R, so Q - Q_N swings
  only +-I R, and 300 mV peak to peak, differential, is the 150 mV single-ended row.
  With this cell's 194 to 210 mV swing, a 300 mV threshold on Q - Q_N could never pass.

## Headroom

Run H, over the operating points and the transients of both passes. Transients are read
from 1 ns on, after the bench's power-up. The first table gives the levels at the
operating point (pass 1: CK high, D = vdd - 0.03 V). The second gives each HBT's largest
VCE, smallest VCE and largest VBC = v(b) - v(c), in V.

| node | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.625 V |
|---|---|---|---|---|
| Q (high) / Q_N (low, tracking) | 2.4992 / 2.2371 | 2.6242 / 2.3568 | 2.3725 / 2.0986 | 2.6224 / 2.3381 |
| D (pass 1; pass 2 = VCC) | 2.4700 | 2.5950 | 2.3450 | 2.5950 |
| td (tracking pair's emitters; pass 2) | 1.6453 (1.6750) | 1.7698 (1.7996) | 1.5625 (1.5920) | 1.8114 (1.8410) |
| tl (latching pair's emitters, off) | 1.7322 | 1.8553 | 1.6629 | 1.9082 |
| CK high | 1.6500 | 1.7750 | 1.5250 | 1.7750 |
| tail (clock pair's emitters) | 0.8312 | 0.9561 | 0.7486 | 0.9985 |
| VB; across XT1's emitter resistor | 0.9820; 0.1628 | 0.9820; 0.1630 | 0.9549; 0.1777 | 0.9549; 0.1782 |

| HBT | largest VCE: tt 2.5 / tt 2.625 / ss 2.375 / ss 2.625 | smallest VCE, same order | largest VBC, same order |
|---|---|---|---|
| XQ3 (tracking, D) | 0.878 / 0.879 / 0.831 / 0.833 | 0.495 / 0.492 / 0.425 / 0.419 | +0.276 / +0.281 / +0.289 / +0.299 |
| XQ4 (tracking, D_N) | 0.857 / 0.857 / 0.813 / 0.814 | 0.491 / 0.488 / 0.418 / 0.413 | +0.276 / +0.281 / +0.290 / +0.300 |
| XQ5 (latching, base Q) | 0.840 / 0.841 / 0.799 / 0.801 | 0.497 / 0.494 / 0.424 / 0.419 | +0.285 / +0.290 / +0.305 / +0.314 |
| XQ6 (latching, base Q_N) | 0.840 / 0.841 / 0.799 / 0.801 | 0.489 / 0.485 / 0.419 / 0.413 | +0.286 / +0.291 / +0.305 / +0.314 |
| XQ1 (clock, CK) | 0.984 / 0.982 / 0.992 / 0.987 | 0.806 / 0.805 / 0.808 / 0.807 | +0.021 / +0.022 / -0.027 / -0.025 |
| XQ2 (clock, CK_N) | **0.991** / 0.989 / **0.997** / 0.993 | 0.755 / 0.752 / 0.749 / 0.743 | +0.068 / +0.071 / +0.031 / +0.038 |
| XT1 (tail, in XT1_XQ1) | 0.669 / 0.793 / 0.571 / 0.820 | 0.599 / 0.724 / 0.509 / 0.758 | +0.221 / +0.096 / +0.268 / +0.019 |

The worst VCE is 0.997 V (XQ2, ss 2.375 V), which leaves 0.60 V to the binding 1.6 V and
0.40 V to the 1.4 V stretch. The stack is VCC-referred down to the clock pair, so VCE
moves by 1 to 5 mV between 2.5 V and 2.625 V, except the tail's, which takes the whole
change in VCC. No base-collector junction is forward-biased by more than 0.32 V. The
largest, +0.31 V on the latching pair at ss, occurs on the on-side while its collector
sits at the low level. The tail's smallest VCE is 0.509 V, at ss 2.375 V. That is
inside the 0.5 .. 1.2 V that the row `tail_compliance` covers, by 9 mV.

## The paper's RC bound (its eq. 16)

RC < (T_clk/2) / ln(V_K/(V_LSB/2) + 1), for the worst case in which the tracking pair
sees only V_LSB/2 after a full-scale latch.
- **R.** At tt, 260 x 2.8/1.012 x 0.99684 + 70 = 787 Ohm, the kit's formula. At ss,
  rsh 286 Ohm/sq (res_wcs) and tc1 170e-6 at 85 C give about 868 Ohm (estimate: the
  contact part is scaled as the sheet).
- **C.** Run C: 28.5 fF at tt, 31.0 fF at ss per output, wiring and the load pair
  included.
- **RC.** 22.4 ps at tt, about 26.9 ps at ss.
- **Bound at 10 GHz.** T_clk/2 = 50 ps and V_LSB = 31 mV.
  - With V_K = 2 kT/q (an ideal bipolar pair), V_K = 51.7 mV at 27 C and the bound is
    34.1 ps; V_K = 61.5 mV at 85 C and the bound is 31.2 ps.
  - With the paper's V_K = 70 mV, the bound is 29.3 ps.
  - Either way the cell meets the bound: by 2.4 ps (70 mV) to 4.3 ps (2 kT/q) at ss,
    and by 6.9 to 11.7 ps at tt. This V_K was not measured on this cell's pair.
- **Effective clock period.** The paper takes the time in which the clock pair carries
  more than I/2 (78 ps for its 10 GHz clock, in place of 100 ps). With that, the bound
  at 10 GHz becomes 22.8 ps (70 mV) or 24.3 ps (2 kT/q at 85 C). The ss RC of about
  26.9 ps then exceeds it. This cell's effective period at 10 GHz with 10 ps edges was
  not measured.
- **fmax is not this case.** The bench's fmax drives full-swing data, not the paper's
  V_LSB/2 worst case, so fmax (20 / 17.5 GHz) is not a check of eq. 16.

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
- A second draft kept the tail bus beside td. That coupling cost about 2 to 4 ps at ss
  (runs in build/h_rlatch/diag/).

## Faults (design review R7)

Two patches for `patch -p1` against cells/gobi_rlatch_1/layout.py, in tests/faults/:
- **rlatch_feedback_cut.patch.** XQ5's feedback strap is not drawn, so its base floats.
- **rlatch_clk_data_swap.patch.** The pins D / D_N sit on the clock pair's bases, and
  CK / CK_N on the tracking pair's.

Run F, with four [[fault]] entries (`lvs` and `spec:rlatch_fmax` for each): PASS, 4 of 4
caught:

| fault | lvs | spec:rlatch_fmax (tt) |
|---|---|---|
| feedback_cut | "port Q lacks 1 npn13g2 base; unmatched nets of the layout: well@(31.785,5.53)" | fmax_ghz = 0 (hold check fails: Q - Q_N = -0.26 V after storing a 1) |
| clk_data_swap | "devices wired differently" (XQ1..XQ4) | fmax_ghz = 0 (hold check fails) |

signoff's `logic` check was not tried on the faults: the latch's Verilog and Liberty
views were not there when these runs were made.

## Not run

- signoff's `logic`, `liberty` and `arcs` (no Verilog or Liberty view of this cell was
  built here), `rebuilt` and `routed`.
- Mismatch: no row asks for it.
- The paper's worst case (V_LSB/2 input after a full-scale latch) as a simulation.
- The effective clock period in this cell.
- The LEF and Verilog views are now built by `make` and committed beside this file, and
  the Liberty files carry the cell (latch group, pin capacitance, static power; no arcs
  until plan step 4). signoff's logic check passed on the extracted cell at tt and ss
  (`signoff run signoff/gobi.toml`, 2026-12-22 21:02 UTC).

## Against kit cells

From the kit's Liberty, `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib`
(typical, 1.2 V, 25 C): sg13g2_dlhq_1, the kit's latch, is 30.8448 um2 with a
`cell_leakage_power` of 368.537 pW; its GATE-to-Q rise delay is 150.5 ps at the table's
fastest input slew (18.6 ps) and 1 fF, and 217.1 ps at 23.4 fF (the table's `cell_rise`,
related_pin GATE).

| cell | area | clock to Q | static power |
|---|---|---|---|
| sg13g2_dlhq_1 (1.2 V, typical) | 30.8 um2 | 150.5 to 217.1 ps | 368.5 pW (leakage) |
| gobi_rlatch_1 (2.5 V, tt) | 950.75 um2 | 16.7 ps (tt), 21.6 ps (ss), this datasheet's runs | 0.835 mW |

The CML latch is 31 times the kit latch's area and about 9 to 13 times faster
from the clock, and it draws its static power whether it switches or not; the kit's
figure is leakage only, at 1.2 V, and its switching energy is not in this table.
