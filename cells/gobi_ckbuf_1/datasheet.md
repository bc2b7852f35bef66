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
- **Load, per output.** One slice's clock load. Two extracted gobi_rlatch_lp1 are wired
  as in gobi_msr_1, the master on the crossed clock, so Y drives the slave's CK and the
  master's CK_N, and Y_N the other two. gobi_rlatch_lp1's clock pins are the heavier of
  the two lp latches' in the Liberty files (6.17 / 7.03 fF at tt / ss against 6.05 /
  6.82 fF for gobi_tislatch_lp1). The master's data are held at the comparator's levels.
  Each output also carries 8 fF of clock wiring, about 110 um of 0.2 um Metal2 at the
  kit's Magic figures (18.2 aF/um2 and 34.8 aF/um to substrate). The slice is not drawn
  yet, so this length is an estimate.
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
<!-- end generated: measured -->

The falling edges are the slow ones. Once a follower cuts off, its sink alone discharges
the output, so Y_N falls as A rises and Y falls as A falls.

## Levels

Operating point of the bench (A low, A_N high):

<!-- generated: levels by `python3 -m gobi_slice.datasheet gobi_ckbuf_1` from `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`; do not edit down to the end mark -->
<!-- end generated: levels -->

The stated output levels for signoff, Y = ["vdd - 0.93", "vdd - 0.82"] (a 0 at most
vdd - 0.93 V, a 1 at least vdd - 0.82 V), hold against `y_high_drop_mv` and
`y_low_drop_mv` at both corners. The least margin is the low level at ss, about 18 mV.

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC = v(b) - v(c) over the operating
point and the delay transient, read by `gobi_slice.headroom` from the runs' raw files.
Limits: VCE <= 1.6 V (binding), <= 1.4 V (stretch); VBC against 0.4 V (saturation).

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_ckbuf_1` from `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`; do not edit down to the end mark -->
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
<!-- end generated: liberty -->

## Against kit cells

The kit cell with the same function is a buffer (Y = A).

<!-- generated: kit by `python3 -m gobi_slice.datasheet gobi_ckbuf_1` from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.lef, `signoff sim signoff/gobi.toml ckbuf --corner tt` and `... --corner ss`, build/gds/gobi_ckbuf_1.gds; do not edit down to the end mark -->
<!-- end generated: kit -->
