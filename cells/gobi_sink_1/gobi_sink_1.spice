* gobi_sink_1: the emitter-follower sink of the gobi_slice cells (gobi_ef_1).
* A variant of gobi_tail_1: npn13G2 (Nx = 1) with an rppd emitter degeneration
* resistor (2.63 kOhm at tt), its base on the second bias track VB_EF. The emitter drop
* I RE is 0.58 V at tt, 0.64 V at ss (design review R2, second review case 1): at the
* EF's high output level and 2.625 V the sink's VCE is VCC - VBE(EF) - I RE, which
* needs I RE >= 0.25 V for the 1.6 V row and >= 0.45 V for the 1.4 V stretch row.
* The stated current is 220 uA when VB_EF comes from 220 uA into a diode-connected
* copy of this cell (OUT tied to VB_EF), as gobi_bias will give it.
* VB, the tails' bias track, passes through and is not used here.
.subckt gobi_sink_1 OUT VB VB_EF VCC VEE
XQ1 OUT VB_EF e1 VEE npn13G2 Nx=1
XRE e1 VEE VEE rppd w=1u l=10u b=0
.ends gobi_sink_1
