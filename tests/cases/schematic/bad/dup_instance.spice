* dup_instance: XR1 twice
.subckt dup_instance A B VEE
XR1 A B VEE rppd w=1u l=1u
XR2 A B VEE rppd w=1u l=1u
XR1 B A VEE rppd w=1u l=2u ; error here
.ends dup_instance
