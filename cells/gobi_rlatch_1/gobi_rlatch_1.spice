* gobi_rlatch_1: CML latch with load resistors (R-latch) of the gobi_slice quantizer.
* A 4 bit 10 GS/s Flash ADC frontend in SiGe technology with very low power consumption
* (Ritter and Moeller), Section III.A, Fig. 6:
*   XQ3/XQ4  tracking current switch, bases on D / D_N;
*   XQ5/XQ6  latching current switch, cross-coupled: XQ5 base Q, collector Q_N;
*            XQ6 base Q_N, collector Q;
*   XQ1/XQ2  clock current switch one VBE down, bases on CK / CK_N: while CK is high the
*            tail current flows through the tracking pair (transparent, Q follows D),
*            while CK is low through the latching pair (hold);
*   XR1/XR2  rppd loads to VCC: output high = VCC, low = VCC - I R. At 2.8 um, clock-to-Q
*            at ss was 25.3 ps to the later output's 50 % (row 25 ps); 2.6 um meets it.
*   XB1/XB2  bleeds: an rhigh from each pair's emitter node (td, tl) to VEE, about 40 uA
*            each, as gobi_cs_1's. Without them the off pair's emitter node floats up
*            towards its base while its clock transistor is off, and the clock transistor
*            must first pull it down by a few hundred mV when it turns on: in the extracted
*            draft that took clock-to-Q at ss to 26 ps (limit 25); the drawn cell with
*            them meets it (datasheet).
*            While the latch holds, the td bleed (about a sixth of the tail) flows in the
*            tracking pair and follows D; it moves the output levels by I R / 6, not the
*            sign.
* Tail: one gobi_tail_1 on VB (250 uA). VB_EF is the reserved second bias track, unused.
* Stated current (VEE pin): 250 uA tail + the two bleeds, 335 uA at tt (datasheet).
.subckt gobi_rlatch_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
XQ5 Q_N Q tl VEE npn13G2 Nx=1
XQ3 Q_N D td VEE npn13G2 Nx=1
XQ1 td CK tail VEE npn13G2 Nx=1
XQ2 tl CK_N tail VEE npn13G2 Nx=1
XQ4 Q D_N td VEE npn13G2 Nx=1
XQ6 Q Q_N tl VEE npn13G2 Nx=1
XR1 VCC Q VEE rppd w=1u l=2.6u b=0
XR2 VCC Q_N VEE rppd w=1u l=2.6u b=0
XB1 td VEE VEE rhigh w=0.5u l=5.7u b=1
XB2 tl VEE VEE rhigh w=0.5u l=5.7u b=1
XT1 tail VB VB_EF VCC VEE gobi_tail_1
.ends gobi_rlatch_1
