* gobi_slice.vce test: the larger VCE comes first, in netlist order and in time.
* xdut.xq1 (first in vce_pair): c1 peaks at 1.9 V at 1 ns -> VCE 1.9 - 0.2 = 1.7000 V.
* xdut.xq2 (second):            c2 peaks at 1.8 V at 3 ns -> VCE 1.8 - 0.2 = 1.6000 V.
.lib cornerHBT.lib hbt_typ
.include vce_pair.spice

vc1 c1 0 pwl(0 1.2 1n 1.9 2n 1.2 4n 1.2)
vc2 c2 0 pwl(0 1.2 2n 1.2 3n 1.8 4n 1.2)
vb  b  0 dc 1.0
ve  e  0 dc 0.2
xdut c1 c2 b e vce_pair

.control
set num_threads=1
op
tran 20p 4n
write pair_first.raw op1.all
set appendwrite
write pair_first.raw tran1.all
.endc
.end
