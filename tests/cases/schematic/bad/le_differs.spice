* le_differs: an emitter length other than the PCell's 0.9u
.subckt le_differs C B E VEE
XQ1 C B E VEE npn13G2 Nx=1 le=0.96u ; error here
.ends le_differs
