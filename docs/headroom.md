<!-- Tables between "generated" marks are written by python3 -m gobi_slice.headroom_page (make headroom-page); the text around them is hand-written. -->
# Headroom

The supply and the headroom of every stack of `gobi_tail_1` and `gobi_cs_1`, from
ngspice runs of their extracted netlists. This page replaces the hand estimates of the
architecture's Section 1 (Electrical frame) for these two cells. The cells drawn since
keep their headroom tables (node levels; each HBT's largest and smallest VCE and largest
VBC at tt and ss, 2.5 V and 2.625 V, from `gobi_slice.headroom` on their extracted bench
runs) in their datasheets:

- gobi_sink_1 and gobi_ef_1: cells/gobi_ef_1/datasheet.md, cells/gobi_sink_1/datasheet.md
- gobi_rlatch_1: cells/gobi_rlatch_1/datasheet.md
- gobi_tislatch_1: cells/gobi_tislatch_1/datasheet.md (its tracking pair's saturation is
  the pending row `plan:headroom:tislatch_saturation`)
- gobi_tail_1 in its own bench: cells/gobi_tail_1/datasheet.md
- gobi_ckbuf_1, the clock buffer, with its sinks on VB_EF: cells/gobi_ckbuf_1/datasheet.md
- gobi_ef_lp1, the slice's output EF, with its sinks on VB_EF: cells/gobi_ef_lp1/datasheet.md

The bias cells are not drawn, and have no rows yet.

## Supply

| item | value |
|---|---|
| supply | VCC - VEE = 2.5 V at `tt`, 2.375 V at `ss`; the `cs_vce` and `cs_vce_min_bv` rows also run at 2.5 V and 2.625 V at both corners |
| reference | VEE = 0 V, and VEE is the substrate: every npn13G2's fourth terminal and every resistor's bulk is on VEE (the cs bench gives the DUT's VEE its own 0 V source, `Vdee`) |
| breakdown | NPN13G2_BVCEO: every HBT's VCE <= 1.6 V (binding, `cs_vce`), <= 1.4 V (stretch, `cs_vce_min_bv`) |
| saturation | this page reports each HBT's smallest VCE and its largest base-collector forward bias VBC = v(b) - v(c), against 0.4 V |

The stacks, from VCC down, and their levels at the bench's operating point (run H,
`op` at tap 1; the last row compares the op at tap 15):

<!-- generated: levels by `python3 -m gobi_slice.headroom_page` from `make headroom-page` (runs H, H0 and K below, edited from `signoff sim signoff/gobi.toml cs --corner tt` and `--corner ss`); do not edit down to the end mark -->
Run H (`make headroom-page`; see Runs).

