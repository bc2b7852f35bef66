* no_ends: the .subckt is never closed
.subckt no_ends A B VEE ; error here
XR1 A B VEE rppd w=1u l=1u
XR2 A B VEE rppd w=1u l=2u
