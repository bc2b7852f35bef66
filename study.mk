# The latch study's runs (included by the top Makefile).
#   make study-runs    build/sim/study_LATCH.CORNER, one `signoff sim` run folder each
# docs/study.md's tables and tests/test_study_post.py read them.

STUDY_BENCHES := study_rlatch study_tislatch study_rlatch_lp study_tislatch_lp
STUDY_SIMS    := $(foreach b,$(STUDY_BENCHES),$(foreach c,$(CORNERS),build/sim/$(b).$(c)/.done))

.PHONY: study-runs
study-runs: $(STUDY_SIMS)

# datasheets.mk's SIM_RECIPE: flock holds the folder while it is made, and a run that exited
# 1 is taken only when gobi_slice.simlog finds every figure in its log.
define STUDY_SIM_RULE
build/sim/$(1).$(2)/.done: benches/$(1).sp benches/study_control.inc $$(GDS) signoff/gobi.toml signoff/gobi.limits.toml gobi_slice/study.py gobi_slice/headroom.py gobi_slice/vce.py gobi_slice/raw.py gobi_slice/simlog.py
	$$(SIM_RECIPE)
endef
$(foreach b,$(STUDY_BENCHES),$(foreach c,$(CORNERS),$(eval $(call STUDY_SIM_RULE,$(b),$(c)))))

build/docs/study.md: $(STUDY_SIMS)
test: build/sim/study_rlatch.tt/.done
