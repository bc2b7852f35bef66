* study_rlatch_lp: gobi_rlatch_lp1 latch study testbench
Xdut q qn d dn ck ckn vb vbef dcc dee gobi_rlatch_lp1
.control
set rawstem = study_rlatch_lp
.endc
.include study_control.inc
.end
