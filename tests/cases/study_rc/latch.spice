* a small R-latch netlist in the form of signoff extract
.subckt toy_latch Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
X1 Q_N VCC VEE rppd l=2.6u w=1u b=0
X4 VCC Q VEE rppd l=2.6u w=1u b=0
X2 et VEE VEE rppd l=2.9u w=1u b=0
XQ5 Q_N Q tl VEE npn13g2 nx=1
XQ6 Q Q_N tl VEE npn13g2 nx=1
XQ3 Q_N D td VEE npn13g2 nx=1
XQ4 Q D_N td VEE npn13g2 nx=1
Cw0 Q VEE 2e-15
Cw1 Q Q_N 1e-15
Cw2 Q net_7 1e-15
Cw3 net_7 VEE 1e-15
Cw4 Q_N VEE 2e-15
Rfloat0 net_7 0 1e15
.ends toy_latch
