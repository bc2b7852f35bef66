* Test stand-in (tests/test_ff_bench.py): ideal.spice with 500 fF on the master's store: a master time constant of
* 50 ps, so a flipped bit crosses zero 34.7 ps into the master's half period. It stores
* up to 14.4 GHz: 12.5 GHz of the list, not 15.
.subckt gobi_msr_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
Bt t VEE v = tanh((v(D) - v(D_N))/0.02)
Sm t m CK_N CK sw1
Cm m VEE 500f
Bm mb VEE v = tanh(v(m)/0.02)
Ss mb s CK CK_N sw1
Cs s VEE 20f
Bq qi VEE v = v(VCC) - 0.1 + 0.1*v(s)
Bqn qni VEE v = v(VCC) - 0.1 - 0.1*v(s)
Rq qi Q 50
Rqn qni Q_N 50
It VCC VEE 500u
.model sw1 sw vt=0 vh=0 ron=100 roff=1e12
.ends gobi_msr_1
