* mstis: gobi_mstis_1 testbench
* bench mstis, cell gobi_mstis_1, stated current 500 uA
.param istated = 500
Xdut q qn d dn ck ckn vb vbef dcc dee gobi_mstis_1
.control
set rawfile = mstis.raw
set flipflop
.endc
.include latch_control.inc
.end
