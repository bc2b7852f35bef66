* gobi_rlatch_lp1: R-latch of the slice's low-power family (about 250 uA in all).
* Topology of gobi_rlatch_1 (Ritter and Moeller, Section III.A, Fig. 6): tracking pair
* XQ3/XQ4 on D/D_N, cross-coupled latching pair XQ5/XQ6, clock pair XQ1/XQ2 one VBE down,
* rppd loads XR1/XR2 to VCC, rhigh bleeds XB1/XB2 from the pair emitters (td, tl) to VEE.
* The tail is drawn in the cell (XQT + XRE on VB, about 200 uA), because gobi_tail_1's
* 250 uA alone would fill the budget. The bleeds are three-bend rhigh of about 20 uA each,
* half of gobi_rlatch_1's, and the loads are longer to keep about 175 mV of swing.
* Stated current (VEE pin, schematic, tt): 250 uA.
.subckt gobi_rlatch_lp1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
XQ5 Q_N Q tl VEE npn13G2 Nx=1
XQ3 Q_N D td VEE npn13G2 Nx=1
XQ1 td CK tail VEE npn13G2 Nx=1
XQ2 tl CK_N tail VEE npn13G2 Nx=1
XQ4 Q D_N td VEE npn13G2 Nx=1
XQ6 Q Q_N tl VEE npn13G2 Nx=1
XR1 VCC Q VEE rppd w=1u l=3.0u b=0
XR2 VCC Q_N VEE rppd w=1u l=3.0u b=0
XB1 td VEE VEE rhigh w=0.5u l=5.7u b=3
XB2 tl VEE VEE rhigh w=0.5u l=5.7u b=3
XQT tail VB et VEE npn13G2 Nx=1
XRE et VEE VEE rppd w=1u l=2.9u b=0
.ends gobi_rlatch_lp1
