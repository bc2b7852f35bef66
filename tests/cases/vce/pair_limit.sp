* gobi_slice.vce test: VCE just under and just past 1.6 V (NPN13G2_BVCEO target)
* Ideal sources: VCE(xdut.xq1) = 1.799 - 0.2 = 1.5990 V, VCE(xdut.xq2) = 1.801 - 0.2 = 1.6010 V.
.lib cornerHBT.lib hbt_typ
.include vce_pair.spice

vc1 c1 0 dc 1.799
vc2 c2 0 dc 1.801
vb  b  0 dc 1.0
ve  e  0 dc 0.2
xdut c1 c2 b e vce_pair

.control
set num_threads=1
op
write pair_limit.raw
.endc
.end
