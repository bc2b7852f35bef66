# Headroom

The supply and the headroom of every stack of `gobi_tail_1` and `gobi_cs_1`, from
ngspice runs of their extracted netlists. This page replaces the hand estimates of the
architecture's Section 1 (Electrical frame) for these two cells. The cells drawn since
keep their headroom tables (node levels; each HBT's largest and smallest VCE and largest
VBC at tt 2.5 V, tt 2.625 V, ss 2.375 V and ss 2.625 V, from `python3 -m
gobi_slice.headroom` on their extracted bench runs) in their datasheets:

| cell | largest VCE of any HBT (bench run) | its datasheet |
|---|---|---|
| gobi_sink_1, gobi_ef_1 | 1.2336 V (sink, output high, tt 2.625 V) | cells/gobi_ef_1/datasheet.md, cells/gobi_sink_1/datasheet.md |
| gobi_rlatch_1 | 0.995 V (ss, 2.5 V) | cells/gobi_rlatch_1/datasheet.md |
| gobi_tislatch_1 | 1.333 V (2.625 V, tt and ss); tracking pair down to VCE 0.26 V, VBC 0.41 V at ss (pending) | cells/gobi_tislatch_1/datasheet.md |

The clock buffer and bias cells are not drawn, and have no rows yet.

## Supply

| item | value |
|---|---|
| supply | VCC - VEE = 2.5 V at `tt`, 2.375 V at `ss`; the `cs_vce` and `cs_vce_min_bv` rows also run at 2.5 V and 2.625 V at both corners |
| reference | VEE = 0 V, and VEE is the substrate: every npn13G2's fourth terminal and every resistor's bulk is on VEE (the cs bench gives the DUT's VEE its own 0 V source, `Vdee`) |
| breakdown | NPN13G2_BVCEO: every HBT's VCE <= 1.6 V (binding, `cs_vce`), <= 1.4 V (stretch, `cs_vce_min_bv`) |
| saturation | this page reports each HBT's smallest VCE and its largest base-collector forward bias VBC = v(b) - v(c), against 0.4 V |

The stacks, from VCC down, and their levels at the bench's operating point (run H below,
`op` at tap 1; the tap-15 operating point has the same levels):

| stack | devices | tt 2.5 V | ss 2.375 V | tt 2.625 V | ss 2.625 V |
|---|---|---|---|---|---|
| load (rppd, l = 2.44 um), output | XRA/XRB; v(OUT_N), v(OUT) | 2.4676, 2.2993 | 2.3411, 2.1630 | 2.5904, 2.4218 | 2.5867, 2.4080 |
| cascode, base on VCC; its emitter is the pair's collector | XCA, XCB; v(xa), v(xb) | 1.7317, 1.6755 | 1.6613, 1.5930 | 1.8549, 1.8001 | 1.9072, 1.8420 |
| input pair, 4 + 4 npn13G2, bases on IN / IN_N | v(IN), v(IN_N) | 1.4104, 1.5344 | 1.3083, 1.4323 | 1.5354, 1.6594 | 1.5583, 1.6823 |
| pair emitter = tail collector | v(tail) | 0.7584 | 0.7079 | 0.8833 | 0.9578 |
| tail XT1 (gobi_tail_1), base on VB | v(VB); v(xt1_e1) across RE | 0.9820; 0.1626 | 0.9549; 0.1776 | 0.9820; 0.1629 | 0.9549; 0.1781 |

Levels in V. The inputs come from the bench's ladder stand-in (ladder top = VCC minus one
EF VBE, 0.9036 V at tt and 0.8807 V at ss, and taps R I = 15.5 mV apart).

## Runs

All runs are of the extracted netlists that signoff writes (Magic extraction of
build/gds; `cells.spice` in each run folder; gobi_cs_1.gds sha256 7d031053...,
gobi_tail_1.gds 17f9fbfd..., the same inputs that run SP below lists). ngspice 45, one
thread per run (`set num_threads=1` in the decks and in the `.spiceinit` signoff uses).
All on 2026-12-22, times in UTC.

| run | command | corners | where it is kept |
|---|---|---|---|
| S-tt | `signoff sim signoff/gobi.toml cs --corner tt`, 08:51 | tt (2.5 V); tt vdd=2.5; tt vdd=2.625 | build/headroom/sim_tt/ (copied from build/signoff/gobi.sim.cs/) |
| S-ss | `signoff sim signoff/gobi.toml cs --corner ss`, 08:51 | ss (2.375 V); ss vdd=2.5; ss vdd=2.625 | build/headroom/sim_ss/ |
| H0 | `make -C build/headroom` (set `runs/`), 08:52 | the six decks of S-tt and S-ss | build/headroom/runs/ |
| H | `make -C build/headroom` (set `runs_reset/`), 09:01 | the same six | build/headroom/runs_reset/ |
| K | op at every tap 1..15 (build/headroom/taps/), 09:03 | tt, tt vdd=2.625, ss, ss vdd=2.625 | build/headroom/taps/ |
| SP | `signoff run signoff/gobi.toml --only spec`, 09:02 (last line SIGNOFF PARTIAL; spec OPEN: the failing rows are `cs_offset`, which has no bench yet, and the rows of the cells not built, all of them in signoff/pending) | every row's corners | build/headroom/spec_run/ |

