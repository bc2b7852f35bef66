* study_tislatch: gobi_tislatch_1 latch study testbench
Xdut q qn d dn ck ckn vb vbef dcc dee gobi_tislatch_1
.control
set rawstem = study_tislatch
.endc
.include study_control.inc
.end
