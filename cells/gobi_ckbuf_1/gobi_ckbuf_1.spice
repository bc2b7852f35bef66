* gobi_ckbuf_1: clock emitter-follower buffer of one gobi_slice slice (Y = A, one VBE
* down). It takes the column's clock line and drives the CK / CK_N pins of the slice's
* master and slave latch.
* Sized by hand for 150 mV into one slice at 10 GHz: a sink of 120 uA slews the slice's
* 22 fF clock node at 5.5 mV/ps, so a 200 mV fall takes about 36 ps of a 50 ps half
* period. The sinks' rppd is half as wide as gobi_sink_1's (w 0.5 um), so on VB_EF they
* carry about 120 / 220 of that cell's current, with I RE near 0.6 V.
.subckt gobi_ckbuf_1 Y Y_N A A_N VB VB_EF VCC VEE
XQA VCC A Y VEE npn13G2 Nx=1
XQB VCC A_N Y_N VEE npn13G2 Nx=1
XQSA Y VB_EF ea VEE npn13G2 Nx=1
XRA ea VEE VEE rppd w=0.5u l=9.5u b=0
XQSB Y_N VB_EF eb VEE npn13G2 Nx=1
XRB eb VEE VEE rppd w=0.5u l=9.5u b=0
.ends gobi_ckbuf_1
