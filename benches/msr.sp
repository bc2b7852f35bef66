* msr: gobi_msr_1 testbench
* bench msr, cell gobi_msr_1, stated current 500 uA
.param istated = 500
Xdut q qn d dn ck ckn vb vbef dcc dee gobi_msr_1
.control
set rawfile = msr.raw
set flipflop
.endc
.include latch_control.inc
.end
