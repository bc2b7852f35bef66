* name_differs: the .subckt is not named as the file
.subckt gobi_other A B VEE ; error here
XR1 A B VEE rppd w=1u l=1u
.ends gobi_other
