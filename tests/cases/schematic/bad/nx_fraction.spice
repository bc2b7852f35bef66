* nx_fraction: Nx must be an integer
.subckt nx_fraction C B E VEE
XQ1 C B E VEE npn13G2 Nx=1.5 ; error here
.ends nx_fraction
