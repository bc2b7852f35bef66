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
and 12 % longer. Its length was chosen by short schematic runs at ss (`signoff sim
signoff/gobi.toml ef_lp --schematic --corner ss`): l = 11.2 um gives 207.4 uA and a worst
delay of 20.4 ps. A shorter rppd would cross 210 uA.

## Ports

| port | direction | level |
|---|---|---|
| A, A_N | input | the slave latch's CML outputs: high vdd - 0.09 .. vdd - 0.02, low vdd - 0.26 .. vdd - 0.19 (gobi_rlatch_lp1, gobi_tislatch_lp1; bench ef_lp runs the two ends) |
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

<!-- generated: measured -->
<!-- end generated: measured -->

## Levels

Operating points of the bench (narrow set, then wide set; A low and A_N high in both):

<!-- generated: levels -->
<!-- end generated: levels -->

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC = v(b) - v(c) over the operating
points and the transients of both input sets, read by `gobi_slice.headroom` from the
runs' raw files. Limits: VCE <= 1.6 V (binding), <= 1.4 V (stretch); VBC against 0.4 V
(saturation).

<!-- generated: headroom -->
<!-- end generated: headroom -->

## Hand check

## Not run

- No mismatch samples.
- The encoder input is a stand-in; the encoder is not designed.
- The lp latches' own output edges were not used to drive the bench (20 ps ramps, as in
  bench ef).
- The 2.625 V points come from the rows' `at`. No separate `--at` run was made.

## Library views

<!-- generated: liberty -->
<!-- end generated: liberty -->

## Against kit cells

The kit cell with the same function is a buffer (Y = A).

<!-- generated: kit -->
<!-- end generated: kit -->
