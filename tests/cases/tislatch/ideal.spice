* behavioural stand-in of gobi_tislatch_1: a sample-and-hold of sign(D - D_N), clocked by CK
.subckt gobi_tislatch_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
* gate = 0: stores at any data level; gate = 1: only at the comparator's levels (data
* common mode above vdd - 0.175); gate = -1: only at lower levels (this latch's own)
Bt t VEE v = tanh((v(D) - v(D_N))/0.02) * ({gate} == 0 ? 1 : ({gate}*(v(D) + v(D_N) - 2*v(VCC) + 0.35) > 0 ? 1 : 0))
S1 t s CK CK_N sw1
.model sw1 sw vt=0 vh=0 ron=100 roff=1e12
Cs s VEE 20f
Bq qi VEE v = v(VCC) - 0.15 - {sw}/2 + {sw}/2*v(s)
Bqn qni VEE v = v(VCC) - 0.15 - {sw}/2 - {sw}/2*v(s)
Rq qi Q 50
Rqn qni Q_N 50
It VCC VEE 975u
.ends gobi_tislatch_1
