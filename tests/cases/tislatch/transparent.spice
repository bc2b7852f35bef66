* behavioural stand-in of gobi_tislatch_1 that never holds: Q follows D whatever the clock
.subckt gobi_tislatch_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
Bt t VEE v = tanh((v(D) - v(D_N))/0.02)
Bq qi VEE v = v(VCC) - 0.15 - {sw}/2 + {sw}/2*v(t)
Bqn qni VEE v = v(VCC) - 0.15 - {sw}/2 - {sw}/2*v(t)
Rq qi Q 50
Rqn qni Q_N 50
It VCC VEE 975u
.ends gobi_tislatch_1
