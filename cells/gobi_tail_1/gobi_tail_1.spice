* gobi_tail_1: tail current source of the gobi_slice CML cells.
* npn13G2 (Nx = 1) with an rppd emitter degeneration resistor; base on the bias track VB.
* The stated current is 250 uA when VB comes from a 250 uA reference into a
* diode-connected copy of this cell (OUT tied to VB), as gobi_bias will give it.
* VB_EF is the second bias track (emitter-follower sinks), reserved in every row cell
* and not used here.
.subckt gobi_tail_1 OUT VB VB_EF VCC VEE
XQ1 OUT VB e1 VEE npn13G2 Nx=1
XRE e1 VEE VEE rppd w=1u l=2.27u b=0
.ends gobi_tail_1
