* npn_terminals: npn13G2 with three nets instead of four (c b e bn)
.subckt npn_terminals C B E
XQ1 C B E npn13G2 Nx=1 ; error here
.ends npn_terminals
