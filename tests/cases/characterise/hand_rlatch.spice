* hand_rlatch: a hand-made R-latch for tests/test_latch_views.py and
* tests/test_characterise.py, in the flat form of build/extracted/*.spice (devices of
* the kit by their subckt names, the tail as gobi_tail_1 flattened: XT1_XQ1 and its rppd).
* Not a cell of the library and not extracted: ideal 1 kOhm loads, no wiring capacitance.
*   XQ3/XQ4  tracking pair, bases on D / D_N, collectors Q_N / Q
*   XQ5/XQ6  latching pair, cross-coupled: XQ5 base Q, collector Q_N; XQ6 base Q_N, collector Q
*   XQ1/XQ2  clock pair, bases on CK / CK_N: CK high, the tail flows through XQ3/XQ4 (track)
*   R1/R2    loads to VCC: output high = VCC, low = VCC - I R = VCC - 250 mV
.subckt hand_rlatch Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
X0 xt1_e1 VEE VEE rppd l=2.27u w=1u b=0
XT1_XQ1 tail VB xt1_e1 VEE npn13g2 nx=1
XQ1 td CK tail VEE npn13g2 nx=1
XQ2 tl CK_N tail VEE npn13g2 nx=1
XQ3 Q_N D td VEE npn13g2 nx=1
XQ4 Q D_N td VEE npn13g2 nx=1
XQ5 Q_N Q tl VEE npn13g2 nx=1
XQ6 Q Q_N tl VEE npn13g2 nx=1
R1 VCC Q 1k
R2 VCC Q_N 1k
Cw0 VB_EF VEE 1e-15
.ends hand_rlatch
