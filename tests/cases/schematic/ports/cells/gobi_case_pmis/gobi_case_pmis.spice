* gobi_case_pmis: instantiates gobi_case_pleaf with two nets instead of three
.subckt gobi_case_pmis A B
XL A B gobi_case_pleaf ; error here
.ends gobi_case_pmis
