# gobi_tislatch_1: CML latch with a transimpedance-stage (TIS) load

The TIS-latch of *A 4 bit 10 GS/s Flash ADC frontend in SiGe technology with very low power
consumption* (Ritter and Möller), Section III.B, Fig. 8, redesigned for npn13G2 at 2.5 V
(design review R4). Transparent while CK is high (Q follows D), holds while CK is low.
The parts (schematic `gobi_tislatch_1.spice`):
- **Latch core.** Tracking pair XD1/XD2 (bases D/D_N), latching pair XL1/XL2 (bases Q/Q_N),
  clock pair XC1/XC2 (bases CK/CK_N), all npn13G2 Nx = 1, on tail I_1.
- **TIS.** The core's collector nodes nq, nqn are the inputs of a differential TIS: pair
  XTA/XTB (bases nq/nqn, collectors Q/Q_N), loads R_C (XRCA/XRCB, rppd w 1 um l 1.3 um,
  404 Ohm) to VCC, shunt feedback R_F (XRFA/XRFB, rppd w 0.5 um l 2.2 um, 1.26 kOhm) from
  each output to its own input, tail I_2.
- **Keep-alive.** XRB (rhigh w 0.5 um l 2.2 um, one bend, 16.8 kOhm) joins the emitters of
  the tracking and the latching pair (nets et, el).
- **Tails.** I_1: XQ1 + XRE1 (npn13G2 + rppd w 1 um l 2.6 um, 738 Ohm, base on VB), a
  tail of the gobi_tail_1 kind drawn in the cell for 225 uA. I_2: XT2, XT3, XT4, three
  gobi_tail_1 (250 uA each) in parallel, 750 uA.

Resistor values: ngspice on the kit's typical models (res_typ, 27 C), decks
build/h_tis/ex/r4.sp and r5.sp, 2026-12-22 about 20:40 UTC.

Logic: Q = IQ, Q_N = IQN; latch enabled by CK, data D (recipe `FUNCTIONS`, `LATCH`).
Legal inputs: (CK ^ CK_N) & (D ^ D_N).

## Ports

| port | direction | level |
|---|---|---|
| Q, Q_N | output | VCC-referred CML, held values: high VCC - 0.11 V, low VCC - 0.28 V (tt); VCC - 0.12 / VCC - 0.29 V (ss) |
| D, D_N | input | the comparator's outputs (high vdd - 0.03, low vdd - 0.20) or this latch's own (bench: high vdd - 0.12, low vdd - 0.29) |
| CK, CK_N | input (clock) | from the clock EF buffer: low vdd - 1.10, high vdd - 0.85 |
| VB | bias input | 250 uA into a diode-connected gobi_tail_1 (VB about 0.98 V at tt) |
| VB_EF | bias | second bias track, reserved in every row cell; not connected to any device here |
| VCC | supply | 2.5 V at tt, 2.375 V at ss, against VEE |
| VEE | supply | 0 V, the substrate |

Stated current: 975 uA in all from VEE (I_1 225 uA + I_2 750 uA); the `tislatch`
bench's `tail_err_pct` is measured against it.

## The TIS design and why

The TIS works as the paper describes: the core's collector current I_1 flows from the
output through R_F into the input, so the output on the side that carries I_1 sits about
I_1 R_F above its input, and the latching pair holds with its bases on the outputs and its
collectors on the inputs of the same side (XL1: base Q, collector nq). That reading was
checked in ngspice: the latch stores with this polarity.

