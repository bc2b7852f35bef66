* param_unknown: a parameter rppd does not have
.subckt param_unknown A B VEE
XR1 A B VEE rppd w=1u l=1u ww=2u ; error here
.ends param_unknown
