# Device paths

`gobi_slice.devices.make_device(layout, kind, params, path=None)` draws a kit device
by one of two paths: `klayout` (the kit's `SG13_dev` PCell, in klayout.db from plain
`python3`) or `magic` (Magic 8.3's sg13g2 Tcl generator in batch, its GDS read back).
`PATHS` holds the choice below; `python3 -m gobi_slice.gallery --out build/gallery`
makes the figures and says if `PATHS` differs from them.

Figures: run A = `python3 -m gobi_slice.gallery --out build/gallery`, 2026-12-22
08:33 UTC (`build/gallery/run_20261222_083328`). DRC there is the kit's
`run_drc.py --no_density --mp=1 --density_thr=2` (main and sg13g2_maximal decks,
recommended rules on, antenna off, density aside); "LVS" is the kit's
`run_lvs.py --net_only`; "Magic ext." is `extract all; ext2spice lvs` on the GDS.
Magic resistors are drawn with `bar 0 guard 0 vias 0`. Run B = the same command at
2026-12-22 08:26 UTC (`run_20261222_082610`), with the generator's default `vias 1`.

| kind | path | why (run A unless said) | what refused the other path |
| --- | --- | --- | --- |
| npn13G2 | klayout | PCell: 0 DRC errors at Nx=1, 2, 4; LVS and Magic ext. each find one npn13g2 | Magic's GDS: CntB.g (Nx=1), CntB.h1, NBL.a, NBL.b (Nx=2, 4), NBL.e, NBL.f, nSDB.c, nSDB.e; 11/24/52 errors at Nx=1/2/4. It carries nBuLay 32/0, which the PCell has not; LVS finds no device (Magic ext. does) |
| rppd | klayout | PCell: 0 DRC errors at w=1u l=2.9u, w=0.5u l=2u, w=1u l=4.8u; LVS and Magic ext. find one rppd | Magic's GDS has no EXTBlock 111/0: LVS and Magic ext. find no device at any size; M1.d (2) at w=0.5u; M2.d (2) at w=0.5u in run B |
| rsil | klayout | PCell: 0 DRC errors at w=0.5u l=5u; LVS and Magic ext. find one rsil | Magic's: M1.d (2) in run A, M2.d (2) in run B; both extractions find its rsil |
| rhigh | klayout | PCell: 0 DRC errors at w=0.5u l=2u (a size the cells do not use); LVS and Magic ext. find one rhigh | Magic's GDS has no EXTBlock 111/0 and no nSD 7/0: no device found; M1.d (2) in run A, M2.d (2) in run B |
| ptap1 | klayout | PCell: 0 DRC errors at w=0.78u l=0.78u and w=1u l=1u; LVS finds one ptap1 | Magic has no ptap1 generator; its `sg13g2::subconn_draw` contact has 0 DRC errors but no Substrate 40/0 and no `sub!` TEXT, which the LVS deck's ptap1 needs: LVS finds no device |
| ntap1 | klayout | PCell: 0 DRC errors at w=1u l=1u; LVS finds one ntap1 | Magic has no ntap1 generator; the nsc/nsd/nwell tap painted in Magic has 0 DRC errors but no `well` TEXT: LVS finds no device |

Notes from these runs:
- No DRC rule refused Magic's rppd at w=1u (0 errors); only the extractions did.
- Magic's extraction finds no ptap1/ntap1 in either path's GDS; the kit's
  `ihp-sg13g2.tcl` lists them under "Devices not part of the device generator", and
  `ihp-sg13g2.tech` gives them no Magic device layer.
- DRC wall time was 9 to 12 s a GDS in run A, three runs at once (report.md has each).
- Terminals: npn13G2 `c b e`; resistors `1` (lower contact) and `2` (upper); taps `1`
  (the Metal1 tie) and `2` (the bulk, no Metal1). The PCell's emitter pin is on Metal2;
  `e` is the Metal1 under its Via1.