What fixes the values at 2.5 V (a: the high output's drop below VCC; s: the swing):
1. **Levels.** Data at the comparator's high level (VCC - 0.03 V) sit on the tracking
   pair, whose collector is a TIS input: VBC = VCC - 0.03 V - v(nq). The input of the
   side that carries I_1 is the lowest node, about VCC - (a + s + dVBE), dVBE being the
   TIS pair's VBE difference. At the paper's values (R_C 5 kOhm, I_2 225 uA, R_F 3.5 kOhm,
   I_1 80 uA) the inputs sit about 0.85 V below VCC, which saturates the tracking pair
   (design review R4). VBC <= 0.4 V needs a + s + dVBE <= 0.43 V.
2. **Current split.** R_C (I_QTA + I_1) = a and R_C I_QTB = a + s, so the TIS pair carries
   I_QTB - I_QTA = I_1 + s/R_C and I_2 = (2a + s)/R_C - I_1. For a small a the pair is
   nearly switched in the stored state: the swing is bounded by R_C (I_2 - I_1), and when
   I_QTA falls to a few percent dVBE grows and pulls the lowest input down. A first
   design with I_2 = 2 I_1 (I_1 225 uA, I_2 500 uA, R_C 635 Ohm, R_F 1.38 kOhm, 725 uA in
   all) met every locked row but put the tracking pair at VBC 0.44 V (tt) and 0.48 V (ss),
   its input 0.45 V below VCC. With I_2 = 3 I_1 = 750 uA, R_C can drop to 404 Ohm (a about
   0.11 V) and R_F to 1.26 kOhm while the held swing stays near 170 mV.
3. **Speed.** At the project's clock levels and the bench's load, a TIS-latch at the
   paper's current split was far from the rows in schematic runs (ideal tails, tt):
   I_1 80 uA, I_2 250 uA, R_C 1.75 kOhm, R_F 3.1 kOhm gave 34 ps clock-to-Q and stored
   only to 7.5 GHz. I_1 = 225 uA, the larger I_2, and the keep-alive resistor XRB (it saves
   recharging the tracking pair's emitter node at each rising clock edge) bring the
   extracted clock-to-Q to 21 ps at ss. In the layout the emitter buses et and el (Metal3)
   run 1.1 um apart, centre to centre (their mutual capacitance was 5 fF in a first drawing and cost about 5 ps
   at ss).
4. **Keep-alive cost.** XRB keeps a few uA in the tracking pair during the latching phase,
   and that current follows D, so the held swing is smaller while D pulls the other way
   (the bench measures the swing in that state).

Total current 975 uA against gobi_rlatch_1's 335 uA (its 250 uA tail and two bleeds) is
2.9 times, and against the R-latch's 250 uA tail alone 3.9 times; the paper's
TIS-latch drew 0.76 times its R-latch. At 2.5 V, with data at the comparator's levels,
no TIS point at a lower current was found that met clock-to-Q at ss after extraction and
kept the tracking pair's VBC near 0.4 V (the 725 uA point above meets the rows only).

The design steps (schematic decks build/h_tis/ex, `scan*.sh`, `mk2.sh`; extracted
variants with altered resistor values or one added tail in copies of signoff's run
folders, build/h_tis/x*, y*, z*, g*, h*, k*, m*; 2026-12-22 19:05 to 20:35 UTC) are kept
there; they are not results.

## Measured

All from the extracted netlist (signoff's Magic extraction of build/gds/gobi_tislatch_1.gds,
sha256 7ee27391...5edf), bench benches/tislatch.sp, on 2026-12-22. Runs:
- **T**: `signoff sim build/h_tis/h_tis.toml tislatch --corner tt`, finished 20:37 UTC (tt
  2.5 V, and the rows' `at` points 2.5 V and 2.625 V). Run folders copied to
  build/h_tis/final_tt/spec/tislatch/ (run.sp, cells.spice, run.log, post.log,
  tislatch.raw), signoff's summary in build/h_tis/final_tt.out.
- **S**: the same with `--corner ss`, finished 20:37 UTC (ss 2.375 V, 85 C, wcs; and ss at
  2.5 V, 2.625 V). build/h_tis/final_ss/, build/h_tis/final_ss.out.
- **H**: `python3 -m gobi_slice.headroom --raw R/tislatch.raw --netlist R/run.sp --netlist
  R/cells.spice --instance xdut=gobi_tislatch_1 --digits 3` (the HBTs) and `python3 -m
  gobi_slice.headroom --raw R/tislatch.raw --level q --level qn --level xdut.nq --level
  xdut.nqn --level xdut.et --level xdut.el --level xdut.ec --level xdut.et2 --level d
  --level dn --level ck --level ckn` (the levels), for R each run folder of T and S
  (build/h_tis/final_tt/spec/tislatch/tt, tt_vdd_2.625; build/h_tis/final_ss/spec/tislatch/ss,
  ss_vdd_2.625), 2026-12-22 21:20 UTC. Output: build/h_headroom/tislatch_*.txt
  (commands in build/h_headroom/commands.txt). It
  replaces a scratch script of 20:43; one figure changes (XL1 / XL2's largest VBC at tt
  2.5 V, +0.309 to +0.308 V).
- **L**: `signoff run build/h_tis/h_tis.toml --only drc,lvs,pex,lef,original,abutment`,
  see build/h_tis/run7.out (time in build/h_tis/run7.time).

Load: the next latch's data pair (two npn13G2, 250 uA ideal sink). "comp": data at the
comparator's levels; "own": at this latch's own levels.

| figure | tt (2.5 V, 27 C) | ss (2.375 V, 85 C, wcs) | run | limit |
|---|---|---|---|---|
| single-ended held swing, Q / Q_N: comp; own | 167.8 / 167.8; 173.1 / 173.1 mV | 171.2 / 171.2; 176.7 / 176.7 mV | T, S `tislatch.swing_mv` | >= 150 mV (`tislatch_swing`) |
| total tail current (VEE pin) | 974.4 uA (0.06 % off 975) | 965.9 uA (0.93 %) | T, S `tail_ua`, `tail_err_pct` | <= 10 % (`tislatch_tail`) |
| clock to Q, 50 % of swing: Q fall, Q_N rise, Q rise, Q_N fall; comp | 15.07, 15.09, 15.00, 15.06 ps | 19.89, 19.88, 19.79, 19.89 ps | T, S `clk_q_ps` | <= 25 ps (`tislatch_clk_q`) |
| the same, own levels | 16.15, 16.12, 15.98, 16.09 ps | 21.09, 21.01, 20.88, 21.05 ps | T, S | <= 25 ps |
| highest clock rate: least of comp / own | 15 GHz (15 / 17.5) | 12.5 GHz (12.5 / 15) | T, S `fmax_ghz` | >= 10 GHz (`tislatch_fmax`); 20 GHz stretch missed |
| largest VCE of any HBT, own supply | 1.209 V | 1.084 V | T, S `vce_max_v` (post script) | |
| largest VCE at 2.625 V | 1.333 V | 1.333 V | T, S (`tislatch_vce` at vdd = 2.625) | <= 1.6 V; <= 1.4 V stretch (met) |
| power, v(VCC) x VCC pin current (op) | 2.432 mW | 2.285 mW | T, S `power_mw` | |
| power at 2.625 V | 2.559 mW | 2.534 mW | T, S | |
| area | 105.12 x 15.12 um = 1589.4 um2 | same | L, `gobi_tislatch_1.area_um2` | |

The rate search (T, S run.log, lines `* fmax search`): at tt the least signed Q - Q_N at
the sample points was 153 mV at 15 GHz and 136 mV at 17.5 GHz (comp); at ss 156 mV at
12.5 GHz and 140 mV at 15 GHz (comp). The comparator's levels are the slower set for the
rate, the own levels for clock-to-Q.

## Headroom

Run H. Levels at the bench's operating point (transparent, D high at the comparator's
levels), in V:

| node | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.625 V |
|---|---|---|---|---|
| Q (high) / Q_N (low) | 2.3942 / 2.2128 | 2.5190 / 2.3372 | 2.2578 / 2.0711 | 2.5075 / 2.3201 |
| nq (input, side carrying I_1) / nqn | 2.1137 / 2.2109 | 2.2381 / 2.3353 | 1.9562 / 2.0657 | 2.2050 / 2.3146 |
| et (tracking emitters) / el (latching emitters) | 1.6544 / 1.7013 | 1.7793 / 1.8262 | 1.5730 / 1.6293 | 1.8229 / 1.8790 |
| ec (clock emitters) / et2 (TIS emitters) | 0.8347 / 1.3507 | 0.9597 / 1.4751 | 0.7531 / 1.2399 | 1.0030 / 1.4887 |
| D / D_N / CK / CK_N | 2.47 / 2.30 / 1.65 / 1.40 | 2.595 / 2.425 / 1.775 / 1.525 | 2.345 / 2.175 / 1.525 / 1.275 | 2.595 / 2.425 / 1.775 / 1.525 |

Each HBT over every plot of the run (operating point, both long latching runs and every
rate of the search, at both data level sets): largest VCE / smallest VCE / largest VBC,
in V; a pair gives the larger of its two devices. The I_2 tails are the three gobi_tail_1
transistors (x10, x16, x19 in the extracted netlist), all equal.

| HBT | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.625 V |
|---|---|---|---|---|
| XD1 / XD2 (tracking) | 0.651 / 0.359 / +0.373 | 0.651 / 0.358 / +0.373 | 0.587 / **0.265** / **+0.405** | 0.586 / **0.264** / **+0.406** |
| XL1 / XL2 (latching) | 0.677 / 0.405 / +0.308 | 0.676 / 0.405 / +0.309 | 0.622 / **0.317** / +0.330 | 0.622 / **0.316** / +0.331 |
| XC1 / XC2 (clock) | 0.999 / 0.716 / +0.104 | 0.999 / 0.716 / +0.104 | 1.006 / 0.706 / +0.070 | 1.007 / 0.706 / +0.070 |
| XTA / XTB (TIS) | 1.061 / 0.841 / +0.022 | 1.061 / 0.841 / +0.022 | 1.035 / 0.809 / +0.021 | 1.036 / 0.809 / +0.021 |
| XQ1 (I_1 tail) | 0.671 / 0.596 / +0.220 | 0.795 / 0.720 / +0.095 | 0.575 / 0.508 / +0.265 | 0.824 / 0.757 / +0.016 |
| I_2 tails (gobi_tail_1) | 1.209 / 1.163 / -0.345 | 1.333 / 1.287 / -0.470 | 1.084 / 1.037 / -0.262 | 1.332 / 1.286 / -0.511 |

Against the brief's aim for the top pairs (VCE >= about 0.4 V, VBC <= 0.4 V at both data
level ends): VBC stays at or below 0.41 V everywhere (tracking pair 0.37 V tt, 0.41 V ss,
with the comparator's high data on the transistor that is on and its collector on nq).
The smallest VCE is below 0.4 V: the tracking pair 0.36 V (tt) and 0.26 V (ss), the
latching pair 0.32 V (ss); at 85 C the VBE is lower, so VBC 0.4 V is a VCE of about
0.3 V there. No VCE comes near the 1.6 V row; the largest is an I_2 tail at 2.625 V,
1.33 V (below the 1.4 V stretch).

## Area and layout

105.12 x 15.12 um (219 sites): one row of HBTs at the row height, gobi_tail_1 at the left
end and two at the right, I_1's tail and XRB between the clock pair; pairs mirrored about
x = 47.54 um. Pins on Metal2 (Q, Q_N, D, D_N at y 5.5 um; CK, CK_N at y 13.2 um), rails
and bias tracks as every row cell. The latching pair's feedback (XL1 base to Q, XL2 base
to Q_N) is drawn by `feedback_strap()` in layout.py; the clock and data pins by
`BASE_PORTS`. Run L: drc, lvs, pex, lef, original and abutment pass (gobi_tail_1 and
gobi_cs_1 as the neighbours).

## Not run, or not here

- The LEF, Verilog and Liberty views are now built by `make` and committed (latch group,
  pin capacitance, static power; no arcs until plan step 4). signoff's logic check passed
  on the extracted cell at tt and ss (`signoff run signoff/gobi.toml`, 2026-12-22 21:02
  UTC).
- No mismatch samples; no corner other than tt and ss.
- VCE and VBC are between terminal nets of the extracted netlist, not internal nodes.
- The paper's correlation method (Section III.C) is not run here (the study, step 5).

## Against kit cells

From the kit's Liberty, `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib`
(typical, 1.2 V, 25 C): sg13g2_dlhq_1, the kit's latch, is 30.8448 um2 with a
`cell_leakage_power` of 368.537 pW; its GATE-to-Q rise delay is 150.5 ps at the table's
fastest input slew (18.6 ps) and 1 fF, and 217.1 ps at 23.4 fF (the table's `cell_rise`,
related_pin GATE).

| cell | area | clock to Q | static power |
|---|---|---|---|
| sg13g2_dlhq_1 (1.2 V, typical) | 30.8 um2 | 150.5 to 217.1 ps | 368.5 pW (leakage) |
| gobi_tislatch_1 (2.5 V, tt) | 1589.4 um2 | 15.0 to 16.1 ps (tt), 19.8 to 21.1 ps (ss), this datasheet's runs | 2.432 mW |

The CML latch is 52 times the kit latch's area and about 9 to 15 times faster
from the clock, and it draws its static power whether it switches or not; the kit's
figure is leakage only, at 1.2 V, and its switching energy is not in this table.
