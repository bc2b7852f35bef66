* Test stand-in (tests/test_latch_bench.py): gobi_rlatch_1's schematic with 20 fF more
* on Q, so Q reaches 50 % of its swing later than Q_N at both opening edges.
.subckt gobi_rlatch_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
XQ5 Q_N Q tl VEE npn13G2 Nx=1
XQ3 Q_N D td VEE npn13G2 Nx=1
XQ1 td CK tail VEE npn13G2 Nx=1
XQ2 tl CK_N tail VEE npn13G2 Nx=1
XQ4 Q D_N td VEE npn13G2 Nx=1
XQ6 Q Q_N tl VEE npn13G2 Nx=1
XR1 VCC Q VEE rppd w=1u l=2.8u b=0
XR2 VCC Q_N VEE rppd w=1u l=2.8u b=0
XB1 td VEE VEE rhigh w=0.5u l=5.7u b=1
XB2 tl VEE VEE rhigh w=0.5u l=5.7u b=1
XT1 tail VB VB_EF VCC VEE gobi_tail_1
Cslow Q VEE 20f
.ends gobi_rlatch_1
