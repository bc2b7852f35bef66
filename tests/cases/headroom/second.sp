* gobi_slice.headroom test: every worst figure in the second HBT (xdut.xq2), each in its own place.
* Ideal sources: VE = 0.2 V, VB1 = 1.0 V; VB2 = 1.0 V, swept 0.9 .. 1.3 V by the dc analysis.
* A pwl source's op and dc value is its t = 0 value (c1 1.3 V, c2 1.2 V).
* xdut.xq1: VCE max 1.8 - 0.2 = 1.6000 at 3 ns; VCE min 1.25 - 0.2 = 1.0500 at 0.5 ns;
*           VBC max 1.0 - 1.25 = -0.2500 at 0.5 ns.
* xdut.xq2: VCE max 1.9 - 0.2 = 1.7000 at 2 ns; VCE min 0.95 - 0.2 = 0.7500 at 3 ns;
*           VBC max 1.3 - 1.2 = +0.1000 at vb2 = 1.3 (dc; in the transient only 1.0 - 0.95 = +0.05).
.lib cornerHBT.lib hbt_typ
.include hr_pair.spice

vc1 c1 0 pwl(0 1.3 0.5n 1.25 1n 1.3 3n 1.8 4n 1.3)
vc2 c2 0 pwl(0 1.2 1n 1.2 2n 1.9 3n 0.95 4n 1.2)
vb1 b1 0 dc 1.0
vb2 b2 0 dc 1.0
ve  e  0 dc 0.2
xdut c1 b1 c2 b2 e hr_pair

.control
set num_threads=1
op
dc vb2 0.9 1.3 0.1
tran 2p 4n
write second.raw op1.all
set appendwrite
write second.raw dc1.all
write second.raw tran1.all
.endc
.end
