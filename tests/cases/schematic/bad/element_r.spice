* element_r: an ideal resistor
.subckt element_r A B VEE
XR1 A B VEE rppd w=1u l=1u
R2 A B 1k ; error here
.ends element_r
