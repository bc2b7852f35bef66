* hr_pair as an older netlist had it: xq1's base on an internal net bx, which the runs
* of hr_pair do not have. Reading a run of hr_pair with it must fail on the base node.
.subckt hr_pair c1 b1 c2 b2 e
rb b1 bx 10
xq1 c1 bx e 0 npn13G2 Nx=1
xq2 c2 b2 e 0 npn13G2 Nx=1
.ends hr_pair
