* gobi-slice test cell for gobi_slice.headroom: two npn13G2 with a common emitter, each
* collector and each base on its own port, so a bench's ideal sources set every VCE and VBC.
.subckt hr_pair c1 b1 c2 b2 e
xq1 c1 b1 e 0 npn13G2 Nx=1
xq2 c2 b2 e 0 npn13G2 Nx=1
.ends hr_pair
