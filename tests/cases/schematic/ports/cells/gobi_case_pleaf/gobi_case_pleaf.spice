* gobi_case_pleaf: three ports
.subckt gobi_case_pleaf A B C
XR A B C rppd w=1u l=1u
.ends gobi_case_pleaf
