* rppd_w_under: one grid step under rppd_minW 0.50u
.subckt rppd_w_under A B VEE
XR1 A B VEE rppd w=0.495u l=1u ; error here
.ends rppd_w_under
