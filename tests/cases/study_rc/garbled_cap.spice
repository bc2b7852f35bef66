* a capacitor card without its value
.subckt toy_latch Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
X1 Q_N VCC VEE rppd l=2.6u w=1u b=0
X4 VCC Q VEE rppd l=2.6u w=1u b=0
Cw0 Q VEE
.ends toy_latch
