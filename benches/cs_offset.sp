* bench cs_offset: gobi_cs_1 input offset, one mismatch sample per run
*
* signoff runs this deck once a sample (row cs_offset: samples = 30, statistic
* "3sigma"), with the kit's mismatch models and a fixed seed per sample; the row
* bounds 3 sigma of the printed offset about its mean by 7.75 mV, a quarter of the
* 31 mV LSB (design review R6).
*
* The inputs sit at the middle of the ladder, where the comparator of tap 8 trips:
* both at the common mode top - 8 R I, with top = VCC - VBE(EF) as in benches/cs.sp
* (an npn13G2 Nx = 2 follower on a 3.1 mA sink), and vin split symmetrically:
*   IN = cm + vin/2,  IN_N = cm - vin/2.
* A DC sweep of vin from -30 mV to +30 mV in 0.25 mV steps; the offset is the vin
* at which v(OUT) = v(OUT_N) (linear interpolation between sweep points). With no
* mismatch it is 0 by symmetry of the drawn cell up to its wiring; a sample's
* offset is printed in mV with its sign (3 sigma is taken about the mean).
* Load: one latch input, the stand-in of benches/cs.sp (two npn13G2 Nx = 1 on OUT
* and OUT_N with a 200 uA ideal tail).
* Bias: VB from a 250 uA reference into a diode-connected gobi_tail_1.
.param ri = 15.5m
Vcc vcc 0 {vdd}
Vee vee 0 0
Iref vcc vb 250u
.nodeset v(vb)=0.95
Xref vb vb vbef vcc vee gobi_tail_1
Vbef vbef 0 0
* ladder top and the middle tap's common mode
Xef vcc vcc top vee npn13G2 Nx=2
Ief top 0 3.1m
Vin vin 0 0
Bp inp 0 v = v(top) - 8*{ri} + v(vin)/2
Bn inn 0 v = v(top) - 8*{ri} - v(vin)/2
Xdut out outn inp inn vb vbef vcc vee gobi_cs_1
Xl1 vcc out le vee npn13G2 Nx=1
Xl2 vcc outn le vee npn13G2 Nx=1
Il le 0 200u
.control
set num_threads=1
dc vin -30m 30m 0.25m
let vd = v(out) - v(outn)
meas dc vtrip when vd=0 cross=1
let offset_mv = vtrip*1e3
print offset_mv
.endc
.end
