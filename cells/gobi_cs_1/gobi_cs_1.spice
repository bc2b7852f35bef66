* gobi_cs_1: current-switch comparator of the gobi_slice quantizer (OUT = IN).
* Input pair: four npn13G2 (Nx = 1) on each side in common centroid (A B B A A B B A),
* since the kit's mismatch model gives each instance its own spread (design review R6).
* Cascode: one npn13G2 on each side with its base on VCC. It holds every input
* transistor's VCE below VCC - VBE minus the emitter level and gives the outputs the
* full VCC-referred CML levels (high = VCC, low = VCC - I R), so the comparator feeds a
* latch at the same levels as a latch does (design review R1).
* Bleeds: an rhigh from each cascode emitter to VEE keeps about 40 uA in each cascode
* when its side is off, so the nodes xa and xb move little when the pair switches (with
* them off, their wiring alone took the extracted delay from 17 to 24 ps at ss).
* Loads: rppd to VCC (about 700 Ohm). Tail: one gobi_tail_1 on VB (250 uA).
.subckt gobi_cs_1 OUT OUT_N IN IN_N VB VB_EF VCC VEE
XA1 xa IN tail VEE npn13G2 Nx=1
XB1 xb IN_N tail VEE npn13G2 Nx=1
XB2 xb IN_N tail VEE npn13G2 Nx=1
XA2 xa IN tail VEE npn13G2 Nx=1
XA3 xa IN tail VEE npn13G2 Nx=1
XB3 xb IN_N tail VEE npn13G2 Nx=1
XB4 xb IN_N tail VEE npn13G2 Nx=1
XA4 xa IN tail VEE npn13G2 Nx=1
XCA OUT_N VCC xa VEE npn13G2 Nx=1
XCB OUT VCC xb VEE npn13G2 Nx=1
XRA VCC OUT_N VEE rppd w=1u l=2.44u b=0
XRB VCC OUT VEE rppd w=1u l=2.44u b=0
XBX xa VEE VEE rhigh w=0.5u l=5.7u b=1
XBY xb VEE VEE rhigh w=0.5u l=5.7u b=1
XT1 tail VB VB_EF VCC VEE gobi_tail_1
.ends gobi_cs_1
