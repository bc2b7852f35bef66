# gobi-slice

Pitch-matched SiGe HBT current-mode-logic (CML) cells for IHP SG13G2, the Python tool
that draws them (`gobi_slice`), and their characterisation. The cells are meant for the
quantizer of a 4-bit flash ADC: a differential emitter follower drives a resistor ladder
whose taps carry the comparison, feeding 15 slices of comparator and master-slave latch
(the architecture of *A 4 bit 10 GS/s Flash ADC frontend in SiGe technology with very
low power consumption*, Ritter and Möller, Sections II and III).

Built so far: `gobi_tail_1` (tail current source), `gobi_cs_1` (current-switch
comparator), `gobi_sink_1` (emitter-follower sink on VB_EF), `gobi_ef_1` (differential
emitter follower), `gobi_rlatch_1` (CML latch with load resistors) and `gobi_tislatch_1`
(CML latch with a transimpedance-stage load), and the two latches of the slice's
low-power family at about 250 uA each, `gobi_rlatch_lp1` and `gobi_tislatch_lp1`, the
master-slave flip-flops built from them, `gobi_msr_1` and `gobi_mstis_1` (two lp latches
side by side, the master on the crossed clock), the slice's clock buffer
`gobi_ckbuf_1` (460 uA, `benches/ckbuf.sp` with a slice's extracted flip-flop and its
clock wiring as the load), the slice's comparator `gobi_cs_lp1` (about 200 uA,
`benches/cs_lp.sp` and `cs_lp_offset.sp`) and its output emitter follower `gobi_ef_lp1` (two sinks of about
103 uA, `benches/ef_lp.sp`). Every latch bench (`benches/rlatch*.sp`,
`benches/tislatch*.sp`) and both flip-flop benches (`benches/msr.sp`, `benches/mstis.sp`)
include one shared control block, `benches/latch_control.inc`, so every latch type is
measured the same way.
`gobi_slice.study` holds the latch study's method (the RC bound of the paper's eq. 16
and the rectangular-pattern correlation of its Section III.C). The four latches run
through it after extraction, at tt and ss and at four scales of their bias current
(`benches/study_*.sp`, `make study-runs`), and `docs/study.md` tabulates the results.
Its answer so far: on npn13G2 at 2.5 V the R-latch scores more than twice the TIS-latch at
equal current and at the paper's current ratio, because a TIS-latch that keeps its HBTs
out of saturation has little current left for its output node.
Every cell is placed in a routed block (`block/`), and the eleven with logic carry timing
tables in Liberty and `specify` delays in Verilog.
Every other cell of the plan, and every figure not met yet, is a row of
`signoff/pending`.

## Two commands

    make          # builds the library from source into build/ and installs the committed views
    make check    # runs the tests, the device gallery and `signoff run signoff/gobi.toml`

