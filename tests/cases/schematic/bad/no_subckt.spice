* no_subckt: devices with no .subckt around them
XR1 A B VEE rppd w=1u l=1u ; error here
.ends no_subckt
