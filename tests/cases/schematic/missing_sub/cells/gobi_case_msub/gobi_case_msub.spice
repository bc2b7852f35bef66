* gobi_case_msub: instantiates a gobi cell that has no schematic
.subckt gobi_case_msub A B
XR A B B rppd w=1u l=1u
XN A B gobi_case_nosuch ; error here
.ends gobi_case_msub
