# gobi-slice: build the library from source, test it, sign it off.
#   make          build every view into build/ and install the committed ones
#                 (cells/NAME/NAME.lef, cells/NAME/NAME.v, lib/*.lib, lib/gobi_slice_site.lef)
#   make check    the tests, the device gallery, and `signoff run signoff/gobi.toml`
# Independent jobs run in parallel, as many as there are cores; every tool run
# writes under build/, in a folder of its own.

NPROC   := $(shell nproc 2>/dev/null || echo 2)
MAKEFLAGS += -j$(NPROC) --no-print-directory
PYTHON  ?= python3
SIGNOFF ?= signoff
CELLS   := gobi_tail_1 gobi_cs_1 gobi_sink_1 gobi_ef_1 gobi_rlatch_1 gobi_tislatch_1 \
           gobi_rlatch_lp1 gobi_tislatch_lp1 gobi_msr_1 gobi_mstis_1 gobi_ckbuf_1 \
           gobi_cs_lp1 gobi_ef_lp1
CORNERS := tt ss
BUILD   := $(PYTHON) -m gobi_slice.build

GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef) build/site/gobi_slice_site.lef
VERILOG  := $(CELLS:%=build/verilog/%.v)
EXTRACT  := $(CELLS:%=build/extracted/%.spice)
CHAR     := $(CORNERS:%=build/char/%.done)
LIBERTY  := $(CORNERS:%=build/lib/gobi_slice_%.lib)
# The modules that draw a cell (a change to any of them redraws every cell); the views'
# and pages' generators are named by their own rules.
SRC      := $(addprefix gobi_slice/,__init__.py build.py draw.py devices.py floorplan.py schematic.py pins.py util.py)

.PHONY: all views pages install check test gallery signoff abutment-groups clean
# Keep the stamps and views that pattern rules chain through.
.SECONDARY:
all: install block

views: $(GDS) $(LEF) $(VERILOG) $(LIBERTY)

# One set of rules a cell. Recipes draw one another's (gobi_cs_1 draws gobi_tail_1's
# inside it), so every cell's GDS depends on every recipe and schematic.
RECIPES := $(foreach c,$(CELLS),cells/$(c)/layout.py cells/$(c)/$(c).spice)
define CELL_RULES
build/gds/$(1).gds: $(RECIPES) $(SRC)
	$$(BUILD) gds $(1)
build/lef/$(1).lef: build/gds/$(1).gds gobi_slice/lef.py
	$$(BUILD) lef $(1)
build/verilog/$(1).v: cells/$(1)/layout.py cells/$(1)/$(1).spice gobi_slice/verilog.py build/lib/gobi_slice_tt.lib
	$$(BUILD) verilog $(1)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

build/site/gobi_slice_site.lef: gobi_slice/floorplan.py gobi_slice/lef.py
	$(BUILD) site

# signoff extract gives the only netlists that are characterised.
build/extracted/.done: $(GDS) $(LEF)
	$(SIGNOFF) extract signoff/gobi.toml $(CELLS)
	touch $@
$(EXTRACT): build/extracted/.done

build/char/%.done: build/extracted/.done gobi_slice/characterise.py gobi_slice/arcs.py gobi_slice/latch_arcs.py gobi_slice/ff_arcs.py gobi_slice/raw.py signoff/gobi.toml
	$(PYTHON) -m gobi_slice.characterise $* $(CELLS)
	touch $@

build/lib/gobi_slice_%.lib: build/char/%.done gobi_slice/liberty.py
	$(BUILD) liberty $*

# Pages whose tables of measured figures are generated (gobi_slice.docgen regions): each is
# written to build/docs/ (or build/datasheets/), `make install` copies it back, and signoff's
# `rebuilt` check compares the committed page with the one just built.
# docs/study.md also reads the study's runs (study.mk).
build/docs/study.md: docs/study.md gobi_slice/study.py gobi_slice/study_page.py gobi_slice/docgen.py gobi_slice/datasheet.py tests/cases/study/ideal_latch.sp
	$(PYTHON) -m gobi_slice.study_page --page docs/study.md --out $@ --run build/docs/study_run --sim build/sim
	# the RC bound of the paper's eq. 16 on its own inputs, into the build's log (docs/study.md)
	$(PYTHON) -m gobi_slice.study rc --c 20f --v-lsb 30m --v-k 70m --t-clk 78p

pages: build/docs/study.md datasheets headroom-page block-page

install: views pages
	for c in $(CELLS); do cp build/lef/$$c.lef cells/$$c/$$c.lef; cp build/verilog/$$c.v cells/$$c/$$c.v; done
	cp build/site/gobi_slice_site.lef lib/gobi_slice_site.lef
	for k in $(CORNERS); do cp build/lib/gobi_slice_$$k.lib lib/gobi_slice_$$k.lib; done
	# pages: copied only where they changed, keeping their time, so that the copy does not
	# make a page look newer than the one built from it
	for c in $(CELLS); do cmp -s build/datasheets/$$c/datasheet.md cells/$$c/datasheet.md || cp -p build/datasheets/$$c/datasheet.md cells/$$c/datasheet.md; done
	for p in study headroom block; do cmp -s build/docs/$$p.md docs/$$p.md || cp -p build/docs/$$p.md docs/$$p.md; done
	# the device gallery's page exists once `make check` (or `make gallery`) has run
	if [ -f build/docs/devices.md ]; then cmp -s build/docs/devices.md docs/devices.md || cp -p build/docs/devices.md docs/devices.md; fi

check: test gallery signoff abutment-groups

# test_datasheet reads the tail bench's runs that `make datasheets` makes, test_block the block
test: views build/sim/tail.tt/.done build/sim/tail.ss/.done build/block/gobi_block.gds
	$(PYTHON) -m pytest -q tests

gallery:
	$(PYTHON) -m gobi_slice.gallery --out build/gallery --page docs/devices.md --page-out build/docs/devices.md

# signoff's last line decides: SIGNOFF PASS is signed off; SIGNOFF OPEN means every
# failure is a row of signoff/pending. FAIL and ERROR stop here.
signoff: views pages gallery block
	$(SIGNOFF) run signoff/gobi.toml 2>&1 | tee build/signoff.out; \
	tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

# The abutment check of the whole library lays more npn13G2 emitters than the kit's
# per-chip count (signoff/pending, gobi:abutment:rows_15.12um/npn13G2.bR), so the same
# check also runs on three groups of the cells that hold every pair between them.
ABUT_GROUPS := a b c
abutment-groups: views
	for g in $(ABUT_GROUPS); do \
	  $(SIGNOFF) run signoff/abutment_$$g.toml --only abutment > build/abutment_$$g.out 2>&1; \
	  grep -q '^PASS  abutment' build/abutment_$$g.out || { cat build/abutment_$$g.out; exit 1; }; \
	  grep '^PASS  abutment' build/abutment_$$g.out | sed "s/^/abutment group $$g: /"; \
	done

clean:
	rm -rf build

# The routed block (block/block.mk), the generated datasheet tables (datasheets.mk), the
# generated tables of docs/headroom.md (headroom.mk) and the latch study's runs (study.mk,
# study_rc.mk).
include block/block.mk
include datasheets.mk
include headroom.mk
include study.mk
include study_rc.mk
