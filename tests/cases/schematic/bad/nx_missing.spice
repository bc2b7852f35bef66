* nx_missing: npn13G2 without Nx
.subckt nx_missing C B E VEE
XQ1 C B E VEE npn13G2 ; error here
.ends nx_missing
