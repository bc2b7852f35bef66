* gobi-slice test cell for gobi_slice.vce: vce_pair as it is NOT simulated. xq1's
* collector is on a net c1x that no deck has, so a raw file of vce_pair lacks xdut.c1x.
.subckt vce_pair c1 c2 b e
xq1 c1x b e 0 npn13G2 Nx=1
xq2 c2 b e 0 npn13G2 Nx=1
.ends vce_pair
