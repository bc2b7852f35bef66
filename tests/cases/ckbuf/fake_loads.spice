* Stand-in loads for tests/test_ckbuf_bench.py: the two flip-flops as plain clock-pin
* capacitors. The stand-in buffer drives its pins ideally, so the load does not change
* a figure and only has to be there; Q and Q_N are tied to VCC to keep them defined.
.subckt gobi_msr_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
Cck CK VEE 18f
Cckn CK_N VEE 24f
Rq Q VCC 1k
Rqn Q_N VCC 1k
.ends gobi_msr_1
.subckt gobi_mstis_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
Cck CK VEE 24f
Cckn CK_N VEE 27f
Rq Q VCC 1k
Rqn Q_N VCC 1k
.ends gobi_mstis_1
