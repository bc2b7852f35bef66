* rlatch_lp: gobi_rlatch_lp1 testbench
* bench rlatch_lp, cell gobi_rlatch_lp1, stated current 250 uA
.param istated = 250
Xdut q qn d dn ck ckn vb vbef dcc dee gobi_rlatch_lp1
.control
set rawfile = rlatch_lp.raw
.endc
.include latch_control.inc
.end
