* study_rlatch: gobi_rlatch_1 latch study testbench
Xdut q qn d dn ck ckn vb vbef dcc dee gobi_rlatch_1
.control
set rawstem = study_rlatch
.endc
.include study_control.inc
.end
