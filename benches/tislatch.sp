* tislatch: gobi_tislatch_1 testbench
* bench tislatch, cell gobi_tislatch_1, stated current 975 uA
.param istated = 975
Xdut q qn d dn ck ckn vb vbef dcc dee gobi_tislatch_1
.control
set rawfile = tislatch.raw
.endc
.include latch_control.inc
.end
