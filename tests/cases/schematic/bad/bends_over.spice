* bends_over: b over rppd_maxB 100
.subckt bends_over A B VEE
XR1 A B VEE rppd w=1u l=1u b=101 ; error here
.ends bends_over
