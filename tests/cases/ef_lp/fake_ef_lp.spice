* A stand-in gobi_ef_lp1 of ideal parts, with known figures, for tests/test_ef_lp_bench.py.
* Y = vdd - 0.85 + g (A - vdd), delayed by td_y; Y_N likewise from A_N, by td_yn.
* The delays are matched lossless lines (v(da) = v(A)/2, td_y later); the sink current
* is an ideal isum from VCC into the VEE pin. `hold = 1` freezes both outputs at their
* operating point (an output that never crosses: the bench's measures must fail).
* Parameters (set by the test): td_y, td_yn, g, isum, hold.
.subckt gobi_ef_lp1 Y Y_N A A_N VB VB_EF VCC VEE
Ea ea 0 A 0 1
Ra ea ta 50
Ta ta 0 da 0 Z0=50 TD={td_y}
Rda da 0 50
Eb eb 0 A_N 0 1
Rb eb tb 50
Tb tb 0 db 0 Z0=50 TD={td_yn}
Rdb db 0 50
By Y 0 V = {vdd} - 0.85 + {g}*((1 - {hold})*2*v(da) + {hold}*{vdd} - {vdd})
Byn Y_N 0 V = {vdd} - 0.85 + {g}*((1 - {hold})*2*v(db) + {hold}*{vdd} - {vdd})
Isum VCC VEE {isum}
.ends gobi_ef_lp1
