* both loads bent once
.subckt toy_latch Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
X1 Q_N VCC VEE rppd l=2.6u w=1u b=1
X4 VCC Q VEE rppd l=2.6u w=1u b=1
Cw0 Q VEE 2e-15
.ends toy_latch
