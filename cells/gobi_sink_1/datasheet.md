# gobi_sink_1: emitter-follower sink

The current sink of the gobi_slice emitter followers. It is a variant of gobi_tail_1 with
a larger emitter drop and its base on the second bias track. It is one npn13G2 (Nx = 1)
with its base on VB_EF and an rppd emitter resistor (w = 1 um, l = 10 um, b = 0; 2631 Ohm
at tt by the kit's model) to VEE. It sinks its current through OUT. gobi_ef_1 holds two
(XSA, XSB). It is a current sink with no logic. Its [[cell]] entry names bench ef for its
binding rows, which it meets as the two sinks of gobi_ef_1 (`ef_tail`, `ef_vce`).

Why a variant: the sink's collector is the follower's emitter, and at the high output
level the sink sees VCE = VCC - VBE(EF) - I RE. With gobi_tail_1's 0.16 V drop on the
tails' VB, that is 1.64 V at tt and 1.67 V at ss at 2.625 V (second review, case 1;
docs/review.md). That is above the 1.6 V row. The sink needs I RE >= 0.25 V for 1.6 V and
>= 0.45 V for the 1.4 V stretch value (design review R2). A larger I RE needs a higher
base, so the sinks sit on their own track, VB_EF.

## Ports

| port | direction | use |
|---|---|---|
| OUT | current sink | to the follower's emitter (the EF's output) |
| VB | bias | the tails' track; it passes through and is not connected to any device here |
| VB_EF | bias input | the sinks' track: from the stated reference, 220 uA into a diode-connected gobi_sink_1 (OUT tied to VB_EF), as gobi_bias will give it |
| VCC | supply | rail only: in the extracted netlist VCC touches only capacitors, so no DC current flows in this pin |
| VEE | supply | 0 V, the substrate; the emitter resistor's return |

Stated current: 220 uA, with VB_EF from the stated reference. gobi_bias, which will give
VB_EF in the column, is not built.

Why 220 uA: it is the least current, in 10 uA steps, at which gobi_ef_1 meets `ef_delay`
(<= 10 ps) at ss into its bench's load. With `isink` at 200, 210, 220, 230, 240 and 250 uA,
the worst delay at ss is 11.17, 10.41, 9.82, 9.32, 8.86 and 8.45 ps. These come from run I:
the S-ss deck (ss, 2.375 V) with `isink` changed, run by ngspice at 19:39 UTC on
2026-12-22 on the same extracted netlists. Output in build/h_ef/isink_sweep/ (summary.txt and
one folder per current). Its 220 uA run prints the same delays as S-ss. The figures
below are from the 220 uA runs.

## Measured

The figures are from the extracted netlists (`signoff extract build/h_ef/h_ef.toml
gobi_sink_1 gobi_ef_1`, 2026-12-22 19:23 UTC; build/gds/gobi_sink_1.gds sha256
ce55111ed97ceb28..., build/extracted/gobi_sink_1.spice sha256 5d5a8ebf14b9e1ae...). They
are the sink as XSA and XSB inside gobi_ef_1, and as the bench's diode-connected
reference, in bench ef. The runs S-tt, S-ss (`signoff sim build/h_ef/h_ef.toml ef
--corner tt|ss`, 19:23), H (`python3 -m gobi_slice.headroom` on S's ef.raw files,
21:20) and C (`signoff run
build/h_ef/h_ef.toml --only drc,lvs,pex,lef,original,abutment`, 19:21, all six passed)
are described in cells/gobi_ef_1/datasheet.md, "Measured".

