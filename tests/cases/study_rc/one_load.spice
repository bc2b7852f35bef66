* the Q_N load is missing
.subckt toy_latch Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
X4 VCC Q VEE rppd l=2.6u w=1u b=0
XQ4 Q D_N td VEE npn13g2 nx=1
Cw0 Q VEE 2e-15
.ends toy_latch
