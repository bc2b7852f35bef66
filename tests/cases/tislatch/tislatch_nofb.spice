* Test stand-in (tests/test_latch_bench.py): gobi_tislatch_1's schematic with the feedback of
* Q cut: XL1's base on its own emitter (el) instead of Q, so XL1 never conducts and the
* latch cannot hold. The bench must print fmax_ghz = 0 and holdok = 0, with no ngspice error.
.subckt gobi_tislatch_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
XD1 nq D et VEE npn13G2 Nx=1
XD2 nqn D_N et VEE npn13G2 Nx=1
XL1 nq el el VEE npn13G2 Nx=1
XL2 nqn Q_N el VEE npn13G2 Nx=1
XC1 et CK ec VEE npn13G2 Nx=1
XC2 el CK_N ec VEE npn13G2 Nx=1
XRB et el VEE rhigh w=0.5u l=2.2u b=1
XQ1 ec VB e1 VEE npn13G2 Nx=1
XRE1 e1 VEE VEE rppd w=1u l=2.6u b=0
XTA Q nq et2 VEE npn13G2 Nx=1
XTB Q_N nqn et2 VEE npn13G2 Nx=1
XRCA VCC Q VEE rppd w=1u l=1.3u b=0
XRCB VCC Q_N VEE rppd w=1u l=1.3u b=0
XRFA Q nq VEE rppd w=0.5u l=2.2u b=0
XRFB Q_N nqn VEE rppd w=0.5u l=2.2u b=0
XT2 et2 VB VB_EF VCC VEE gobi_tail_1
XT3 et2 VB VB_EF VCC VEE gobi_tail_1
XT4 et2 VB VB_EF VCC VEE gobi_tail_1
.ends gobi_tislatch_1
