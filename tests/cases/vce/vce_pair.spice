* gobi-slice test cell for gobi_slice.vce: two npn13G2 with a common base and emitter,
* each collector on its own port, so a bench's ideal sources set each VCE exactly.
.subckt vce_pair c1 c2 b e
xq1 c1 b e 0 npn13G2 Nx=1
xq2 c2 b e 0 npn13G2 Nx=1
.ends vce_pair
