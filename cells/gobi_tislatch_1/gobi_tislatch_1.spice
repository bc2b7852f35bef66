* gobi_tislatch_1: CML latch with a transimpedance-stage (TIS) load, for npn13G2 at 2.5 V.
* The latch of A 4 bit 10 GS/s Flash ADC frontend in SiGe technology with very low power
* consumption (Ritter and Moeller), Section III.B, Fig. 8, redesigned here (design review R4).
* Transparent while CK is high: Q follows D; holds while CK is low.
* Latch core (tail I_1 = 225 uA): tracking pair XD1/XD2 on D/D_N, latching pair XL1/XL2
* with bases on Q/Q_N, clock pair XC1/XC2 on CK/CK_N. Their collectors, nq and nqn, are
* the inputs of a differential TIS: pair XTA/XTB (bases on nq/nqn, tail I_2 = 750 uA from
* XT2, XT3 and XT4, three gobi_tail_1 units in parallel), collector loads R_C = 400 Ohm
* (XRCA/XRCB) to VCC, shunt feedback R_F = 1.26 kOhm (XRFA/XRFB) from each TIS output to
* its own input.
* The core's current flows from the output through R_F into the input, so the output on the
* side that carries I_1 sits I_1 R_F above its input: a current into nq raises Q. Hence
* the latching pair holds with XL1 (base Q) on nq, XL2 (base Q_N) on nqn.
* Levels (extracted, tt 2.5 V): Q high VCC - 0.11 V, low VCC - 0.29 V; the TIS input of
* the side that carries I_1 sits lowest, VCC - 0.39 V. I_2 is three times I_1 so that the
* TIS pair is not switched off in the stored state with R_C small enough for outputs near
* VCC: with data at the comparator's high level (VCC - 0.03 V) the tracking transistor
* that is on keeps VBC at or below about 0.4 V (0.37 V tt, 0.41 V ss; datasheet, headroom).
* XRB (rhigh, about 17 kOhm) joins the emitters of the tracking and the latching pair: it
* keeps a few uA in the pair that the clock has switched off, so that pair's emitter need
* not be recharged at the next clock edge (schematic runs: clock-to-Q several ps shorter;
* the cost is a smaller held swing while the data pull the other way).
* Tails: XQ1 + XRE1 is a tail of the gobi_tail_1 kind (npn13G2 + rppd emitter resistor,
* base on VB) drawn here for 225 uA: I = (VB - VBE(I)) / RE, RE about 0.74 kOhm.
* XT2, XT3, XT4: gobi_tail_1 (250 uA each). Stated current: 975 uA in all from VEE.
.subckt gobi_tislatch_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
XD1 nq D et VEE npn13G2 Nx=1
XD2 nqn D_N et VEE npn13G2 Nx=1
XL1 nq Q el VEE npn13G2 Nx=1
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
