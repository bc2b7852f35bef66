* a tail whose emitter resistor has no length
.subckt gobi_tail_1 OUT VB VB_EF VCC VEE
XQ1 OUT VB e1 VEE npn13G2 Nx=1
XRE e1 VEE VEE rppd w=1u b=0 ; error here
.ends gobi_tail_1
