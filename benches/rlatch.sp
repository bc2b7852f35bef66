* rlatch: gobi_rlatch_1 testbench
* bench rlatch, cell gobi_rlatch_1, stated current 335 uA
.param istated = 335
Xdut q qn d dn ck ckn vb vbef dcc dee gobi_rlatch_1
.control
set rawfile = rlatch.raw
.endc
.include latch_control.inc
.end
