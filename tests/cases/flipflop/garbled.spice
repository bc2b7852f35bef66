* Test stand-in (tests/test_ff_bench.py): a cell file cut short, its .ends and half a card gone.
.subckt gobi_msr_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
Bt t VEE v = tanh((v(D) - v(D_N))/0.02)
Sm t m CK_N
