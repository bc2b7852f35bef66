* study_tislatch_lp: gobi_tislatch_lp1 latch study testbench
Xdut q qn d dn ck ckn vb vbef dcc dee gobi_tislatch_lp1
.control
set rawstem = study_tislatch_lp
.endc
.include study_control.inc
.end
