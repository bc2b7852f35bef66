* Test stand-in (tests/test_ff_bench.py): one behavioural latch, transparent while CK is
* high, under the flip-flop's name: it holds and switches, but stores the wrong bit for a
* flip-flop.
.subckt gobi_msr_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
Bt t VEE v = tanh((v(D) - v(D_N))/0.02)
Ss t s CK CK_N sw1
Cs s VEE 20f
Bq qi VEE v = v(VCC) - 0.1 + 0.1*v(s)
Bqn qni VEE v = v(VCC) - 0.1 - 0.1*v(s)
Rq qi Q 50
Rqn qni Q_N 50
It VCC VEE 500u
.model sw1 sw vt=0 vh=0 ron=100 roff=1e12
.ends gobi_msr_1
