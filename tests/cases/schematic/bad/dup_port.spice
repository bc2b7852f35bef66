* dup_port: VEE listed twice, on a continuation line
.subckt dup_port A B VEE
+ VCC VEE ; error here
XR1 A B VEE rppd w=1u l=1u
.ends dup_port
