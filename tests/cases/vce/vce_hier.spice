* gobi-slice test cells for gobi_slice.vce: three levels, a global net, gnd, and
* the netlist forms the reader must take (continuation, inline comments, case, Nx = 1).
.global vem

* vce_leaf: xq1's collector is the internal net cint, 50 mV above port c (ideal source);
* its emitter is the global net vem.
.subckt vce_leaf c b
vsh cint c dc 0.05
xq1 cint b vem 0 npn13G2 Nx=1
.ends vce_leaf

.SUBCKT VCE_MID C B E
XB C B VCE_LEAF       ; one leaf
XQ2 C B E 0 NPN13G2 NX=1
.ENDS VCE_MID

.subckt vce_top c b e
xa c b e vce_mid
* a comment line between a card and its continuation
xq0 c b
+ e gnd npn13G2   $ emitter on the port, substrate on gnd
+ Nx = 1
.ends vce_top
