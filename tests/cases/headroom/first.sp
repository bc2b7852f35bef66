* gobi_slice.headroom test: every worst figure in the first HBT (xdut.xq1), each in its own place.
* Ideal sources: VE = 0.2 V, VB2 = 1.0 V; VB1 = 1.0 V, swept 0.9 .. 1.3 V by the dc analysis.
* A pwl source's op and dc value is its t = 0 value (c1 1.2 V, c2 1.3 V).
* xdut.xq1: VCE max 1.9 - 0.2 = 1.7000 at 1 ns; VCE min 0.95 - 0.2 = 0.7500 at 2 ns;
*           VBC max 1.3 - 1.2 = +0.1000 at vb1 = 1.3 (dc; in the transient only 1.0 - 0.95 = +0.05).
* xdut.xq2: VCE max 1.8 - 0.2 = 1.6000 at 3 ns; VCE min 1.25 - 0.2 = 1.0500 at 0.5 ns;
*           VBC max 1.0 - 1.25 = -0.2500 at 0.5 ns.
* Edge: r rises 0 -> 1 V from 0.5 ns to 0.6 ns (10-90 % 80 ps, 20-80 % 60 ps).
.lib cornerHBT.lib hbt_typ
.include hr_pair.spice

vc1 c1 0 pwl(0 1.2 1n 1.9 2n 0.95 3n 1.2 4n 1.2)
vc2 c2 0 pwl(0 1.3 0.5n 1.25 1n 1.3 3n 1.8 4n 1.3)
vb1 b1 0 dc 1.0
vb2 b2 0 dc 1.0
ve  e  0 dc 0.2
vr  r  0 pwl(0 0 0.5n 0 0.6n 1.0 4n 1.0)
xdut c1 b1 c2 b2 e hr_pair

.control
set num_threads=1
op
dc vb1 0.9 1.3 0.1
tran 2p 4n
write first.raw op1.all
set appendwrite
write first.raw dc1.all
write first.raw tran1.all
.endc
.end
