# The routed block (gobi_block)

A block that a quantizer would hold, placed and routed by OpenROAD from the row cells:
it shows that the cells abut in rows, that their pins can be reached, and that the
routed result is clean in the kit's DRC and LVS.

## The netlist

`block/gobi_block.v` is hand-written structural Verilog (module `gobi_block`, 18 cells).
For each of three taps i = 0..2:

- `xef<i>`, a `gobi_ef_1` input emitter follower: A on the signal input `IN`, A_N on the
  tap net `TAP<i>`;
- `xcs<i>`, a comparator on the follower's outputs Y / Y_N, `gobi_cs_1` in taps 0 and 1
  and the low-power `gobi_cs_lp1` in tap 2;
- `xr<i>`, an R-latch, and `xt<i>`, a TIS-latch, both on the comparator's outputs,
  clocked from the block ports `CK` / `CK_N`; their Q / Q_N are the block ports
  `QR<i>`, `QR_N<i>`, `QT<i>`, `QT_N<i>`. Taps 0 and 1 take `gobi_rlatch_1` and
  `gobi_tislatch_1`, tap 2 the low-power pair `gobi_rlatch_lp1` and `gobi_tislatch_lp1`.
- in tap 2 only, `xmr2` and `xmt2`, the master-slave flip-flops `gobi_msr_1` and
  `gobi_mstis_1`, on the comparator's outputs, with Q / Q_N on the block ports `QMR2`,
  `QMR_N2`, `QMT2`, `QMT_N2`, and `xeo2`, the output follower `gobi_ef_lp1` on
  `gobi_msr_1`'s outputs (block ports `YO2`, `YO_N2`);
