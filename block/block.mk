# block/block.mk: the routed block (included by the top Makefile; needs its GDS, LEF and
# PYTHON). `make block` places and routes block/gobi_block.v with OpenROAD into one run
# folder, build/block/ (emptied first):
#   gobi_block.spice   the netlist's SPICE form (gobi_slice.block spice)
#   flow.log           OpenROAD's log (block/flow.tcl: 2 threads, fixed seeds)
#   gobi_block.odb/.def/.gds, drt.rpt, wirelength.csv, figures.txt
# Before OpenROAD, gobi_slice.block refuses a netlist that names a cell with no LEF, leaves
# a cell port unconnected, or has a line it cannot parse. The run fails on any [ERROR]
# line in the log, on any DRT violation, and when the DEF's instances and nets are not
# the netlist's. `make block-png` draws build/block/gobi_block.png (block/png.py).
# BLOCK_V and BLOCK_OUT may be set to run another netlist into another folder.

OPENROAD  ?= openroad
BLOCK_V   ?= block/gobi_block.v
BLOCK_OUT ?= build/block
# every cell of the library is a row cell, and the block uses each
BLOCK_CELLS := $(CELLS)
BLOCK_TECH_LEF = $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
BLOCK_LEF := $(BLOCK_CELLS:%=build/lef/%.lef)
BLOCK_GDS := $(BLOCK_CELLS:%=build/gds/%.gds)
BLOCK_SRC := $(BLOCK_V) block/flow.tcl block/def2gds.py block/gobi_block.map \
             gobi_slice/block.py

.PHONY: block block-png block-page

block: $(BLOCK_OUT)/gobi_block.gds

$(BLOCK_OUT)/gobi_block.gds: $(BLOCK_SRC) $(BLOCK_LEF) $(BLOCK_GDS) build/site/gobi_slice_site.lef
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set"; exit 1; }
	rm -rf $(BLOCK_OUT) && mkdir -p $(BLOCK_OUT) && date +%s > $(BLOCK_OUT)/start.txt
	$(PYTHON) -m gobi_slice.block check $(BLOCK_V) $(BLOCK_LEF:%=--lef %)
	$(PYTHON) -m gobi_slice.block spice $(BLOCK_V) --out $(BLOCK_OUT)/gobi_block.spice
	BLOCK_V=$(BLOCK_V) BLOCK_OUT=$(BLOCK_OUT) $(OPENROAD) -no_init -no_splash -exit \
	  block/flow.tcl > $(BLOCK_OUT)/flow.log 2>&1 || \
	  { tail -n 20 $(BLOCK_OUT)/flow.log; echo "block: OpenROAD failed, see $(BLOCK_OUT)/flow.log"; exit 1; }
	@if grep -n -E '^\[ERROR|^Error' $(BLOCK_OUT)/flow.log; then \
	  echo "block: OpenROAD printed an error, see $(BLOCK_OUT)/flow.log"; exit 1; fi
	$(PYTHON) -m gobi_slice.block compare $(BLOCK_V) $(BLOCK_OUT)/gobi_block.def
	$(PYTHON) block/def2gds.py --def $(BLOCK_OUT)/gobi_block.def --out $(BLOCK_OUT)/gobi_block.tmp.gds \
	  --lef $(BLOCK_TECH_LEF) $(BLOCK_LEF:%=--lef %) $(BLOCK_GDS:%=--gds %)
	mv $(BLOCK_OUT)/gobi_block.tmp.gds $@
	@cat $(BLOCK_OUT)/figures.txt
	@echo "block: the flow took $$(( $$(date +%s) - $$(cat $(BLOCK_OUT)/start.txt) )) s"

block-png: $(BLOCK_OUT)/gobi_block.png

$(BLOCK_OUT)/gobi_block.png: $(BLOCK_OUT)/gobi_block.gds block/png.py
	$(PYTHON) block/png.py --gds $< --out $@

# docs/block.md's generated table, from the flow's figures.txt (`make install` copies it back).
block-page: build/docs/block.md

build/docs/block.md: docs/block.md $(BLOCK_OUT)/gobi_block.gds gobi_slice/block.py gobi_slice/docgen.py
	$(PYTHON) -m gobi_slice.block page --figures $(BLOCK_OUT)/figures.txt --page docs/block.md --out $@
