* tislatch_lp: gobi_tislatch_lp1 testbench
* bench tislatch_lp, cell gobi_tislatch_lp1, stated current 250 uA
.param istated = 250
Xdut q qn d dn ck ckn vb vbef dcc dee gobi_tislatch_lp1
.control
set rawfile = tislatch_lp.raw
.endc
.include latch_control.inc
.end
