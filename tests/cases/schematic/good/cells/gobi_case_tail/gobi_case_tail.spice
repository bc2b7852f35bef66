* gobi_case_tail: tail current source, test input of tests/test_schematic.py
* (sizes are made up for the test, not a design)
.subckt gobi_case_tail OUT VB VEE
XQ1 OUT VB E1 VEE npn13G2 Nx=2
XRE E1 VEE VEE rppd w=1u l=2.9u b=0
.ends gobi_case_tail
