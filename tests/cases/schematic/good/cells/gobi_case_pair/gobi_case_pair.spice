* gobi_case_pair: differential pair on two tails, test input of tests/test_schematic.py
* (sizes are made up for the test, not a design)
.subckt gobi_case_pair OUTP OUTN INP INN VB VCC VEE
XQ1 OUTN INP TAIL VEE npn13g2 NX = 4 ; kind and parameter name in lower case
XQ2 OUTP INN TAIL VEE
+ npn13G2
* a comment line between a card and its continuation
+ Nx=4
XRL1 VCC OUTN VEE rsil w=0.5u
+ l = 2.5u $ inline $ comment
XRL2 VCC OUTP VEE rsil w=0.5e-6 l=2.5e-6 m=2
XRB VCC VB VEE rhigh w=0.5u l=0.96u b=1
XT1 TAIL VB VEE gobi_case_tail
XT2 TAIL VB VEE gobi_case_tail
XSUB VEE VEE ptap1 w=0.78u l=0.78u
XNW VCC VCC ntap1 w=1u l=2u
.ends gobi_case_pair