| figure | tt (2.5 V, 27 C) | ss (2.375 V, 85 C, wcs) | run | limit |
|---|---|---|---|---|
| current, two sinks from the VEE pin of gobi_ef_1 | 439.18 uA, 219.6 uA each (0.185 % off 2 x 220 uA) | 437.32 uA, 218.7 uA each (0.610 %) | S, `ef.tail_ua`, `ef.tail_err_pct` (narrow set) | <= 10 % (`ef_tail`) |
| emitter drop I RE, XSA / XSB (operating point) | 0.5794 / 0.5797 V | 0.6391 / 0.6395 V | H, v(e1) | >= 0.45 V (design review R2, stretch) |
| VB_EF from the reference | 1.3937 V | 1.4106 V | H | |
| VBE at the narrow set's operating point, VB_EF - e1: XSA / the reference | 0.8144 / 0.8146 V | 0.7714 / 0.7714 V | H (levels vbef, xdut.xsa_e1, xrefef.e1, `--digits 5`) | |
| largest VCE as XSA / XSB, at the corner's own supply | 1.1090 / 1.1079 V | 0.9673 / 0.9662 V | H (S's `vce_max_v` at tt names xdut.xsa_xq1) | |
| largest VCE at 2.625 V, XSA / XSB | 1.2336 / 1.2325 V | 1.2166 / 1.2156 V | H; S `ef.vce_max_v` (`ef_vce`, `ef_vce_min_bv`) | <= 1.6 V; 1.4 V stretch |
| smallest VCE (2.5 V / 2.625 V at tt; 2.375 V / 2.625 V at ss) | 0.8557 / 0.9804 V | 0.7142 / 0.9636 V | H (XSB) | |
| largest VBC (same order) | -0.042 / -0.167 V | +0.057 / -0.193 V | H (XSB) | against 0.4 V |
| the reference (diode-connected): VCE = VBE | 0.815 V | 0.772 V | H | |
| VCC pin current | 0 (no DC path to VCC) | 0 | extracted netlist | |
| area | 9.60 x 15.12 um = 145.15 um2 | same | C, `gobi_sink_1.area_um2` | |

Headroom rows, as gobi_ef_1's two sinks (run H; VCE and VBC in V, over the operating
point and the transient of both input sets):

| HBT | figure | tt 2.5 V | tt 2.625 V | ss 2.375 V | ss 2.625 V |
|---|---|---|---|---|---|
| XSA | largest VCE | 1.1090 | 1.2336 | 0.9673 | 1.2166 |
| | smallest VCE | 0.8568 | 0.9815 | 0.7152 | 0.9646 |
| | largest VBC | -0.042 | -0.167 | +0.056 | -0.194 |
| XSB | largest VCE | 1.1079 | 1.2325 | 0.9662 | 1.2156 |
| | smallest VCE | 0.8557 | 0.9804 | 0.7142 | 0.9636 |
| | largest VBC | -0.042 | -0.167 | +0.057 | -0.193 |

The largest VCE is with the EF's output high and its input at VCC (the bench's wide
set), at 2.625 V. That is design review R2's case, and the bench runs it. It is 1.23 V at
tt and 1.22 V at ss, 0.17 V and 0.18 V under the 1.4 V stretch value. The ss value is
lower because the rppd is larger at wcs, so I RE is larger. The smallest VCE, 0.714 V, is
at ss 2.375 V with the output at its lowest (input at vdd - 0.25 V).

## Hand check

By the kit's model (resistors_mod.lib, res_typ: rsh_rppd 260 Ohm/sq, W = w + 0.012 um =
1.012 um, (1 - df sqrt(dp)) = 0.99684, rc = 35 Ohm at each end), RE = 260 x 10 / 1.012 x 0.99684 + 70 =
2631.1 Ohm at tt. Run H's VB_EF is 1.39373 V, and the reference's own VBE is 0.81458 V at the operating point
(the same current and the same RE as the sink). So (VB_EF - VBE) / RE = 0.57915 / 2631.1 =
220.1 uA, and I RE = 0.579 V. The run gives v(e1) = 0.5794 V, which is 220.2 uA by the same RE, and
219.6 uA each from gobi_ef_1's VEE pin, 0.2 % under the hand figure. At ss the rppd corner
is wcs (rsh_rppd 286 Ohm/sq) at 85 C, and the run gives 0.639 V. The ss drop was not
worked by hand.

## Not run

- No bench of its own: the sink's current against its VCE (a compliance sweep like bench
  tail's) was not run. Inside gobi_ef_1 its VCE spans 0.714 to 1.234 V, and its current
  (the emitter drop) changes by 2 % over the transient (run H, `--range`: XSA's e1 0.5771
  to 0.5880 V at tt, XSB's 0.5776 to 0.5884 V, all four in the wide set's transient). That change includes the charge the output's edges move.
- Logic, liberty and arcs: like gobi_tail_1, it has no logic. Its [[cell]] entry gives
  bench = "ef", and it was only read by `signoff validate`.
- No mismatch samples: the sink-to-reference current ratio is from the nominal runs only.
- The reference current, 220 uA, is ideal in the bench. gobi_bias is not built.
