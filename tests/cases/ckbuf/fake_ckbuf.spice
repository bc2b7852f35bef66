* A stand-in gobi_ckbuf_1 of ideal parts, with known figures, for tests/test_ckbuf_bench.py.
* Y = vdd - 0.8 + g (A - vdd), delayed by td_y and then through a single pole of time
* constant tau (an ideal buffer drives the pin, so the bench's load does not count);
* Y_N likewise from A_N, by td_yn. The sink current is an ideal isum from VCC into VEE.
* `hold = 1` freezes both outputs at their operating point (an output that never crosses).
* Parameters (set by the test): td_y, td_yn, g, tau, isum, hold.
.subckt gobi_ckbuf_1 Y Y_N A A_N VB VB_EF VCC VEE
Ea ea 0 A 0 1
Ra ea ta 50
Ta ta 0 da 0 Z0=50 TD={td_y}
Rda da 0 50
Eb eb 0 A_N 0 1
Rb eb tb 50
Tb tb 0 db 0 Z0=50 TD={td_yn}
Rdb db 0 50
Bya ya 0 V = {vdd} - 0.8 + {g}*((1 - {hold})*2*v(da) + {hold}*{vdd} - {vdd})
Byb yb 0 V = {vdd} - 0.8 + {g}*((1 - {hold})*2*v(db) + {hold}*{vdd} - {vdd})
Rpa ya pa 1k
Cpa pa 0 {tau/1k}
Rpb yb pb 1k
Cpb pb 0 {tau/1k}
Ey Y 0 pa 0 1
Eyn Y_N 0 pb 0 1
Isum VCC VEE {isum}
.ends gobi_ckbuf_1
