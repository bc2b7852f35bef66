* Test stand-in (tests/test_ff_bench.py): a behavioural flip-flop, two switch-and-capacitor latches on crossed clocks, so
* Q takes sign(D - D_N) at CK rising; 200 mV single-ended swing below VCC. It stores at
* every rate of the bench's list.
.subckt gobi_msr_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
Bt t VEE v = tanh((v(D) - v(D_N))/0.02)
Sm t m CK_N CK sw1
Cm m VEE 20f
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
