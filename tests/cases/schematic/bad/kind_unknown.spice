* kind_unknown: a device kind the kit does not have
.subckt kind_unknown C B E VEE
XQ1 C B E VEE npn13G3 Nx=1 ; error here
.ends kind_unknown