The `--corner` runs already hold the 2.625 V points, because the `cs_vce` rows carry
`at = {vdd = [2.5, 2.625]}`. No separate `--at vdd=2.625` run was made.

H0 and H rerun the S decks with ngspice on copies in build/headroom. The edits, made by
sed in build/headroom/Makefile, are these:
- `write cs.raw` after each `op`, so that the raw file holds the two operating points
  (the bench writes only its transients and DC sweeps);
- the DUT's VCC pin through a 0 V source `Vccd`, so that i(vccd) is the cell's VCC current;
- in H only, `reset` before each `dc` (see the next section).

H's printed figures (tail_ua, swing_mv, delay_ps) equal S's to six digits at all four
corners. The tables came from `PYTHONPATH=. python3 build/headroom/headroom.py runs_reset`
(output in build/headroom/headroom_runs_reset.txt and .json). That script was a scratch
one and was not kept: build/headroom/ is gone (checked 2026-12-22 21:14 UTC), with H's
run folders and raw files, so its tables cannot be re-made with the committed
`python3 -m gobi_slice.headroom` (each HBT's largest and smallest VCE and largest VBC,
with where each occurs) and stand as that run printed them. The raw files signoff keeps
in build/signoff/gobi/spec/cs/ are later runs of the cs bench, without H's edits (no op
in the raw file, no `Vccd`), and are not H's. The VBE beside each VCE below is not a
figure `gobi_slice.headroom` prints.

## The bench's DC sweeps, as signoff runs them, are not a circuit's state

In every S and SP run (all six decks), and in H0, both DC sweeps (tap 1 and tap 15)
converge to a state that the op and the transient never show:
- the bench's Vcc sources 29.8 to 32.7 mA, against 3.82 to 3.94 mA in the op and the transient;
- the ladder top stands at VCC - 0.30 V (tt), not VCC - 0.904 V;
- the HBTs' internal substrate nodes sit up to 2.06 to 2.28 V above VEE;
- the pair's emitter is at 1.81 V, up to 0.16 V above one of its collectors (pair VCE down to -0.16 V);
- XT1's VBE is 0.05 V.

The same sweep run as the first analysis (build/headroom/diag/c.sp), after an `op` alone
(diag/a.sp), or after `reset` (diag/d.sp and run H) gives the physical state at every
point: top at VCC - 0.904 V and 3.88 to 3.89 mA from Vcc at tt. It is the DC sweep that
follows the transient that goes wrong. The tables below use H. benches/cs.sp now
has `reset` before each `dc` (added after these runs, as in H); in H that changed no
printed figure.

What this does to signoff's figures (SP, `cs.vce_max_v`):

| corner | SP (signoff) | where signoff read it | H | where H reads it |
|---|---|---|---|---|
| tt 2.5 V | 1.0106 V | xdut.x9 at 707.25 ps (transient) | 1.0106 V | the same |
| tt 2.625 V | 1.0102 V | xdut.xt1_xq1 at vin = +0.25 V, **in the bad DC state** | 1.0087 V | xdut.x9 at 707.25 ps |
| ss 2.5 V | 0.9858 V | xdut.x9 at 707.25 ps | 0.9858 V | the same |
| ss 2.625 V | 0.9837 V | xdut.x9 at 707.25 ps | 0.9837 V | the same |
| ss 2.375 V | (no VCE row at the corner's own supply) | | 0.9879 V | xdut.x9 at 707.25 ps |

The bad state gives VBC up to +0.49 V on the cascodes and +0.45 V on the pair. Those
figures are not the circuit's, and they are left out of everything below.

## Largest VCE of each HBT

Run H. In the extracted netlist the pair's devices are X5..X8 (side A, collector xa, base
IN) and X9..X12 (side B, collector xb, base IN_N); the tail is XT1_XQ1. "DC + op" is the
full-scale DC sweep of vin (-250 .. +250 mV in 5 mV steps) at tap 1 and at tap 15, plus
the two operating points. "Step" is the bench's transient (vin from 4 LSB below the trip
to 4 LSB above and back, 10 ps edges at 200 ps and 700 ps) at both taps. Each cell gives
VCE (VBE at the same point), in V. Limits: 1.6 V binding, 1.4 V stretch.