| stack, node | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| load (rppd), outputs: v(OUT_N), v(OUT) | 2.4676, 2.2993 | 2.5904, 2.4218 | 2.3411, 2.1630 | 2.4639, 2.2855 | 2.5867, 2.4080 |
| cascode emitters = the pair's collectors: v(xa), v(xb) | 1.7317, 1.6755 | 1.8549, 1.8001 | 1.6613, 1.5930 | 1.7842, 1.7175 | 1.9072, 1.8420 |
| input pair's bases: v(IN), v(IN_N) | 1.4104, 1.5344 | 1.5354, 1.6594 | 1.3083, 1.4323 | 1.4333, 1.5573 | 1.5583, 1.6823 |
| pair's emitter = tail collector: v(tail) | 0.7584 | 0.8833 | 0.7079 | 0.8328 | 0.9578 |
| tail XT1: v(VB); v(xt1_e1) across its RE | 0.9820, 0.1626 | 0.9820, 0.1629 | 0.9549, 0.1776 | 0.9549, 0.1779 | 0.9549, 0.1781 |
| ladder top below VCC (the EF's VBE): v(vcc) - v(top) | 0.9036 | 0.9036 | 0.8807 | 0.8807 | 0.8807 |
| gobi_cs_1's VCC current i(Vccd), mA | 0.3350 | 0.3417 | 0.3232 | 0.3293 | 0.3355 |
| largest difference of these levels, op at tap 15 against tap 1, mV | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

Levels in V at the operating point of run H at tap 1 (4 LSB below that tap's trip).
<!-- end generated: levels -->

The inputs come from the bench's ladder stand-in (ladder top = VCC minus one EF VBE, the
row "ladder top below VCC", and taps R I = 15.5 mV apart).

## Runs

All runs are of the extracted netlists that signoff writes (Magic extraction of
build/gds; `cells.spice` in each run folder), with ngspice and one thread per run
(`set num_threads=1` in the decks and in the `.spiceinit` signoff writes, which the
edited runs use too).

| run | command | supply points | where it is kept |
|---|---|---|---|
| S | `signoff sim signoff/gobi.toml cs --corner tt --out build/sim/cs.tt` and `--corner ss --out build/sim/cs.ss` (datasheets.mk's rules, which `make headroom-page` calls) | tt 2.5 V (also as tt vdd=2.5), tt 2.625 V; ss 2.375 V, ss 2.5 V, ss 2.625 V | build/sim/cs.tt/, build/sim/cs.ss/ |
| H | `make headroom-page`: `python3 -m gobi_slice.headroom_page --sim build/sim --work build/headroom --page docs/headroom.md --out build/docs/headroom.md`, rerunning each S deck with the edits below | the five points of S | build/headroom/VARIANT/H/ |
| H0 | the same command: each S deck with the same edits and without the `reset` before each `dc` | the same | build/headroom/VARIANT/H0/ |
| K | the same command: the S deck's circuit with the op alone at every tap 1 .. 15 | the same | build/headroom/VARIANT/K/ |

The `--corner` runs already hold the 2.625 V points, because the `cs_vce` rows carry
`at = {vdd = [2.5, 2.625]}`. The tt vdd=2.5 deck is the tt deck under another name, so
it is not a column here.

`gobi_slice.headroom_page` writes the edited decks from each S run folder's `run.sp`
(read its module text for the rules) and runs them with ngspice in build/headroom/:
- `write cs.raw` after each `op`, so that the raw file holds the operating points
  (the bench writes only its transients and DC sweeps);
- the DUT's VCC pin through a 0 V source `Vccd`, so that i(Vccd) is the cell's VCC current;
- H keeps the bench's `reset` before each `dc`; H0 takes it out (the bench as it was
  before the reset was added);
- K replaces the control block with `alterparam ktap = k`, `reset`, `op`, `write` for
  k = 1 .. 15.

Every table below is read from those runs' raw files by the same module, which uses
`gobi_slice.headroom` for each HBT's largest and smallest VCE and largest VBC. The runs
are deterministic (one thread, a fixed extracted netlist): on 2026-12-22 the page was
built three times, from three separate sets of S runs and reruns, and the three builds
were byte-equal. No generated table holds a date, a time or a path of a run folder.

An earlier version of this page took its tables from a scratch script that was not kept
and cannot be repeated; the tables here are made again by committed code from the runs
above, and show the same findings.

## The bench's DC sweeps without the reset are not a circuit's state

Without a `reset` between the transient and the DC sweep (run H0, the bench as it was),
both DC sweeps (tap 1 and tap 15) converge to a state that the op and the transient never
show: the bench's Vcc sources about eight times its current of the op and the step, the
ladder top stands about 0.3 V below VCC in place of one EF VBE, the HBTs' internal
substrate nodes rise far above VEE (the ladder EF's the most), the pair's emitter climbs
above one of its collectors (a negative pair VCE) and XT1's VBE collapses. The same sweep after a `reset`
(run H) gives the circuit's state at every point. It is the DC sweep that directly
follows the transient that goes wrong. benches/cs.sp has the `reset` before each `dc`
now, as in H.

<!-- generated: dc_state by `python3 -m gobi_slice.headroom_page` from `make headroom-page` (runs H, H0 and K below, edited from `signoff sim signoff/gobi.toml cs --corner tt` and `--corner ss`); do not edit down to the end mark -->
Runs H0 and H (`make headroom-page`; see Runs).

| supply | run | Vcc current, op and step (mA) | Vcc current, DC sweeps (mA) | ratio | v(vcc) - v(top), DC (V) | pair's smallest VCE, DC (V) | XT1's smallest VBE, DC (V) | gobi_cs_1's largest VBC, DC (V) | highest HBT-internal substrate node (.s1) of the bench above VEE, DC (V) | DC state |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 2.5 V | H0 (no reset) | 3.82 .. 3.93 | 31.45 | 8.00 | 0.300 | -0.162 | 0.053 | +0.438 (XCB (cascode B)) | 2.152 (xef) | **not the circuit's** (tap 1, 15) |
| tt 2.5 V | H (reset) | 3.82 .. 3.93 | 3.88 .. 3.89 | 0.99 | 0.904 | 0.746 | 0.819 | +0.267 (XT1 (tail)) | 0.000 | the circuit's |
| tt 2.625 V | H0 (no reset) | 3.82 .. 3.94 | 32.70 .. 32.71 | 8.31 | 0.301 | -0.168 | 0.056 | +0.458 (XCB (cascode B)) | 2.261 (xef) | **not the circuit's** (tap 1, 15) |
| tt 2.625 V | H (reset) | 3.82 .. 3.94 | 3.89 | 0.99 | 0.904 | 0.745 | 0.819 | +0.205 (XCB (cascode B)) | 0.000 | the circuit's |
| ss 2.375 V | H0 (no reset) | 3.82 .. 3.91 | 29.81 .. 29.82 | 7.63 | 0.320 | -0.125 | 0.021 | +0.449 (XCA (cascode A)) | 2.057 (xef) | **not the circuit's** (tap 1, 15) |
| ss 2.375 V | H (reset) | 3.82 .. 3.91 | 3.87 | 0.99 | 0.881 | 0.714 | 0.777 | +0.286 (XT1 (tail)) | 0.000 | the circuit's |
| ss 2.5 V | H0 (no reset) | 3.83 .. 3.91 | 31.06 | 7.94 | 0.322 | -0.129 | 0.022 | +0.469 (XCA (cascode A)) | 2.166 (xef) | **not the circuit's** (tap 1, 15) |
| ss 2.5 V | H (reset) | 3.83 .. 3.91 | 3.88 | 0.99 | 0.881 | 0.713 | 0.777 | +0.219 (XCB (cascode B)) | 0.000 | the circuit's |
| ss 2.625 V | H0 (no reset) | 3.84 .. 3.92 | 32.30 | 8.24 | 0.324 | -0.133 | 0.022 | +0.489 (XCB (cascode B)) | 2.275 (xef) | **not the circuit's** (tap 1, 15) |
| ss 2.625 V | H (reset) | 3.84 .. 3.92 | 3.88 .. 3.89 | 0.99 | 0.881 | 0.713 | 0.776 | +0.221 (XCB (cascode B)) | 0.000 | the circuit's |

Ratio: the largest Vcc current of a DC sweep over the largest of the op and the step at the same tap; a sweep above 1.5 is not the circuit's state. Both DC sweeps (tap 1 and tap 15) of each run are read.

Without the reset (H0) the DC sweeps are not the circuit's state at 5 of 5 supply points (tt 2.5 V, tt 2.625 V, ss 2.375 V, ss 2.5 V, ss 2.625 V); with it (H), at none.
<!-- end generated: dc_state -->

What this does to signoff's figure `cs.vce_max_v`: signoff's own run S (the bench with its
reset, as signoff runs it) against H, and H0, which shows what the bench gave before the
reset was added:

<!-- generated: signoff_vce by `python3 -m gobi_slice.headroom_page` from `make headroom-page` (runs H, H0 and K below, edited from `signoff sim signoff/gobi.toml cs --corner tt` and `--corner ss`); do not edit down to the end mark -->
Runs S, H0 and H (`make headroom-page`; see Runs).

| supply | signoff sim: cs.vce_max_v | where (as its post script prints it) | H0 (no reset) | where | H (reset) | where |
|---|---|---|---|---|---|---|
| tt 2.5 V | 1.0106 | xdut.x9 at 7.0725e-10 s | 1.0106 | xdut.x9 at step, tap 15, 707.25 ps | 1.0106 | xdut.x9 at step, tap 15, 707.25 ps |
| tt 2.625 V | 1.0087 | xdut.x9 at 7.0725e-10 s | 1.0102 (not the circuit's state) | xdut.xt1_xq1 at DC, tap 1, vin +250 mV | 1.0087 | xdut.x9 at step, tap 1, 707.25 ps |
| ss 2.375 V | 0.9879 | xdut.x9 at 7.0725e-10 s | 0.9879 | xdut.x9 at step, tap 15, 707.25 ps | 0.9879 | xdut.x9 at step, tap 15, 707.25 ps |
| ss 2.5 V | 0.9858 | xdut.x9 at 7.0725e-10 s | 0.9858 | xdut.x9 at step, tap 15, 707.25 ps | 0.9858 | xdut.x9 at step, tap 15, 707.25 ps |
| ss 2.625 V | 0.9837 | xdut.x9 at 7.0725e-10 s | 0.9837 | xdut.x9 at step, tap 1, 707.25 ps | 0.9837 | xdut.x9 at step, tap 1, 707.25 ps |

S and H print the same figure (4 decimals) at 5 of 5 supply points. The largest VCE lies in a DC sweep that is not the circuit's state at tt 2.625 V (H0).
<!-- end generated: signoff_vce -->

The bad state also biases base-collector junctions of gobi_cs_1 forward by more than in
any H run (the VBC column of the first table). Those figures are not the circuit's, and
are left out of everything below, which is read from H.

## Largest VCE of each HBT

In the extracted netlist the pair's devices are X5..X8 (side A, collector xa, base IN)
and X9..X12 (side B, collector xb, base IN_N); the tail is XT1_XQ1; the module's role
table (`ROLES`) names each HBT by its nets and fails on one it does not know. "DC + op"
is the full-scale DC sweep of vin (-250 .. +250 mV in 5 mV steps) at tap 1 and at tap 15,
plus the two operating points. "Step" is the bench's transient (vin from 4 LSB below the
trip to 4 LSB above and back, 10 ps edges at 200 ps and 700 ps) at both taps.

<!-- generated: vce_max by `python3 -m gobi_slice.headroom_page` from `make headroom-page` (runs H, H0 and K below, edited from `signoff sim signoff/gobi.toml cs --corner tt` and `--corner ss`); do not edit down to the end mark -->
Run H (`make headroom-page`; see Runs).

| HBT | tt 2.5 V: DC + op | step | tt 2.625 V: DC + op | step | ss 2.375 V: DC + op | step | ss 2.5 V: DC + op | step | ss 2.625 V: DC + op | step |
|---|---|---|---|---|---|---|---|---|---|---|
| pair A (base on IN) | 0.992 (0.716) | 1.009 (0.765) | 0.991 (0.720) | 1.007 (0.765) | 0.964 (0.654) | 0.987 (0.716) | 0.963 (0.654) | 0.984 (0.716) | 0.962 (0.654) | 0.982 (0.709) |
| pair B (base on IN_N) | 0.992 (0.716) | 1.011 (0.765) | 0.991 (0.720) | 1.009 (0.765) | 0.964 (0.654) | 0.988 (0.709) | 0.963 (0.654) | 0.986 (0.709) | 0.962 (0.654) | 0.984 (0.709) |
| XCA (cascode A) | 0.736 (0.767) | 0.767 (0.802) | 0.736 (0.769) | 0.766 (0.804) | 0.680 (0.714) | 0.714 (0.754) | 0.680 (0.714) | 0.713 (0.756) | 0.680 (0.714) | 0.713 (0.758) |
| XCB (cascode B) | 0.736 (0.767) | 0.765 (0.803) | 0.736 (0.769) | 0.765 (0.805) | 0.680 (0.714) | 0.713 (0.754) | 0.680 (0.714) | 0.712 (0.757) | 0.680 (0.714) | 0.711 (0.755) |
| XT1 (tail) | 0.766 (0.819) | 0.596 (0.819) | 0.891 (0.819) | 0.720 (0.819) | 0.700 (0.777) | 0.530 (0.777) | 0.825 (0.777) | 0.655 (0.777) | 0.950 (0.776) | 0.780 (0.777) |
| Xref (the bench's gobi_tail_1) | 0.819 (0.819) | 0.819 (0.819) | 0.819 (0.819) | 0.819 (0.819) | 0.777 (0.777) | 0.777 (0.777) | 0.777 (0.777) | 0.777 (0.777) | 0.777 (0.777) | 0.777 (0.777) |

Each cell: the largest VCE of the role's HBTs (VBE at the same point), V. "DC + op": both operating points and both DC sweeps (tap 1, tap 15); "step": both transients.

The worst of all is 1.011 V (pair B (base on IN_N), tt 2.5 V, step, tap 15, 707.25 ps): 0.589 V under the 1.6 V of row `cs_vce`, 0.389 V under the 1.4 V of row `cs_vce_min_bv`.
<!-- end generated: vce_max -->

Where each figure of that table occurs:

<!-- generated: vce_where by `python3 -m gobi_slice.headroom_page` from `make headroom-page` (runs H, H0 and K below, edited from `signoff sim signoff/gobi.toml cs --corner tt` and `--corner ss`); do not edit down to the end mark -->
Run H (`make headroom-page`; see Runs).

| HBT | tt 2.5 V: DC + op; step | tt 2.625 V: DC + op; step | ss 2.375 V: DC + op; step | ss 2.5 V: DC + op; step | ss 2.625 V: DC + op; step |
|---|---|---|---|---|---|
| pair A (base on IN) | DC, tap 15, vin +160 mV; step, tap 15, 207.25 ps | DC, tap 15, vin +165 mV; step, tap 1, 207.25 ps | DC, tap 15, vin +150 mV; step, tap 1, 207.75 ps | DC, tap 15, vin +150 mV; step, tap 15, 207.75 ps | DC, tap 15, vin +150 mV; step, tap 15, 207.25 ps |
| pair B (base on IN_N) | DC, tap 1, vin -160 mV; step, tap 15, 707.25 ps | DC, tap 1, vin -165 mV; step, tap 1, 707.25 ps | DC, tap 1, vin -150 mV; step, tap 15, 707.25 ps | DC, tap 1, vin -150 mV; step, tap 15, 707.25 ps | DC, tap 1, vin -150 mV; step, tap 1, 707.25 ps |
| XCA (cascode A) | DC, tap 15, vin -250 mV; step, tap 15, 212.25 ps | DC, tap 15, vin -250 mV; step, tap 1, 212.25 ps | DC, tap 15, vin +95 mV; step, tap 1, 214.25 ps | DC, tap 15, vin +70 mV; step, tap 15, 214.25 ps | DC, tap 15, vin -205 mV; step, tap 15, 214.25 ps |
| XCB (cascode B) | DC, tap 1, vin +245 mV; step, tap 15, 712.25 ps | DC, tap 1, vin +250 mV; step, tap 1, 712.25 ps | DC, tap 1, vin -95 mV; step, tap 15, 714.25 ps | DC, tap 1, vin -70 mV; step, tap 15, 714.25 ps | DC, tap 1, vin +205 mV; step, tap 1, 713.75 ps |
| XT1 (tail) | DC, tap 1, vin +250 mV; step, tap 1, 200.00 ps | DC, tap 1, vin +250 mV; step, tap 1, 153.14 ps | DC, tap 1, vin +250 mV; step, tap 15, 200.00 ps | DC, tap 1, vin +250 mV; step, tap 15, 113.14 ps | DC, tap 1, vin +250 mV; step, tap 1, 0.00 ps |
| Xref (the bench's gobi_tail_1) | DC, tap 15, vin +215 mV; step, tap 15, 219.75 ps | DC, tap 15, vin +215 mV; step, tap 1, 219.75 ps | DC, tap 15, vin +215 mV; step, tap 15, 223.75 ps | DC, tap 15, vin +215 mV; step, tap 1, 223.75 ps | DC, tap 15, vin +215 mV; step, tap 1, 223.25 ps |
<!-- end generated: vce_where -->

Reading the two tables:
- **Pair, DC.** Side A peaks at tap 15 some LSB below that tap's trip (+217 mV): the
  pair's emitter is still near its lowest there, and side A already carries little
  current, so its cascode's VBE is small. Side B is the mirror image at tap 1.
- **Pair, step.** The peak comes just after an input edge: side A after the edge at
  200 ps, side B after the one at 700 ps.
- **Cascodes.** The off side's cascode in the DC sweep (at ss its VCE is nearly flat over
  the sweep, so the point where it peaks moves), and in the step just after an input edge.
- **Tail.** XT1 peaks at full scale, tap 1 vin = +250 mV, where the higher input is
  highest.
- Only the tail's VCE follows VCC (its emitter is held by VB). The other stacks are
  VCC-referred, and their VCE moves by a few mV between 2.5 V and 2.625 V.

## Saturation side

Over DC + op and step together:

<!-- generated: saturation by `python3 -m gobi_slice.headroom_page` from `make headroom-page` (runs H, H0 and K below, edited from `signoff sim signoff/gobi.toml cs --corner tt` and `--corner ss`); do not edit down to the end mark -->
Run H (`make headroom-page`; see Runs).

| HBT: smallest VCE (V) | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| pair A (base on IN) | 0.746 (DC, tap 1, vin +250 mV) | 0.745 (DC, tap 1, vin +250 mV) | 0.714 (DC, tap 1, vin +250 mV) | 0.713 (DC, tap 1, vin +250 mV) | 0.713 (DC, tap 1, vin +250 mV) |
| pair B (base on IN_N) | 0.746 (DC, tap 15, vin -250 mV) | 0.745 (DC, tap 15, vin -250 mV) | 0.714 (DC, tap 15, vin -250 mV) | 0.713 (DC, tap 15, vin -250 mV) | 0.713 (DC, tap 15, vin -250 mV) |
| XCA (cascode A) | 0.621 (step, tap 1, 704.75 ps) | 0.619 (step, tap 1, 704.75 ps) | 0.566 (step, tap 1, 706.25 ps) | 0.564 (step, tap 1, 706.25 ps) | 0.562 (step, tap 15, 706.25 ps) |
| XCB (cascode B) | 0.620 (step, tap 1, 204.75 ps) | 0.618 (step, tap 15, 204.75 ps) | 0.565 (step, tap 1, 206.25 ps) | 0.563 (step, tap 15, 206.25 ps) | 0.561 (step, tap 1, 206.25 ps) |
| XT1 (tail) | 0.553 (DC, tap 1, vin -215 mV) | 0.678 (DC, tap 1, vin -215 mV) | 0.491 (DC, tap 1, vin -215 mV) | 0.616 (DC, tap 1, vin -215 mV) | 0.740 (DC, tap 1, vin -215 mV) |
| Xref (the bench's gobi_tail_1) | 0.819 (step, tap 1, 707.25 ps) | 0.819 (step, tap 1, 707.25 ps) | 0.776 (step, tap 1, 707.75 ps) | 0.776 (step, tap 15, 707.75 ps) | 0.776 (step, tap 1, 707.75 ps) |

| HBT: largest VBC = v(b) - v(c) (V) | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.5 V | ss 2.625 V |
|---|---|---|---|---|---|
| pair A (base on IN) | +0.031 (DC, tap 1, vin +250 mV) | +0.031 (DC, tap 1, vin +250 mV) | +0.012 (DC, tap 1, vin +250 mV) | +0.012 (DC, tap 1, vin +250 mV) | +0.013 (DC, tap 1, vin +250 mV) |
| pair B (base on IN_N) | +0.031 (DC, tap 15, vin -250 mV) | +0.031 (DC, tap 15, vin -250 mV) | +0.012 (DC, tap 15, vin -250 mV) | +0.012 (DC, tap 15, vin -250 mV) | +0.013 (DC, tap 15, vin -250 mV) |
| XCA (cascode A) | +0.203 (step, tap 1, 703.25 ps) | +0.205 (step, tap 1, 703.25 ps) | +0.216 (DC, tap 1, vin +250 mV) | +0.219 (DC, tap 1, vin +250 mV) | +0.221 (DC, tap 1, vin +250 mV) |
| XCB (cascode B) | +0.203 (step, tap 1, 203.25 ps) | +0.206 (step, tap 15, 202.75 ps) | +0.216 (DC, tap 15, vin -250 mV) | +0.219 (DC, tap 15, vin -250 mV) | +0.221 (DC, tap 15, vin -250 mV) |
| XT1 (tail) | +0.267 (DC, tap 1, vin -215 mV) | +0.142 (DC, tap 1, vin -215 mV) | +0.286 (DC, tap 1, vin -215 mV) | +0.161 (DC, tap 1, vin -215 mV) | +0.037 (DC, tap 1, vin -215 mV) |
| Xref (the bench's gobi_tail_1) | +0.000 (op, tap 1) | +0.000 (op, tap 1) | +0.000 (op, tap 1) | +0.000 (op, tap 1) | +0.000 (op, tap 1) |

The largest VBC of all is +0.286 V (XT1 (tail), ss 2.375 V); no base-collector junction is forward-biased by more than 0.4 V.
<!-- end generated: saturation -->

The cascodes' VBC is the on side's: base at VCC, collector at the output's low level,
I R below VCC. The tail's is largest at the DC point nearest the trip, where the pair's
emitter is lowest (next section). Xref is diode-connected (VCE = VBE, VBC = 0).

## The tail's compliance

The row `tail_compliance` (bench tail) measures gobi_tail_1's current for VCE from 0.5 V
to 1.2 V. In the cs runs (H), the lowest level of the pair's emitter and XT1's VCE there
are:

<!-- generated: tail by `python3 -m gobi_slice.headroom_page` from `make headroom-page` (runs H, H0 and K below, edited from `signoff sim signoff/gobi.toml cs --corner tt` and `--corner ss`); do not edit down to the end mark -->
Run H (`make headroom-page`; see Runs).

| supply | lowest v(tail) (V) | at | XT1's VCE there (V) | XT1's smallest VCE anywhere (V) | v(xt1_e1) over that plot (V) | VCC - lowest v(tail) (V) |
|---|---|---|---|---|---|---|
| tt 2.5 V | 0.7154 | DC, tap 1, vin -215 mV | 0.553 | 0.553 | 0.1625 .. 0.1630 | 1.785 |
| tt 2.625 V | 0.8403 | DC, tap 1, vin -215 mV | 0.678 | 0.678 | 0.1628 .. 0.1633 | 1.785 |
| ss 2.375 V | 0.6684 | DC, tap 1, vin -215 mV | 0.491 | 0.491 | 0.1775 .. 0.1780 | 1.707 |
| ss 2.5 V | 0.7934 | DC, tap 1, vin -215 mV | 0.616 | 0.616 | 0.1778 .. 0.1782 | 1.707 |
| ss 2.625 V | 0.9183 | DC, tap 1, vin -215 mV | 0.740 | 0.740 | 0.1781 .. 0.1785 | 1.707 |

At ss 2.375 V XT1's VCE falls to 0.4909 V, 9.1 mV under the 0.5 V low end of bench tail's compliance reading (row `tail_compliance`).
<!-- end generated: tail -->

This happens at the trip point, where every comparator of the column passes. In the same
sweep v(xt1_e1), the voltage across the emitter resistor and so the tail's emitter
current, moves by well under one per cent (the table's v(xt1_e1) column): the tail is
still on its flat part there. The bench tail does not measure below its low end, so this
is the cs run's reading, not a compliance figure.

## gobi_tail_1

- **In gobi_cs_1 (XT1).** The tables above.
- **As the bench's reference (Xref).** Diode-connected: VCE = VBE (the tables above).
- **In its own bench (tail.sp).** Its largest VCE is read at the top of the bench's VOUT
  sweep (0.3 to 1.6 V), which is not a VCE that the cell meets in gobi_cs_1; the figures
  are in cells/gobi_tail_1/datasheet.md. No row bounds the tail bench's VCE. The EF's
  sink variant (review R2) has its own rows (gobi_sink_1), and the clock buffer's sinks
  are drawn inside gobi_ckbuf_1 with a 0.5 um shorter rppd.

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

Run K, the operating point (4 LSB below the trip, so the higher input is 4 R I = 62 mV
below the top) at each tap 1 .. 15, gives the terms and their sum:

<!-- generated: taps by `python3 -m gobi_slice.headroom_page` from `make headroom-page` (runs H, H0 and K below, edited from `signoff sim signoff/gobi.toml cs --corner tt` and `--corner ss`); do not edit down to the end mark -->
Run K (`make headroom-page`; see Runs).

| supply | VCE(off) at the op, taps 1 .. 15 (V) | VBE(EF) (V) | higher input below the top (V) | VBE(pair, on) (V) | VBE(cascode, off) (V) | sum (V) | largest level difference between taps (mV) |
|---|---|---|---|---|---|---|---|
| tt 2.5 V | 0.9734 .. 0.9734 | 0.9036 | 0.0620 | 0.7761 | 0.7683 | 0.9734 | 0.000 |
| tt 2.625 V | 0.9716 .. 0.9716 | 0.9036 | 0.0620 | 0.7761 | 0.7701 | 0.9716 | 0.000 |
| ss 2.375 V | 0.9534 .. 0.9534 | 0.8807 | 0.0620 | 0.7244 | 0.7137 | 0.9534 | 0.000 |
| ss 2.5 V | 0.9514 .. 0.9514 | 0.8807 | 0.0620 | 0.7244 | 0.7158 | 0.9514 | 0.000 |
| ss 2.625 V | 0.9494 .. 0.9494 | 0.8807 | 0.0620 | 0.7245 | 0.7178 | 0.9494 | 0.000 |

The terms are read at tap 1; the sum is VBE(EF) + drop + VBE(pair, on) - VBE(cascode, off).
<!-- end generated: taps -->

K's levels are identical at every tap by the bench's own construction: at tap k its
operating point puts IN = top - 12 R I and IN_N = top - 4 R I, whatever k. So K shows
the sum above, not the behaviour of a real ladder at other common modes. The full-scale
sweeps at taps 1 and 15 and the step (run H, "Largest VCE of each HBT") give the pair a
little more.

What the cascode removes can be read from the same runs. Had the off side's collector
stood at VCC, it would have seen VCC - v(tail): the last column of the tail table above,
above the 1.6 V row, as the hand estimate said. These are levels of the cascoded cell
with the cascode taken away on paper; no cell without the cascode was run.

## Not run, or not on this page

- No separate `signoff sim ... --at vdd=2.625` run: the `--corner` runs hold those points.
- VCE is from the nominal runs only; the `cs_offset` bench's mismatch samples (datasheet) were not read for VCE.
- The HBT's internal junction voltages (collci, the thermal node) are not used. All VCE
  and VBC figures are between terminal nets; the internal substrate node (`.s1`) is read
  only to show the bad DC state.
- gobi_tail_1's VCE below 0.5 V is not characterised (see "The tail's compliance").
- The cells not drawn yet (tap, bias, ends, slices) have no rows.
