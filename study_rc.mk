# The latch study's node capacitance and R-latch load sweep (docs/study.md, included by the top Makefile).
#   make study-rc     build/sim/BENCH.CORNER for the two study benches at tt and ss
# Each bench is a `command =` bench of signoff/gobi.toml running gobi_slice.study_rc; its
# bias reference is build/extracted/gobi_tail_1.spice.

STUDY_RC_BENCHES := study_rc study_rc_lp
STUDY_RC_SIMS    := $(foreach b,$(STUDY_RC_BENCHES),$(foreach c,$(CORNERS),build/sim/$(b).$(c)/.done))

.PHONY: study-rc
study-rc: $(STUDY_RC_SIMS)

define STUDY_RC_RULE
build/sim/$(1).$(2)/.done: gobi_slice/study_rc.py gobi_slice/study.py gobi_slice/raw.py build/extracted/.done $$(GDS) signoff/gobi.toml signoff/gobi.limits.toml gobi_slice/simlog.py
	$$(SIM_RECIPE)
endef
$(foreach b,$(STUDY_RC_BENCHES),$(foreach c,$(CORNERS),$(eval $(call STUDY_RC_RULE,$(b),$(c)))))

build/docs/study.md: $(STUDY_RC_SIMS) gobi_slice/study_rc.py