| HBT | tt 2.5 V: DC + op | step | tt 2.625 V: DC + op | step | ss 2.375 V: DC + op | step | ss 2.625 V: DC + op | step |
|---|---|---|---|---|---|---|---|---|
| pair A (X5..X8) | 0.992 (0.716) | 1.009 (0.765) | 0.991 (0.720) | 1.007 (0.765) | 0.964 (0.654) | 0.987 (0.716) | 0.962 (0.654) | 0.982 (0.709) |
| pair B (X9..X12) | 0.992 (0.716) | **1.011** (0.765) | 0.991 (0.720) | **1.009** (0.765) | 0.964 (0.654) | **0.988** (0.709) | 0.962 (0.654) | **0.984** (0.709) |
| XCA | 0.736 (0.767) | 0.767 (0.802) | 0.736 (0.769) | 0.766 (0.804) | 0.680 (0.714) | 0.714 (0.754) | 0.680 (0.714) | 0.713 (0.758) |
| XCB | 0.736 (0.767) | 0.765 (0.803) | 0.736 (0.769) | 0.765 (0.805) | 0.680 (0.714) | 0.713 (0.754) | 0.680 (0.714) | 0.711 (0.755) |
| XT1 (tail) | 0.766 (0.819) | 0.596 (0.819) | 0.891 (0.819) | 0.720 (0.819) | 0.700 (0.777) | 0.530 (0.777) | 0.950 (0.776) | 0.780 (0.777) |
| Xref (the bench's gobi_tail_1, diode-connected) | 0.819 (0.819) | 0.819 | 0.819 (0.819) | 0.819 | 0.777 (0.777) | 0.777 | 0.777 (0.777) | 0.777 |

Where they occur:
- **Pair, DC.** Side A peaks at tap 15 near vin = +150 to +165 mV, about two LSB below that
  tap's trip (+217 mV): the pair's emitter is still near its lowest there, and side A
  already carries little current, so its cascode's VBE is small. Side B is the
  mirror image at tap 1, vin = -150 to -165 mV.
- **Pair, step.** The peak comes just after an input edge: side A at 207 ps, side B at
  707 ps, at either tap.
- **Cascodes.** The off side's cascode at full scale (at ss its VCE is the same to 1 mV
  over most of the sweep), and in the step just after an
  input edge (212 to 214 ps, 712 to 714 ps).
- **Tail.** XT1 peaks at full scale, tap 1 vin = +250 mV, where the higher input is
  highest (IN = top + 109.5 mV).
- **Other supply.** Run H at ss 2.5 V gives the pair 0.963 / 0.986 V, the cascodes
  0.680 / 0.713 V and XT1 0.825 / 0.655 V. The tt vdd=2.5 deck is the tt deck.

The worst of all is 1.011 V (pair B, tt 2.5 V, step). That leaves 0.59 V to the binding
1.6 V and 0.39 V to the 1.4 V stretch. Only the tail's VCE follows VCC (its emitter is
held by VB). The other stacks are VCC-referred, and their VCE moves by less than 3 mV
between 2.5 V and 2.625 V.

## Saturation side

Run H, over DC + op and step together. No base-collector junction is forward-biased by
more than 0.4 V at any corner.

| HBT | smallest VCE (V), tt 2.5 / tt 2.625 / ss 2.375 / ss 2.625 | where | largest VBC (V), same order | where |
|---|---|---|---|---|
| pair A / B | 0.746 / 0.745 / 0.714 / 0.713 | the on side at full scale (A: tap 1, vin = +250 mV; B: tap 15, -250 mV) | +0.031 / +0.031 / +0.012 / +0.013 | the same points |
| XCA / XCB | 0.620 / 0.618 / 0.565 / 0.561 | the on side's cascode, during an input edge (204 to 206 ps, 704 to 706 ps) | +0.203 / +0.206 / +0.216 / +0.221 | the on side (base at VCC, collector at the output's low level, I R below VCC) |
| XT1 (tail) | 0.553 / 0.678 / **0.491** / 0.740 | DC, tap 1, vin = -215 mV: the sweep point nearest the trip, where the pair's emitter is lowest | +0.267 / +0.142 / +0.286 / +0.037 | the same point |
| Xref | 0.819 / 0.819 / 0.776 / 0.776 | diode-connected, VCE = VBE | 0 | |

## The tail's compliance

The row `tail_compliance` (bench tail) measures gobi_tail_1's current for VCE from 0.5 V
to 1.2 V (SP: 0.94 % at tt, 0.84 % at ss). In the cs runs (H), the lowest level of the
pair's emitter and XT1's VCE there are:

