* terminals: rppd with two nets instead of three (1 2 bn)
.subckt terminals A B VEE
XR1 A B rppd w=1u l=1u ; error here
.ends terminals
