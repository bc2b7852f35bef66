# gobi_cs_1: current-switch comparator

The comparator of one gobi_slice quantizer slice. Its inputs sit on a ladder tap pair
(tap k of branch P, tap 16 - k of branch N), and it gives VCC-referred CML outputs to a
latch. The parts:
- **Input pair.** Four npn13G2 (Nx = 1) on each side, in common centroid
  (A B B A A B B A), for the offset row (design review R6).
- **Cascodes.** One npn13G2 on each side with its base on VCC. They hold the pair's VCE
  near 1 V at any tap (design review R1; docs/headroom.md).
- **Bleeds.** An rhigh from each cascode emitter to VEE, about 40 uA each.
- **Loads.** rppd to VCC, about 700 Ohm.
- **Tail.** Its own gobi_tail_1 (250 uA) on VB.

Logic: OUT = IN. Legal inputs are IN ^ IN_N (differential).

## Ports

| port | direction | level |
|---|---|---|
| IN, IN_N | input | ladder taps: common mode about VCC - 0.95 V; driven to vdd - 1.05 V / vdd - 0.85 V (signoff/gobi.toml `levels`) |
| OUT, OUT_N | output | CML, VCC-referred: high VCC less the bleed's I R, low about 170 mV below it (measured below) |
| VB | bias input | from the stated reference: 250 uA into a diode-connected gobi_tail_1 |
| VB_EF | bias | second bias track, reserved in every row cell; not connected to any device here |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE |
| VEE | supply | 0 V, the substrate |

Stated current: 335 uA in all from VEE. That is the tail's 250 uA plus the two bleeds,
the value the cs bench's `tail_err_pct` is measured against.

## Measured

