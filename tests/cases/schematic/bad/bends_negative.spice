* bends_negative: b under rppd_minB 0
.subckt bends_negative A B VEE
XR1 A B VEE rppd w=1u l=1u b=-1 ; error here
.ends bends_negative
