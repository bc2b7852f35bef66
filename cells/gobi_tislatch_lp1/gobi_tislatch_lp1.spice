* gobi_tislatch_lp1: TIS-latch of the slice's low-power family (about 250 uA in all).
* Topology of gobi_tislatch_1 (Ritter and Moeller, Section III.B, Fig. 8, redesigned for
* 2.5 V): latch core XD1/XD2 (tracking), XL1/XL2 (latching), XC1/XC2 (clock) on I_1; its
* collectors nq/nqn feed the TIS pair XTA/XTB on I_2, with loads R_C (XRCA/XRCB) and shunt
* feedback R_F (XRFA/XRFB). XRB keeps a few uA in the pair that the clock has switched off.
* Sizing for 250 uA: the held swing is R_C (I_2 - I_1) with the TIS pair fully switched,
* which needs I_1 R_F above R_C (I_2 - I_1) by about 4 VT. A schematic sweep of the
* split at 245 uA put the shortest clock-to-Q at ss near I_1 = 85 uA, I_2 = 160 uA,
* R_C = 2.3 kOhm, R_F = 4.0 kOhm (held swing 175 to 200 mV).
* Both tails are drawn in the cell on VB: XQ1 + XRE1 (I_1), XQ2 + XRE2 (I_2).
* Stated current (VEE pin, schematic, tt): 250 uA.
.subckt gobi_tislatch_lp1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
XD1 nq D et VEE npn13G2 Nx=1
XD2 nqn D_N et VEE npn13G2 Nx=1
XL1 nq Q el VEE npn13G2 Nx=1
XL2 nqn Q_N el VEE npn13G2 Nx=1
XC1 et CK ec VEE npn13G2 Nx=1
XC2 el CK_N ec VEE npn13G2 Nx=1
XRB et el VEE rhigh w=0.5u l=2.2u b=1
XQ1 ec VB e1 VEE npn13G2 Nx=1
XRE1 e1 VEE VEE rppd w=0.5u l=4.19u b=0
XTA Q nq et2 VEE npn13G2 Nx=1
XTB Q_N nqn et2 VEE npn13G2 Nx=1
XRCA VCC Q VEE rppd w=0.5u l=4.27u b=0
XRCB VCC Q_N VEE rppd w=0.5u l=4.27u b=0
XRFA Q nq VEE rppd w=0.5u l=7.63u b=0
XRFB Q_N nqn VEE rppd w=0.5u l=7.63u b=0
XQ2 et2 VB e2 VEE npn13G2 Nx=1
XRE2 e2 VEE VEE rppd w=1u l=3.98u b=0
.ends gobi_tislatch_lp1
