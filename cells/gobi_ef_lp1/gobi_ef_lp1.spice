* gobi_ef_lp1: output emitter follower of one gobi_slice slice at the slice's current
* budget (Y = A, one VBE down). It takes the slave latch's VCC-referred outputs and
* drives the slice's output line toward the encoder.
* gobi_ef_1's circuit with two sinks of about 100 uA. gobi_sink_1 would carry 220 uA a
* side on VB_EF, so the sinks are drawn in the cell as gobi_ckbuf_1's are, with a 0.5 um
* rppd long enough to keep I RE near 0.6 V. The falling edge is the sink's slew, so the
* sinks take as much of the 210 uA row as fits.
.subckt gobi_ef_lp1 Y Y_N A A_N VB VB_EF VCC VEE
XQA VCC A Y VEE npn13G2 Nx=1
XQB VCC A_N Y_N VEE npn13G2 Nx=1
XQSA Y VB_EF ea VEE npn13G2 Nx=1
XRA ea VEE VEE rppd w=0.5u l=11.2u b=0
XQSB Y_N VB_EF eb VEE npn13G2 Nx=1
XRB eb VEE VEE rppd w=0.5u l=11.2u b=0
.ends gobi_ef_lp1
