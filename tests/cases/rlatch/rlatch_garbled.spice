* Test stand-in (tests/test_latch_bench.py): a garbled cell file, the subckt line cut
* short: the bench must fail (an ngspice error), never print a figure as a pass.
.subckt gobi_rlatch_1 Q Q_N D
XQ5 Q_N Q tl VEE npn13G2 Nx=1
.ends gobi_rlatch_1
