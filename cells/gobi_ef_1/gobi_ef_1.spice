* gobi_ef_1: differential emitter-follower buffer of the gobi_slice cells (Y = A,
* one VBE down). It takes a latch's VCC-referred CML outputs and drives the slice's
* output line toward the encoder.
* Followers: one npn13G2 (Nx = 1) a side, collector on VCC, base on the input,
* emitter on the output. Sinks: one gobi_sink_1 a side (220 uA, base on VB_EF).
.subckt gobi_ef_1 Y Y_N A A_N VB VB_EF VCC VEE
XQA VCC A Y VEE npn13G2 Nx=1
XQB VCC A_N Y_N VEE npn13G2 Nx=1
XSA Y VB VB_EF VCC VEE gobi_sink_1
XSB Y_N VB VB_EF VCC VEE gobi_sink_1
.ends gobi_ef_1
