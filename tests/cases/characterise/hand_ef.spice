* hand_ef: a hand-made differential emitter follower for tests/test_characterise.py, in
* the flat form of build/extracted/*.spice: followers XQA/XQB (collector VCC, base A / A_N,
* emitter Y / Y_N) and one hand_sink a side, flattened (XSA_XQ1 and its rppd, XSB_XQ1
* and its rppd), bases on VB_EF. VB passes through unused (1 fF to VEE).
.subckt hand_ef Y Y_N A A_N VB VB_EF VCC VEE
X0 xsa_e1 VEE VEE rppd l=10u w=1u b=0
X1 xsb_e1 VEE VEE rppd l=10u w=1u b=0
XQA VCC A Y VEE npn13g2 nx=1
XQB VCC A_N Y_N VEE npn13g2 nx=1
XSA_XQ1 Y VB_EF xsa_e1 VEE npn13g2 nx=1
XSB_XQ1 Y_N VB_EF xsb_e1 VEE npn13g2 nx=1
Cw0 VB VEE 1e-15
.ends hand_ef
