* dup_instance_case: XR1 and xr1 are one name to ngspice
.subckt dup_instance_case A B VEE
XR1 A B VEE rppd w=1u l=1u
xr1 B A VEE rppd w=1u l=2u ; error here
.ends dup_instance_case
