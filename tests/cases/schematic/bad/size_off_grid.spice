* size_off_grid: a length off the kit's 5 nm grid
.subckt size_off_grid A B VEE
XR1 A B VEE rppd w=1u l=1.002u ; error here
.ends size_off_grid
