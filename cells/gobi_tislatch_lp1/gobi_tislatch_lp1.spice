* gobi_tislatch_lp1: TIS-latch of the slice's low-power family (about 250 uA in all).
* Topology of gobi_tislatch_1 (Ritter and Moeller, Section III.B, Fig. 8, redesigned for
* 2.5 V): latch core XD1/XD2 (tracking), XL1/XL2 (latching), XC1/XC2 (clock) on I_1; its
* collectors nq/nqn feed the TIS pair XTA/XTB on I_2, with loads R_C (XRCA/XRCB) and shunt
* feedback R_F (XRFA/XRFB). XRB keeps a few uA in the pair that the clock has switched off.
* Sized to keep every HBT out of saturation at ss: with D at VCC - 0.03 V the tracking
* pair's VBC is about I_1 (R_C + R_F) - 0.03 V, held at 0.39 V, and the rest of that drop
* sets the swing. I_1 = 52 uA, I_2 = 197 uA, R_C = 1.25 kOhm, R_F = 5.7 kOhm
* (cells/gobi_tislatch_lp1/sweep.py). R_F and XRE1 are bent twice to fit the row.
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
XRE1 e1 VEE VEE rppd w=0.5u l=2.03u b=2
XTA Q nq et2 VEE npn13G2 Nx=1
XTB Q_N nqn et2 VEE npn13G2 Nx=1
XRCA VCC Q VEE rppd w=0.5u l=2.16u b=0
XRCB VCC Q_N VEE rppd w=0.5u l=2.16u b=0
XRFA Q nq VEE rppd w=0.5u l=3.14u b=2
XRFB Q_N nqn VEE rppd w=0.5u l=3.14u b=2
XQ2 et2 VB e2 VEE npn13G2 Nx=1
XRE2 e2 VEE VEE rppd w=1u l=3.14u b=0
.ends gobi_tislatch_lp1
