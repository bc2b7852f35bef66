# Generated tables of the cells' datasheets (cells/NAME/datasheet.md), included by the
# top Makefile.
#   make datasheets    build/sim/BENCH.CORNER (one `signoff sim` run folder each) and
#                      build/datasheets/CELL/datasheet.md for every cell
# Each page is its hand page, cells/CELL/datasheet.md, with the regions between the
# gobi_slice.docgen marks filled by `python3 -m gobi_slice.datasheet` from those runs,
# the cell's GDS and the kit's Liberty and LEF. Copying the built pages back to cells/ is
# `make install`'s; signoff's `rebuilt` compares the two.
#
# The runs are signoff's own: `signoff sim` extracts build/gds/*.gds with Magic and runs
# the bench deck in ngspice, one thread (`set num_threads=1` in every deck), so the same
# GDS, deck and configuration give the same figures. A run folder is made again from
# scratch when its deck, a GDS, the configuration or the bench's post script changes.

DS_BENCHES := tail cs cs_offset ef rlatch tislatch rlatch_lp tislatch_lp msr mstis ckbuf cs_lp cs_lp_offset ef_lp
DS_SIMS    := $(foreach b,$(DS_BENCHES),$(foreach c,$(CORNERS),build/sim/$(b).$(c)/.done))
DATASHEETS := $(CELLS:%=build/datasheets/%/datasheet.md)
KIT_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DS_KIT     := $(KIT_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(KIT_STDCELL)/lef/sg13g2_stdcell.lef

.PHONY: datasheets
datasheets: $(DATASHEETS)

# One run folder a bench and corner. signoff sim's summary goes to build/sim/BENCH.CORNER.log
# (beside the folder: signoff empties the folder when it starts); on a failure it is printed.
# flock holds the folder while it is made, so two makes that want the same run (make
# datasheets and make headroom-page, say) take turns instead of writing it at once.
# signoff sim exits 1 on a missed binding row as on a broken run; the page needs the
# figures of the first (signoff/pending holds the row), so gobi_slice.simlog takes such a
# run only when its log shows figures for every run and a verdict for every row.
# The recipe of every `signoff sim` run folder, build/sim/BENCH.CORNER/.done (study.mk and
# study_rc.mk use it too).
SIM_RUN    = $(patsubst build/sim/%/.done,%,$@)
SIM_RECIPE = mkdir -p build/sim && \
	flock build/sim/$(SIM_RUN).lock sh -c 'rm -rf build/sim/$(SIM_RUN) build/sim/$(SIM_RUN).log && \
	  { $(SIGNOFF) sim signoff/gobi.toml $(basename $(SIM_RUN)) --corner $(patsubst .%,%,$(suffix $(SIM_RUN))) \
	      --out build/sim/$(SIM_RUN) > build/sim/$(SIM_RUN).log 2>&1 || \
	    $(PYTHON) -m gobi_slice.simlog build/sim/$(SIM_RUN).log || \
	    { cat build/sim/$(SIM_RUN).log; exit 1; }; } && touch $@'

define DS_SIM_RULE
build/sim/$(1).$(2)/.done: benches/$(1).sp benches/latch_control.inc $$(GDS) signoff/gobi.toml signoff/gobi.limits.toml gobi_slice/vce.py gobi_slice/raw.py gobi_slice/simlog.py
	$$(SIM_RECIPE)
endef
$(foreach b,$(DS_BENCHES),$(foreach c,$(CORNERS),$(eval $(call DS_SIM_RULE,$(b),$(c)))))

# Every page reads several benches (gobi_tail_1's headroom reads the runs of every cell
# that holds one), so every page waits for every run; the latches', the comparator's and
# the EF's pages also read build/lib/gobi_slice_CORNER.lib (pin capacitance, static power).
build/datasheets/%/datasheet.md: cells/%/datasheet.md $(DS_SIMS) $(GDS) $(LIBERTY) $(DS_KIT) gobi_slice/datasheet.py gobi_slice/verilog.py gobi_slice/docgen.py gobi_slice/headroom.py gobi_slice/vce.py gobi_slice/raw.py
	$(PYTHON) -m gobi_slice.datasheet $* --sim build/sim --out $@
