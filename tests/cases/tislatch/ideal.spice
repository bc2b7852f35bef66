* Test stand-in (tests/test_latch_bench.py): a behavioural latch that samples sign(D - D_N)
* while CK is high and holds it while CK is low, 200 mV single-ended swing below VCC. It
* stores at every rate of the bench's list.
.subckt gobi_tislatch_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
Bt t VEE v = tanh((v(D) - v(D_N))/0.02)
S1 t s CK CK_N sw1
.model sw1 sw vt=0 vh=0 ron=100 roff=1e12
Cs s VEE 20f
Bq qi VEE v = v(VCC) - 0.1 + 0.1*v(s)
Bqn qni VEE v = v(VCC) - 0.1 - 0.1*v(s)
Rq qi Q 50
Rqn qni Q_N 50
It VCC VEE 975u
.ends gobi_tislatch_1
