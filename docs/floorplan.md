# Floorplan

The constants live once, in `gobi_slice/floorplan.py`; the site LEF
(`lib/gobi_slice_site.lef`) is written from them. Changing one rebuilds every cell.

| item | value | why |
|---|---|---|
| tap pitch = slice height = SITE `gobi_slice` height | 15.12 um | 4 x 3.78 um kit rows; one row of npn13G2 (7.11 um tall at Nx = 1) with resistors and buses fits. The latches are not drawn yet: if the TIS-latch does not fit, the latch issue may move to 22.68 um and say why |
| site width | 0.48 um | |
| VEE rail | Metal1, y 0 .. 0.75 um, full width, cut at the cell sides | two mirrored rows make one 1.5 um rail (1.5 mA at 1 mA/um) |
| VCC rail | Metal1, y 14.37 .. 15.12 um | same |
| substrate tie | ptap1 under the VEE rail, Activ from y 0.2 um, 0.78 um tall, 0.3 um in from each side | every row cell is tapped; pSD.b and Act.b hold across a mirrored row's edge and between abutted cells |
| VB | Metal3 track, y 1.2 .. 1.6 um, full width | feeds every tail |
| VB_EF | Metal3 track, y 2.0 .. 2.4 um, full width | second bias line for emitter-follower sinks, which need a larger emitter drop than the tails (one VB cannot give both: second review, case 1); reserved in every row cell now, unused by the two cells built |
| device row | npn13G2 centres at y 8.0 um, 7.04 um apart | the PCell's pSD boxes (6.7 um) keep 0.34 um apart (pSD.b 0.31 um); at 6.72 um, overlapping by 0.02 um, the kit's deck flagged pSD.b between them |
| signal pins | Metal2, inside the cell | no other wire ends on a cell side |

signoff's `abutment` check (run of 2026-12-22, `signoff run signoff/gobi.toml --only abutment`)
laid the two cells side by side in every pair and flip, in rows that share rails, and the
kit's deck found no violation.
