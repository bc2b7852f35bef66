* rsil_w_under: one grid step under rsil_minW 0.50u
.subckt rsil_w_under A B VEE
XR1 A B VEE rsil w=0.495u l=1u ; error here
.ends rsil_w_under