| corner | lowest v(tail) | XT1 VCE there | at |
|---|---|---|---|
| tt 2.5 V | 0.7154 V | 0.553 V | DC tap 1, vin = -215 mV |
| tt 2.625 V | 0.8403 V | 0.678 V | the same |
| ss 2.375 V | 0.6684 V | **0.491 V** | the same |
| ss 2.625 V | 0.9183 V | 0.740 V | the same |

At ss 2.375 V the comparator takes its tail 9 mV below the 0.5 V low end that the
compliance row covers. This happens at the trip point, where every comparator of the
column passes. In the same sweep v(xt1_e1), the voltage across the emitter resistor and
so the tail's emitter current, spans only 0.1775 to 0.1780 V (0.3 %). The tail is still
on its flat part there. The bench tail does not measure below VCE = 0.5 V, so this is
the cs run's reading, not a compliance figure.

## gobi_tail_1

- **In gobi_cs_1 (XT1).** The tables above: VCE from 0.491 V to 0.950 V over all four
  points, VBE 0.819 V (tt) and 0.777 V (ss).
- **As the bench's reference (Xref).** Diode-connected: VCE = VBE = 0.819 V (tt) and
  0.777 V (ss).
- **In its own bench (tail.sp, run SP).** `vce_max_v` = 1.4355 V at tt and 1.4204 V at
  ss, both at VOUT = 1.6 V, the top of the bench's VOUT sweep (0.3 to 1.6 V). That is
  above the 1.4 V stretch value. No row bounds the tail bench's VCE, and it is not a VCE
  that the cell meets in gobi_cs_1. A sink variant for the EF and clock buffer (review
  R2) will need its own rows.

## Why the cascode keeps the off side near 1 V at any tap (design review R1)

The architecture's hand estimate (Section 1, "comparator CS on the ladder taps") is the
one this page replaces. It gives VCE = 2 VBE + k R I on the off side: up to 1.8 V at
2.625 V with VBE = 0.78 V. Design review R1 reports 1.60 V at tap 1 and 1.71 V at tap 8
(tt) for a pair whose off-side collector sits at VCC.

The cascode's base is on VCC, so its emitter, which is the pair's collector, sits one
VBE below VCC, at the off side's bleed current (about 40 uA). The pair's emitter sits
one VBE below the higher input. The inputs are VCC-referred too: ladder top =
VCC - VBE(EF), taps R I apart. So

  VCE(off) = VBE(EF) + VBE(pair, on) - VBE(cascode, off) + (drop of the higher input below the ladder top),

and VCC drops out. In this bench the two inputs meet, at every tap's trip, at the common
mode, 8 R I = 124 mV below the top. The tap k only moves where in the input range the
trip falls. The drop is largest at the trip, and there it is the same for every k.

Checked against run K, the operating point (4 LSB below the trip) at each tap 1..15, at
tt 2.5 V:
- VBE(EF) = 0.9036 V;
- the higher input is 4 R I = 62 mV below the top;
- VBE(pair, on) = 1.5344 - 0.7584 = 0.776 V;
- VBE(cascode, off) = 2.5 - 1.7317 = 0.768 V;
- the sum is 0.974 V. The run gives VCE(off) = 0.9734 V, at every tap from 1 to 15. At
  the other points it is 0.9716 V (tt 2.625 V), 0.9534 V (ss 2.375 V) and 0.9494 V
  (ss 2.625 V).

K's levels are identical at every tap by the bench's own construction: at tap k its
operating point puts IN = top - 12 R I and IN_N = top - 4 R I, whatever k. So K shows
the sum above, not the behaviour of a real ladder at other common modes. The full-scale
sweeps at taps 1 and 15 (run H) give 0.992 V at most, and the step 1.011 V.

What the cascode removes can be read from the same runs. Had the off side's collector
stood at VCC, it would have seen VCC - v(tail): up to 2.5 - 0.7154 = 1.785 V at tt 2.5 V,
2.625 - 0.8403 = 1.785 V at tt 2.625 V and 2.625 - 0.9183 = 1.707 V at ss 2.625 V
(run H). That is above the 1.6 V row, as the hand estimate said. These are levels of the
cascoded cell with the cascode taken away on paper; no cell without the cascode was run.

## Not run, or not on this page

- No separate `signoff sim ... --at vdd=2.625` run: the `--corner` runs hold those points.
- VCE is from the nominal runs only; the `cs_offset` bench's mismatch samples (datasheet) were not read for VCE.
- The HBT's internal junction voltages (collci, the thermal node) are not used. All VCE
  and VBC figures are between terminal nets.
- gobi_tail_1's VCE below 0.5 V is not characterised (see "The tail's compliance").
- The cells not drawn yet (clock buffer, tap, bias, ends, slices) have no rows.
