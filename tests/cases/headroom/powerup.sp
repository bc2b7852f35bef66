* gobi_slice.headroom test: the --from bound. xdut.xq1's collector spikes to 1.95 V at 1 ns
* (VCE 1.95 - 0.2 = 1.7500, a power-up) and falls back to 1.2 V by 1.01 ns; it peaks again at
* 1.7 V at 3 ns (VCE 1.5000). From 1.005 ns on the spike is gone: no point at or after
* 1.005 ns is above 1.95 - 0.75 x 0.5 = 1.575 V until the second peak.
* From 0.995 ns on the spike is kept. The op (c1 = 1.2 V) is kept whatever --from says.
.lib cornerHBT.lib hbt_typ
.include hr_pair.spice

vc1 c1 0 pwl(0 1.2 0.9n 1.2 1n 1.95 1.01n 1.2 2.5n 1.2 3n 1.7 3.5n 1.2 4n 1.2)
vc2 c2 0 dc 1.2
vb1 b1 0 dc 1.0
vb2 b2 0 dc 1.0
ve  e  0 dc 0.2
xdut c1 b1 c2 b2 e hr_pair

.control
set num_threads=1
op
tran 2p 4n
write powerup.raw op1.all
set appendwrite
write powerup.raw tran1.all
.endc
.end