All figures are from the extracted netlist (signoff's Magic extraction of
build/gds/gobi_cs_1.gds, sha256 7d03105330be4390...), on 2026-12-22. The runs:
- **SP**: `signoff run signoff/gobi.toml --only spec`, 09:02 UTC, bench cs
  (benches/cs.sp). Its output is kept in build/headroom/spec_run/ (report.json,
  spec/table.md, spec/values.csv and each run's deck and log).
- **H**: the same decks rerun by ngspice in build/headroom/runs_reset/, 09:01 UTC, with
  the DUT's VCC pin through a 0 V source and a `reset` before each DC sweep
  (docs/headroom.md, "Runs").
- **A**: the GDS bounding box read with klayout.db, 09:05 UTC (build/headroom/area.py,
  output in build/headroom/area.txt).

build/headroom/ was a scratch folder, and its scripts (H's edits, area.py) were not kept
in the project; it no longer exists (2026-12-22 21:14 UTC), so SP, H and A stand as those
runs printed them and cannot be re-read. The committed `python3 -m gobi_slice.headroom`
makes the later cells' headroom tables; it has not been run on this cell.

The bench's load is one latch input (stand-in: two npn13G2 and a 200 uA ideal tail). The
inputs are the ladder stand-in at taps 1 and 15.

| figure | tt (2.5 V, 27 C) | ss (2.375 V, 85 C, wcs) | run | limit |
|---|---|---|---|---|
| single-ended swing, OUT / OUT_N | 168.15 / 168.16 mV | 177.92 / 177.92 mV | SP, `cs.swing_mv` | >= 150 mV (`cs_swing`) |
| OUT high / low | 2.4674 / 2.2993 V | 2.3409 / 2.1630 V | SP, `vhi`, `vlo` in spec/cs/CORNER/run.log | |
| total tail current (VEE pin) | 335.35 uA (0.10 % off 335 uA) | 324.16 uA (3.24 %) | SP, `cs.tail_ua`, `cs.tail_err_pct` | <= 10 % (`cs_tail`) |
| delay, 50 % of swing: OUT rise, OUT_N fall, OUT fall, OUT_N rise | 14.57, 12.81, 12.49, 14.77 ps | 18.24, 16.77, 16.37, 18.52 ps | SP, `cs.delay_ps` (the deck's order) | <= 20 ps (`cs_delay`) |
| largest VCE of any HBT, at the corner's own supply | 1.0106 V | 0.9879 V | tt: SP (`cs_vce`, vdd = 2.5); ss 2.375 V: H (no row runs it) | <= 1.6 V; 1.4 V stretch |
| largest VCE at 2.5 V / 2.625 V | 1.0106 / 1.0102 V (H: 1.0106 / 1.0087 V) | 0.9858 / 0.9837 V | SP (`cs_vce`); H | <= 1.6 V; 1.4 V stretch |
| VCC pin current (operating point) | 334.97 uA | 323.22 uA | H, i(Vccd) | |
| static power, VCC x VCC pin current | 0.837 mW | 0.768 mW | H | |
| static power at 2.625 V | 0.897 mW | 0.881 mW | H | |
| area | 90.24 x 15.12 um = 1364.43 um2 | same | A | |
| input pin capacitance, charge over a 200 mV edge: IN / IN_N / VB | 35.06 / 33.08 / 17.48 fF | 38.36 / 36.39 / 17.98 fF | C: `python3 -m gobi_slice.characterise CORNER gobi_tail_1 gobi_cs_1` as `make` ran it, 2026-12-22 09:17 UTC (build/char/CORNER/gobi_cs_1.json; in lib/gobi_slice_CORNER.lib) | |

Notes:
- **VCE at tt 2.625 V.** SP's 1.0102 V was read by signoff in the bench's DC sweep,
  which converges to a state that is not the circuit's when it follows the transient
  (docs/headroom.md). Run H reads 1.0087 V there, from the transient. Every other VCE
  figure is the same in SP and H.
- **Supply current.** VCC x the VEE-pin current (`tail_ua`) gives 0.838 mW at tt and
  0.770 mW at ss. The difference from the VCC pin, 0.4 uA at tt and 0.9 uA at ss, is
  the base current of the input pair and of XT1, which come from the ladder and from VB.
- **Area.** signoff's own figure `gobi_cs_1.area_um2` = 1364.4 um2 is printed in
  build/full1.out, a whole `signoff run` at 08:50 UTC on the same GDS (the same sha256 in
  its report's inputs).
- **Offset.** Bench `cs_offset` (benches/cs_offset.sp): the inputs at the middle tap's
  common mode, a DC sweep of vin over +-30 mV in 0.25 mV steps, the offset where
  v(OUT) = v(OUT_N). Runs of 2026-12-22, 18:58 UTC,
  `signoff sim signoff/gobi.toml cs_offset --corner tt` and `--corner ss` (30 mismatch
  samples each, the kit's mismatch models, signoff's fixed seeds; output in
  build/signoff/gobi.sim.cs_offset/): 3 sigma about the mean 5.23 mV at tt (samples
  -3.34 .. +3.77 mV, sigma 1.71 mV) and 6.32 mV at ss (sigma 2.07 mV), against the
  7.75 mV row. With `--samples 0` (no mismatch) the offset is 4.6 nV at tt.
  Hand figure: the kit's npn13G2 carries `qarea = agauss(1, 0.1, 1)` per instance
  (sg13g2_hbt_mod_mismatch.lib), so each instance's IC varies by about 10 % (1 sigma);
  four in parallel a side give 5 %, the difference of two sides 7.1 %, and
  VT x 0.071 = 1.83 mV sigma at 27 C, against the 1.71 mV the tt samples give. The hand
  figure leaves out the load and bleed resistors' mismatch and the pair's emitter
  resistance.

## Against kit cells

From the kit's Liberty,
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib`:
typical process, 1.2 V, 25 C, leakage in pW (`leakage_power_unit : "1pW"`).

| cell | area | static power | gobi_cs_1 / it: area | static power |
|---|---|---|---|---|
| sg13g2_dlhq_1 (latch) | 30.8448 um2 | 368.537 pW (`cell_leakage_power`) | 44.2 x | 2.3 million x |
| sg13g2_dfrbpq_1 (flip-flop with reset) | 48.9888 um2 | 510.517 pW | 27.9 x | 1.6 million x |
| gobi_cs_1 (tt, 2.5 V) | 1364.43 um2 | 0.837 mW | | |

The kit's figures are at 1.2 V and are leakage only. A CMOS cell's cost is the energy
it draws when it switches, which this table does not hold. A CML cell draws its tail
and bleed current all the time, switching or not. So its static power, VCC times its
supply current, is its real cost, and it does not change with the clock rate.
