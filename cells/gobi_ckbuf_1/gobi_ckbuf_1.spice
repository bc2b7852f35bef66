* gobi_ckbuf_1: clock emitter-follower buffer of one gobi_slice slice (Y = A, one VBE
* down). It takes the column's clock line and drives the CK / CK_N pins of the slice's
* flip-flop (gobi_msr_1 or gobi_mstis_1).
* Sized for one slice's clock: up to 29 fF of flip-flop clock pin (gobi_mstis_1's CK_N at
* ss) and 8 fF of wiring a side. A falling output is pulled down by its sink alone, so the
* sinks carry about 230 uA each: gobi_sink_1's 1 um rppd, 0.5 um shorter, on VB_EF.
.subckt gobi_ckbuf_1 Y Y_N A A_N VB VB_EF VCC VEE
XQA VCC A Y VEE npn13G2 Nx=1
XQB VCC A_N Y_N VEE npn13G2 Nx=1
XQSA Y VB_EF ea VEE npn13G2 Nx=1
XRA ea VEE VEE rppd w=1u l=9.5u b=0
XQSB Y_N VB_EF eb VEE npn13G2 Nx=1
XRB eb VEE VEE rppd w=1u l=9.5u b=0
.ends gobi_ckbuf_1