- in tap 2 only, `xck2`, the slice's clock buffer `gobi_ckbuf_1`: A / A_N on the block
  ports `CKIN` / `CKIN_N` (the column's clock line), Y / Y_N on the clocks of tap 2's
  latches and flip-flops (nets `CK2` / `CK_N2`) in place of `CK` / `CK_N`.

Bias: the reference currents enter at the ports `VB` and `VB_EF`. A diode-connected
`gobi_tail_1` (`xref`, OUT and VB on VB) makes VB and a diode-connected `gobi_sink_1`
(`xrefef`, OUT and VB_EF on VB_EF) makes VB_EF, as the fixtures in `signoff/gobi.toml`
do. `VCC` and `VEE` are inout supply ports. Every row cell of the library is used.

Its SPICE form, `build/block/gobi_block.spice`, is generated from it by
`python3 -m gobi_slice.block spice` and says so in its first line. signoff's `routed`
check does not read that file: it takes the block's schematic from the database
(`build/block/gobi_block.odb`, written out as DEF, with each cell's schematic below it;
its `netgen.schematic.spice` under `build/signoff/NAME/routed/`). The database's netlist
is the Verilog that the flow read, and `make block` checks that the DEF holds the same
instances and, net by net, the same pins as `block/gobi_block.v`
(`python3 -m gobi_slice.block compare`).

## The flow

`make block` (rules in `block/block.mk`) builds into one run folder, `build/block/`,
which it empties first:

1. `python3 -m gobi_slice.block check`: the netlist's pre-checks against the cells' LEF.
   It stops on a cell with no LEF, an unconnected cell port, a port the cell does not
   have, an open wire or a line it cannot parse, naming the instance, cell and port
   (`tests/test_block.py`, inputs in `tests/cases/block/`).
2. `python3 -m gobi_slice.block spice`: the SPICE form.
3. `openroad -no_init -no_splash -exit block/flow.tcl` (log `flow.log`): 2 threads
   (`set_thread_count 2`, as CI has 2 cores); global placement is deterministic, pins are
   placed without `-random`, the detailed router runs with `-or_seed 7`; global
   placement takes no seed. Runs of the same inputs gave byte-equal DEF files (see
   Figures).
4. The run fails on any `[ERROR` or `Error` line in the log, on any DRT violation (the
   flow counts them in `drt.rpt` and exits 1), and when the DEF is not the netlist.
5. `block/def2gds.py` (KLayout) writes `gobi_block.gds` from the DEF, with each cell's
   abstract replaced by its GDS from `build/gds/`; layers through `block/gobi_block.map`.

`make block-png` draws `build/block/gobi_block.png` with `block/png.py` (KLayout, the
kit's `sg13g2.lyp`).

### Floorplan

- **Rows.** Eight rows of SITE `gobi_slice` (15.12 um), 480 sites (230.4 um) long,
  alternately R0 and MX, so that neighbouring rows share a VCC or a VEE rail. The core
  starts 4.8 um in from each die edge. `initialize_floorplan` puts a core's lower edge
  on a multiple of the site height (it moved 4.8 um to 15.12 um), so the flow makes the
  rows again with odb at 4.8 um and sets the die and core areas itself.
- **Tracks.** The platform's `make_tracks.tcl` is sourced where it lies
  (`$FLOW_HOME/platforms/ihp-sg13g2/`): Metal1 and Metal3 at 0.48 um (the site width),
  Metal2 and Metal4 at 0.42 um. Signal routing uses Metal2 to Metal5.
- **Strap columns.** The first 15.36 um and the last 6.72 um of every row hold no cell
  (placement blockages); the straps run there.
- **Bias references.** `xref` and `xrefef` stand fixed at the left strap column's side,
  in rows 0 and 1. Global placement (`-density 0.85`) and detailed placement place the
  other sixteen; `check_placement` finds no violation.

### VCC and VEE

The cells' Metal1 rails (0.75 um at each cell edge, `docs/floorplan.md`) join by
abutment, two mirrored rows making one 1.5 um rail. `pdngen` lays a 1.5 um Metal1 rail
(followpins) along every row boundary over the whole row, which also bridges the gaps
between cells, and joins the rails by two pairs of 1.8 um Metal4 straps, one in each
strap column, with via stacks Metal1 to Metal4 at every rail. The Metal4 straps are the
block's VCC and VEE pins.

### VB and VB_EF

They are special nets: the router leaves them alone, and the flow draws them.

- **Along a row**, the cells' 0.4 um Metal3 bias tracks (VB at 1.2 .. 1.6 um, VB_EF at
  2.0 .. 2.4 um above a R0 row's bottom edge, mirrored in a MX row) join by abutment
  where cells touch. The flow lays the same track on Metal3 along the whole row, from
  its strap to the row's end, which bridges the gaps between cells.
- **Between rows**, each net has one 1.8 um Metal4 strap in the left strap column
  (VB_EF 0.96 um and VB 3.84 um into it), running from the die's bottom edge to its
  top edge, with three Via3 cuts on each row's track. The strap is the block's pin,
  where the reference current enters.
- **The references.** The OUT pin of `xref` (Metal2) joins the VB strap by a Via2 and a
  0.4 um Metal3 wire with three Via3 cuts at the strap; `xrefef`'s OUT joins the VB_EF
  strap the same way. Their bases are on the track like every other cell's.

## Figures

The table is written by `make block` (`python3 -m gobi_slice.block page`, from
`build/block/figures.txt`, which `block/flow.tcl` writes), and signoff's `rebuilt` check
compares this page with the one just built: runs of the same inputs, on 2 and on 8 cores,
gave byte-equal DEF files (2026-12-22, 22:50 and 22:58 UTC), so the figures repeat.

<!-- generated: figures by `python3 -m gobi_slice.block page` from `make block` (build/block/figures.txt, written by block/flow.tcl); do not edit down to the end mark -->
| figure | value | name in figures.txt |
|---|---|---|
| die | 240.00 x 130.56 um | `die_um` |
| die area | 31334.4 um2 | `die_area_um2` |
| rows of SITE gobi_slice | 8 | `rows` |
| area of the rows | 27869.2 um2 | `row_area_um2` |
| rows less the strap columns | 25198.4 um2 | `placeable_area_um2` |
| cells placed | 18 | `instances` |
| their area | 18158.5 um2 | `cell_area_um2` |
| utilisation of the rows | 65.2 % | `utilisation_rows_pct` |
| utilisation of the rows less the strap columns | 72.1 % | `utilisation_placeable_pct` |
| routed nets (all but the special nets VCC, VEE, VB, VB_EF) | 40 | `routed_nets` |
| wirelength (`report_wire_length -detailed_route`, summed) | 4575.5 um | `wirelength_um` |
| DRT violations | 0 | `drt_violations` |
<!-- end generated: figures -->

Per layer, the router's own sum in `build/block/flow.log` (4,573 um) splits as Metal2
1,364 um, Metal3 2,034 um and Metal4 1,173 um, with 172 vias (the run of `make` on
2026-12-23 with tap 2 the low-power slice; not in the generated table). The flow's wall
time is not a figure that repeats, so it is not in the table: that run took 100 s on 8
cores shared with other jobs, the flow running 2 threads. Every CI run prints
the flow's time (`block: the flow took N s`), and docs/ci-budget.md tables it.

The picture, `docs/gobi_block.png`, is `make block-png` after that run: the strap columns
at the left and right, rows 0 (bottom) to 7.

![gobi_block, routed](gobi_block.png)

## Sign-off

A scratch configuration, `signoff/gobi.toml` with

    [routed]
    odb = "build/block/gobi_block.odb"
    gds = "build/block/gobi_block.gds"

run as `signoff run build/h_block/h_block.toml --only routed,drc,lvs,lef,abutment,pex`
on 2026-12-22 at 22:59 UTC, with the six cells of the library then, passed all six: `routed` 8 of 8 (every row cell used as now
drawn; LVS "169 devices match"; the kit's KLayout deck: no violation), lef 18 of 18,
lvs 12 of 12, drc 6 of 6, pex 6 of 6, abutment. signoff notes that the block's timing,
antennas and density are not checked. With the eight cells of the library now, the
`routed` check of `signoff run signoff/gobi.toml` (2026-12-23) passed 10 of 10 items.

Before the LEF change of `docs/floorplan.md` ("LEF changes for the routed block"),
the same check found M2.e errors in the routed GDS of two trial runs (five, then four),
between router wires and the cells' own wide Metal2, though the router reported none; and before the flow joined
the references' OUT pins to the bias straps, its LVS found ports VB and VB_EF each
lacking one npn13G2 collector.

## Not done

- No test runs the whole flow; `tests/test_block.py` tests the pre-checks, the SPICE
  form, the DEF comparison and `block/def2gds.py`'s refusal of a cell with no GDS. That
  the flow stops on a DRT violation was seen once, by hand, in a scratch copy of
  `block/flow.tcl` with `-droute_end_iter 1` (2026-12-22 22:57 UTC): the router stopped
  with 2 violations and the flow exited 1 with `[ERROR GOBI-0001] detailed_route left 2
  violations`; no test repeats it.
- The block's timing, antennas and density are not checked (signoff's note).
