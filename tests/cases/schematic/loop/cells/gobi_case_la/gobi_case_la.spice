* gobi_case_la: instantiates gobi_case_lb, which instantiates gobi_case_la
.subckt gobi_case_la A B
XB A B gobi_case_lb
.ends gobi_case_la
