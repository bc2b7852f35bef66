* hand_msr: two hand_rlatch copies as a master-slave flip-flop, flat, in the form of
* build/extracted/*.spice. Master M (clock pair crossed: XM_Q1 on CK_N) drives qm / qm_n
* into slave S (XS_Q1 on CK). Ideal 1 kOhm loads, no wiring capacitance but Cw0.
.subckt hand_msr Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
XM_X0 xm_e1 VEE VEE rppd l=2.27u w=1u b=0
XM_T1 xm_tail VB xm_e1 VEE npn13g2 nx=1
XM_Q1 xm_td CK_N xm_tail VEE npn13g2 nx=1
XM_Q2 xm_tl CK xm_tail VEE npn13g2 nx=1
XM_Q3 qm_n D xm_td VEE npn13g2 nx=1
XM_Q4 qm D_N xm_td VEE npn13g2 nx=1
XM_Q5 qm_n qm xm_tl VEE npn13g2 nx=1
XM_Q6 qm qm_n xm_tl VEE npn13g2 nx=1
RM1 VCC qm 1k
RM2 VCC qm_n 1k
XS_X0 xs_e1 VEE VEE rppd l=2.27u w=1u b=0
XS_T1 xs_tail VB xs_e1 VEE npn13g2 nx=1
XS_Q1 xs_td CK xs_tail VEE npn13g2 nx=1
XS_Q2 xs_tl CK_N xs_tail VEE npn13g2 nx=1
XS_Q3 Q_N qm xs_td VEE npn13g2 nx=1
XS_Q4 Q qm_n xs_td VEE npn13g2 nx=1
XS_Q5 Q_N Q xs_tl VEE npn13g2 nx=1
XS_Q6 Q Q_N xs_tl VEE npn13g2 nx=1
RS1 VCC Q 1k
RS2 VCC Q_N 1k
Cw0 VB_EF VEE 1e-15
.ends hand_msr
