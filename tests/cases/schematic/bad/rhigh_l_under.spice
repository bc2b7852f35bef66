* rhigh_l_under: one grid step under rhigh_minL 0.96u
.subckt rhigh_l_under A B VEE
XR1 A B VEE rhigh w=0.5u l=0.955u ; error here
.ends rhigh_l_under
