* bench cs_lp_offset: gobi_cs_lp1 input offset, one mismatch sample per run
*
* As benches/cs_offset.sp: signoff runs the deck once a sample (row cs_lp_offset, 30
* samples, 3 sigma about the mean) with the kit's mismatch models and a fixed seed per
* sample. Both inputs sit at the middle tap's common mode, top - 8 R I, with vin split
* symmetrically, and vin is swept from -30 mV to +30 mV in 0.25 mV steps. The offset
* is the vin at which v(OUT) = v(OUT_N), printed in mV with its sign.
* Load and bias as in benches/cs_lp.sp (a transparent gobi_rlatch_lp1).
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
Xdut out outn inp inn vb vbef vcc vee gobi_cs_lp1
* one lp latch, transparent
Vck ck 0 {vdd-0.85}
Vckn ckn 0 {vdd-1.10}
Xlatch q qn out outn ck ckn vb vbef vcc vee gobi_rlatch_lp1
.control
set num_threads=1
dc vin -30m 30m 0.25m
let vd = v(out) - v(outn)
meas dc vtrip when vd=0 cross=1
let offset_mv = vtrip*1e3
print offset_mv
.endc
.end
