* Test stand-in (tests/test_latch_bench.py): gobi_tislatch_1 with a card that ngspice cannot read
.subckt gobi_tislatch_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
Bq Q VEE v = v(VCC) - 0.15 +
Zq Q_N VEE nothing
.ends gobi_tislatch_1
