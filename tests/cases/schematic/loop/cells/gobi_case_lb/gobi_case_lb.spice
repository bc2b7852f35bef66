* gobi_case_lb: closes the loop back to gobi_case_la
.subckt gobi_case_lb A B
XR A B B rppd w=1u l=1u
XA A B gobi_case_la ; error here
.ends gobi_case_lb