`make` includes `make block`: OpenROAD places and routes the block `block/gobi_block.v`
(three taps of input EF, comparator, R-latch and TIS-latch, tap 2 with the low-power
slice's cells, and the two bias references; every row cell) into `build/block/`, and signoff's `routed` check runs the kit's DRC and
LVS on it (docs/block.md). `make block-png` draws its picture.

`make` draws each cell from its schematic and layout recipe (`build/gds/`), writes its
LEF, extracts it with `signoff extract`, characterises the extracted netlist in ngspice
and writes the Liberty file per corner (`lib/gobi_slice_tt.lib`, `lib/gobi_slice_ss.lib`),
then the Verilog models, whose `specify` delays come from the tt Liberty's tables. The
characteriser (`python3 -m gobi_slice.characterise CORNER [CELL ...]`) measures static
power and pin capacitance, and the timing tables: `gobi_slice.arcs` (delay and
transition of gobi_cs_1 and gobi_ef_1, 3 input slews x 3 loads, both edges) and
`gobi_slice.latch_arcs` (the latches' D to Q, CK to Q, and setup and hold against the
closing clock edge by a bounded bisection), `gobi_slice.ff_arcs` (the flip-flops' CK to Q, and
setup and hold against the capturing edge, CK rising, by the same bisection), all in one
process pool, one ngspice thread a
run; delays and transitions are taken at 50 % and 20-80 % of each output's settled swing
on the edge, as signoff's arcs check measures them, and the stated levels must be crossed.
`python3 -m gobi_slice.latch_arcs CORNER [CELL ...]` runs the latches' tables alone.
A slow cell widens its own settling windows and search bracket with a `TIMING` table in
its recipe (gobi_tislatch_lp1 and gobi_mstis_1 do).

Rebuilding the Verilog models' delays (`make` does these in this order):

    python3 -m gobi_slice.characterise tt CELL ...     # build/char/tt/CELL.json
    python3 -m gobi_slice.build liberty tt              # build/lib/gobi_slice_tt.lib
    python3 -m gobi_slice.build verilog CELL            # build/verilog/CELL.v

`make install` copies build/verilog/CELL.v to cells/CELL/CELL.v. Each delay is the tt
table's entry at 15 ps input slew and 15 fF load (setup and hold: 15 ps clock slew); the
model's comment names the table entry of every value. It also writes the pages whose tables of measured figures are
generated (`make pages`): every bench at tt and ss through `signoff sim` into
`build/sim/BENCH.CORNER/` (`signoff sim` exits 1 on a missed binding row as on a broken
run, so a run that exited 1 is kept only when `gobi_slice.simlog` finds figures for every
run and a verdict for every row in its log), then the tables of each cell's datasheet
(`gobi_slice.datasheet`), of `docs/headroom.md` (`gobi_slice.headroom_page`) and of
`docs/study.md` (`gobi_slice.study_page`). A page keeps its hand-written text; each table
sits between two marks (`gobi_slice.docgen`) that name its generator and its run, and
`make` copies the built page back where it changed. `make check` adds the device
gallery's page (`docs/devices.md`). signoff's `rebuilt` check holds every committed view
and page equal to the one just built. On a fresh machine `bash .ci/run` does the set-up
too: it makes a venv, installs the package and pytest into it, calls `make check`, and
writes its own CI budget table (`gobi_slice.cibudget`, docs/ci-budget.md).

## Tools it needs

- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (models, KLayout technology and PCells,
  DRC and Magic set-up).
- ngspice, Magic 8.3, Netgen, KLayout (the `klayout` Python module), OpenSTA, Yosys,
  Icarus Verilog, OpenROAD.
- OpenROAD-flow-scripts under `$FLOW_HOME`: `make block` reads its ihp-sg13g2 platform's
  technology LEF and `make_tracks.tcl` where they lie.
- **`signoff`**, the machine's sign-off command. It judges what this project builds:
  DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the
  specification's rows, rebuilt views and faults. Its last line decides: only
  **SIGNOFF PASS** is signed off. **SIGNOFF OPEN** means that every failure is a row of
  `signoff/pending`, which CI prints; FAIL and ERROR fail CI.

## Layout

    cells/NAME/NAME.spice     hand-written schematic (sizes come from here)
    cells/NAME/layout.py      layout recipe (klayout.db)
    cells/NAME/NAME.lef, .v   generated views (committed; signoff's `rebuilt` holds them equal)
    cells/NAME/datasheet.md   hand text around the generated tables of measured figures
    lib/                      Liberty per corner and the site LEF (generated, committed)
    benches/                  ngspice decks that signoff runs as [[bench]]
    block/                    the routed block: hand-written netlist gobi_block.v, OpenROAD flow.tcl,
                              block.mk; KLayout def2gds.py (DEF to GDS) and png.py (its picture)
    signoff/gobi.toml         sign-off configuration; includes the locked gobi.limits.toml
    signoff/pending           every unmet row, unbuilt cell and fault of the brief
    gobi_slice/               the tool: schematic reader, device paths, drawing, views, VCE, headroom,
                              study method, the pages' generators (docgen, datasheet, headroom_page,
                              study_page, cibudget, simlog), the block's netlist checks (block)
    tests/                    pytest; inputs in tests/cases/, files from elsewhere in tests/fixtures/
    docs/                     devices, floorplan, headroom, CI budget, latch study, block
    doc/design_review.rst     the design review table

## Raw files

ngspice's raw files are read by `gobi_slice/raw.py`, not by a kept library. spicelib's
`RawRead` (1.6.4) reads ngspice's binary and ASCII raw files, but on the 14 damaged files
of `tests/test_raw.py` (a garbled flag, a wrong variable or point count, data cut short)
it read 9 without an error, returning a plot cut short or miscounted
(`test_spicelib_reads_damaged_files_that_read_raw_refuses` prints the list). A figure
measured on such a waveform would be wrong and not fail, so the project keeps its strict
reader, which refuses all 14.

## Device paths

Magic 8.3's device generators are the first path and klayout.db with the kit's SG13_dev
PCells the fallback; the device gallery (`make gallery`, `python3 -m gobi_slice.gallery`)
draws each kind at the sizes used both ways and runs the kit's DRC and LVS on each.
Every kind (npn13G2, rppd, rhigh, rsil, ptap1, ntap1) takes the PCell path; the rule
checks and extractions that refused Magic's devices are the generated tables of
`docs/devices.md`.
