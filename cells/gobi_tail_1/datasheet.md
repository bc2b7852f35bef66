# gobi_tail_1: tail current source

The tail of the gobi_slice CML cells. It is one npn13G2 (Nx = 1) with its base on the
bias track VB and an rppd emitter resistor (w = 1 um, l = 2.27 um) to VEE. It sinks its
current through OUT. gobi_cs_1 holds one (XT1), and every CML cell of the plan will. It
is a current source with no logic; signoff/gobi.toml's [[cell]] entry says so and
names bench tail for its binding rows.

## Ports

| port | direction | use |
|---|---|---|
| OUT | current sink | to the emitters of the cell's switching pair |
| VB | bias input | the tails' bias track: a 250 uA reference into a diode-connected gobi_tail_1 (OUT tied to VB), as gobi_bias will give it |
| VB_EF | bias | the second bias track (emitter-follower sinks), reserved in every row cell, not connected to any device here |
| VCC | supply | rail only: in the extracted netlist VCC touches only capacitors (OUT-VCC, VCC-VEE, VCC-e1), so no DC current flows in this pin |
| VEE | supply | 0 V, the substrate; the emitter resistor's return |

Stated current: 250 uA, with VB from the stated reference.

## Measured

All figures are from the extracted netlist (signoff's Magic extraction of
build/gds/gobi_tail_1.gds, sha256 17f9fbfdc1fb2c14...), on 2026-12-22. The runs:
- **SP**: `signoff run signoff/gobi.toml --only spec`, 09:02 UTC, bench tail
  (benches/tail.sp: VOUT swept 0.3 to 1.6 V, figures read where the HBT's own VCE is
  1.0 V, 0.5 V and 1.2 V). Its output is kept in build/headroom/spec_run/ (report.json,
  spec/table.md, spec/values.csv, spec/tail/CORNER/run.log).
- **H**: the cs bench's decks rerun in build/headroom/runs_reset/, 09:01 UTC
  (docs/headroom.md). These are the tail as XT1 inside gobi_cs_1.
- **A**: the GDS bounding box read with klayout.db, 09:05 UTC (build/headroom/area.txt).

build/headroom/ was a scratch folder, and its scripts (H's edits, area.py) were not kept
in the project; it no longer exists (2026-12-22 21:14 UTC), so SP, H and A stand as those
runs printed them and cannot be re-read. The committed `python3 -m gobi_slice.headroom`
makes the later cells' headroom tables; it has not been run on this cell.

| figure | tt (2.5 V, 27 C) | ss (2.375 V, 85 C, wcs) | run | limit |
|---|---|---|---|---|
| output current at VCE = 1.0 V | 249.97 uA (0.013 % off 250 uA) | 249.06 uA (0.377 %) | SP, `tail.tail_ua`, `tail.tail_err_pct` | <= 10 % (`tail_current`) |
| current change, VCE 0.5 V to 1.2 V | 0.941 % (248.30 to 250.65 uA) | 0.845 % (247.56 to 249.67 uA) | SP, `tail.compliance_pct` (`i05`, `i12`) | <= 5 % (`tail_compliance`) |
| swing, delay | none: not a switching cell | | | |
| largest VCE in its own bench | 1.4355 V | 1.4204 V | SP, `tail.vce_max_v`, at VOUT = 1.6 V, the sweep's top | no row |
| VCE range as XT1 in gobi_cs_1 | 0.553 to 0.766 V (2.625 V: 0.678 to 0.891 V) | 0.491 to 0.700 V (2.625 V: 0.740 to 0.950 V) | H | |
| VBE (as XT1, and as the bench's reference) | 0.819 V | 0.777 V | H | |
| VCC pin current / static power from VCC | 0 (no DC path to VCC) | 0 | extracted netlist | |
| area | 9.60 x 15.12 um = 145.15 um2 | same | A | |

Notes:
- **Power.** The tail's 250 uA is drawn through OUT from the cell it sits in, and it is
  counted in that cell's supply current: gobi_cs_1's 335 uA and its 0.837 mW at tt
  (cells/gobi_cs_1/datasheet.md). The power dissipated in the tail itself is
  I x v(OUT) at the cell's tail level; it is not a separate figure here.
- **Largest VCE.** The tail bench's 1.44 V comes from the top of its own VOUT sweep and is
  above the 1.4 V stretch value. No row bounds it, and inside gobi_cs_1 the tail's VCE is
  at most 0.950 V.
- **Low end.** At ss 2.375 V, gobi_cs_1 takes the tail's VCE to 0.491 V at the
  comparator's trip point. That is 9 mV under the 0.5 V from which `tail_compliance`
  measures. The emitter resistor's voltage stays within 0.3 % over that sweep
  (docs/headroom.md, "The tail's compliance"). The current below VCE = 0.5 V is not
  characterised by the tail bench.
- **Area.** signoff's own figure `gobi_tail_1.area_um2` = 145.15 um2 is printed in
  build/full1.out, a whole `signoff run` at 08:50 UTC on the same GDS.
