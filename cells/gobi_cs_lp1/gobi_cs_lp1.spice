* gobi_cs_lp1: current-switch comparator of the slice's low-power family (OUT = IN).
* gobi_cs_1's circuit at about 200 uA in all: input pair in common centroid (four
* npn13G2 a side), cascode with its bases on VCC, rhigh bleeds on the cascode emitters,
* rppd loads to VCC. The tail is drawn in the cell (XQT + XRE on VB), because
* gobi_tail_1's 250 uA alone would exceed the budget.
* Stated current (VEE pin, schematic, tt): 200 uA.
.subckt gobi_cs_lp1 OUT OUT_N IN IN_N VB VB_EF VCC VEE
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
XRA VCC OUT_N VEE rppd w=1u l=3.8u b=0
XRB VCC OUT VEE rppd w=1u l=3.8u b=0
XBX xa VEE VEE rhigh w=0.5u l=5.7u b=3
XBY xb VEE VEE rhigh w=0.5u l=5.7u b=3
XQT tail VB et VEE npn13G2 Nx=1
XRE et VEE VEE rppd w=1u l=4.0u b=0
.ends gobi_cs_lp1
