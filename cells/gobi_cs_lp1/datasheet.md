# gobi_cs_lp1: low-power current-switch comparator

The comparator of the slice at its current budget of about 200 uA (architecture, Section 1).
It is gobi_cs_1's circuit scaled down in current, so it keeps the same inputs and the same
VCC-referred outputs, and the lp latches see the data levels of their own benches. The parts:
- **Input pair.** Four npn13G2 (Nx = 1) on each side, in common centroid (A B B A A B B A),
  for the offset row (design review R6).
- **Cascodes.** One npn13G2 on each side with its base on VCC (design review R1).
- **Bleeds.** An rhigh with three bends from each cascode emitter to VEE, about 20 uA each.
- **Loads.** rppd w 1 um, l 3.8 um to VCC, about 1.1 kOhm.
- **Tail.** XQT + XRE (npn13G2 and rppd w 1 um, l 4 um) on VB, about 160 uA, drawn in the
  cell as gobi_rlatch_lp1's tail is, because gobi_tail_1's 250 uA alone would exceed the budget.

Logic: OUT = IN. Legal inputs are IN ^ IN_N (differential).

We sized it with short schematic runs of the cs_lp bench at tt and ss (`signoff sim
signoff/gobi.toml cs_lp --schematic --corner tt|ss`). A 3.6 um XRE drew 212 uA at ss, over
the 210 uA row, so XRE went to 4 um. Loads of 3.4 um then gave 148 mV of swing at tt, so
they went to 3.8 um. On the schematic this is 18.6 ps (tt) and 23.1 ps (ss) into one lp latch,
at 204 / 198 uA. Design review R18 had estimated 30.1 ps on the schematic at ss for 160 uA.

## Ports

| port | direction | level |
|---|---|---|
| IN, IN_N | input | ladder taps: common mode about VCC - 0.95 V; driven to vdd - 1.05 V / vdd - 0.85 V (signoff/gobi.toml `levels`) |
| OUT, OUT_N | output | CML, VCC-referred: high VCC less the bleed's I R, low one swing below it (`vhi` .. `vlon` and `out_high_drop_mv` in the table below) |
| VB | bias input | from the stated reference: 250 uA into a diode-connected gobi_tail_1 |
| VB_EF | bias | second bias track, reserved in every row cell; not connected to any device here |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE |
| VEE | supply | 0 V, the substrate |

Stated current: 200 uA in all from VEE, tail and bleeds. The cs_lp bench's `tail_err_pct`
is measured against it, and the row `cs_lp_current` bounds it at 210 uA.

## Measured

The tables between the `generated` marks are written by `python3 -m gobi_slice.datasheet
gobi_cs_lp1`, which `make datasheets` runs from the runs it keeps in build/sim/BENCH.tt and
build/sim/BENCH.ss (`signoff sim signoff/gobi.toml BENCH --corner tt` and `--corner ss`,
on the extracted cell).

Bench cs_lp (benches/cs_lp.sp) drives the inputs as bench cs does. The ladder stand-in is
placed at taps 1 and 15 and stepped from 4 LSB below the trip to 4 LSB above and back with
10 ps edges. A DC sweep over the full scale follows after a `reset`. The load is one lp
latch, an extracted gobi_rlatch_lp1 held transparent, so the outputs drive its data pair
with the Miller capacitance of that pair to Q and Q_N. Each figure is printed once per tap.

<!-- generated: measured by `python3 -m gobi_slice.datasheet gobi_cs_lp1` from `signoff sim signoff/gobi.toml cs_lp --corner tt` and `... --corner ss`, build/gds/gobi_cs_lp1.gds; do not edit down to the end mark -->
<!-- end generated: measured -->

The static power is vdd times the VEE pin current, since the bench has no source on the
cell's VCC pin. That current also carries the base current of the input pair and of XQT,
which comes from the ladder and from VB.

## Offset

Bench `cs_lp_offset` (benches/cs_lp_offset.sp) holds the inputs at the middle tap's common
mode and sweeps vin over +-30 mV in 0.25 mV steps. The offset is the vin where v(OUT) =
v(OUT_N), and the load is the transparent lp latch of bench cs_lp. signoff runs it once per
mismatch sample (row `cs_lp_offset`: 30 samples, 3 sigma about the mean).

<!-- generated: offset by `python3 -m gobi_slice.datasheet gobi_cs_lp1` from `signoff sim signoff/gobi.toml cs_lp_offset --corner tt` and `... --corner ss`; do not edit down to the end mark -->
<!-- end generated: offset -->

Hand figure: gobi_cs_1's page gives 1.83 mV sigma at 27 C from the kit's `qarea` spread of
10 % per instance and four instances a side. The pair here is the same, so the figure holds.
Note that on the schematic the same 30 samples gave a wider spread, 2.4 mV sigma at tt
and 2.9 mV at ss (`signoff sim signoff/gobi.toml cs_lp_offset --schematic --samples 30
--corner tt|ss`). gobi_cs_1's schematic gives 2.5 mV at tt against its extracted 1.7 mV
(`signoff sim signoff/gobi.toml cs_offset --schematic --samples 30 --corner tt`), so the difference lies in how the samples fall on the schematic's
instances and not in this cell. The rows are judged on the extracted netlist.

## Headroom

Each HBT's largest VCE, smallest VCE and largest VBC over both taps' transients and DC
sweeps, read by `gobi_slice.headroom` from the runs' raw files.

<!-- generated: headroom by `python3 -m gobi_slice.datasheet gobi_cs_lp1` from `signoff sim signoff/gobi.toml cs_lp --corner tt` and `... --corner ss`; do not edit down to the end mark -->
<!-- end generated: headroom -->

## Library views

<!-- generated: liberty by `python3 -m gobi_slice.datasheet gobi_cs_lp1` from `python3 -m gobi_slice.characterise tt|ss` and `python3 -m gobi_slice.build liberty tt|ss` (`make`); do not edit down to the end mark -->
<!-- end generated: liberty -->

## Against kit cells

The kit cell with the same function is a buffer (OUT = IN). The comparator's cost is its
static power, which it draws whether it switches or not.

<!-- generated: kit by `python3 -m gobi_slice.datasheet gobi_cs_lp1` from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.lef, `signoff sim signoff/gobi.toml cs_lp --corner tt` and `... --corner ss`, build/gds/gobi_cs_lp1.gds; do not edit down to the end mark -->
<!-- end generated: kit -->
