* size_missing: rppd without l
.subckt size_missing A B VEE
XR1 A B VEE rppd w=1u l=1u
XR2 A B VEE rppd w=1u ; error here
.ends size_missing
