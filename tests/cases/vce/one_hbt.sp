* gobi_slice.vce test: one npn13G2 Nx=1 with a VCE worked out by hand
* base at 1.0 V (ideal), emitter through 1 kOhm to 0, collector through 2 kOhm from 2.5 V.
.lib cornerHBT.lib hbt_typ

.subckt one_hbt c b e
xq1 c b e 0 npn13G2 Nx=1
.ends one_hbt

vcc vcc 0 dc 2.5
vb  b   0 dc 1.0
rc  vcc c 2k
re  e   0 1k
xdut c b e one_hbt

.control
set num_threads=1
op
print v(b) v(c) v(e) v(b)-v(e) v(c)-v(e)
write one_hbt.raw
.endc
.end
