* nx_11: Nx just over the kit's range 1..10
.subckt nx_11 C B E VEE
XQ1 C B E VEE npn13G2 Nx=11 ; error here
.ends nx_11
