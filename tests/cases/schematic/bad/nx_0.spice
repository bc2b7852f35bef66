* nx_0: Nx just under the kit's range 1..10
.subckt nx_0 C B E VEE
XQ1 C B E VEE npn13G2 Nx=0 ; error here
.ends nx_0
