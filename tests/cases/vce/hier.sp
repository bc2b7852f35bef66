* gobi_slice.vce test: the largest VCE is two levels down, on an internal net.
* VCE(xdut.xq0)       = v(c) - v(e)                 = 1.75 - 0.2 = 1.5500 V
* VCE(xdut.xa.xq2)    = v(c) - v(e)                 = 1.75 - 0.2 = 1.5500 V
* VCE(xdut.xa.xb.xq1) = v(xdut.xa.xb.cint) - v(vem) = 1.80 - 0.1 = 1.7000 V
.lib cornerHBT.lib hbt_typ
.include vce_hier.spice

vc  c   0 dc 1.75
vb  b   0 dc 1.0
ve  e   0 dc 0.2
vvem vem 0 dc 0.1
xdut c b e vce_top

.control
set num_threads=1
op
tran 20p 1n
write hier.raw op1.all
set appendwrite
write hier.raw tran1.all
.endc
.end
