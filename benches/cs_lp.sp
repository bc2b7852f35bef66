* bench cs_lp: gobi_cs_lp1 swing, current, delay and VCE, with its inputs on ladder taps
*
* Stimulus and measures are those of benches/cs.sp: the ladder stand-in (an npn13G2
* Nx = 2 follower on a 3.1 mA sink gives the top, 5 Ohm taps of R I = 15.5 mV), the
* comparator at tap 1 and at tap 15 stepped from 4 LSB below its trip to 4 LSB above
* and back with 10 ps edges, and a DC sweep of vin over the full scale (-250 .. +250 mV).
* Load: one lp latch's data pair, an extracted gobi_rlatch_lp1 held transparent (CK at
* vdd - 0.85, CK_N at vdd - 1.10, the clock buffer's levels), so its D and D_N pins
* carry the data pair with its Miller capacitance to Q and Q_N.
* tail_ua is the whole VEE pin current, tail and bleeds, against the stated 200 uA.
* Bias: VB from a 250 uA reference into a diode-connected gobi_tail_1.
.param ri = 15.5m lsb = 31m ktap = 1
Vcc vcc 0 {vdd}
Vee vee 0 0
Iref vcc vb 250u
.nodeset v(vb)=0.95
Xref vb vb vbef vcc vee gobi_tail_1
Vbef vbef 0 0
* ladder top
Xef vcc vcc top vee npn13G2 Nx=2
Ief top 0 3.1m
Vin vin 0 pwl(0 {(ktap-8)*lsb-4*lsb} 200p {(ktap-8)*lsb-4*lsb} 210p {(ktap-8)*lsb+4*lsb} 700p {(ktap-8)*lsb+4*lsb} 710p {(ktap-8)*lsb-4*lsb})
Bp inp 0 v = v(top) - {ktap}*{ri} + v(vin)/2
Bn inn 0 v = v(top) - (16-{ktap})*{ri} - v(vin)/2
* device under test, its VEE through its own 0 V source for the tail current
Vdee dee 0 0
Xdut out outn inp inn vb vbef vcc dee gobi_cs_lp1
* one lp latch, transparent
Vck ck 0 {vdd-0.85}
Vckn ckn 0 {vdd-1.10}
Xlatch q qn out outn ck ckn vb vbef vcc vee gobi_rlatch_lp1
.control
set num_threads=1
set appendwrite
alterparam ktap = 1
reset
op
let tail_ua = i(vdee)*1e6
let tail_err_pct = abs(tail_ua - 200)/200*100
print tail_ua tail_err_pct
tran 0.5p 1.2n
meas tran vhi find v(out) at=650p
meas tran vlo find v(out) at=1150p
meas tran vhin find v(outn) at=1150p
meas tran vlon find v(outn) at=650p
meas tran tup when v(out)='(vhi+vlo)/2' rise=1
meas tran tdn when v(out)='(vhi+vlo)/2' fall=1
meas tran tupn when v(outn)='(vhin+vlon)/2' rise=1
meas tran tdnn when v(outn)='(vhin+vlon)/2' fall=1
let swing_mv = (vhi - vlo)*1e3
print swing_mv
let swing_mv = (vhin - vlon)*1e3
print swing_mv
meas tran vccv find v(vcc) at=650p
let out_high_drop_mv = (vccv - vhi)*1e3
print out_high_drop_mv
let out_high_drop_mv = (vccv - vhin)*1e3
print out_high_drop_mv
let delay_ps = (tup - 205p)*1e12
print delay_ps
let delay_ps = (tdnn - 205p)*1e12
print delay_ps
let delay_ps = (tdn - 705p)*1e12
print delay_ps
let delay_ps = (tupn - 705p)*1e12
print delay_ps
write cs_lp.raw
reset
dc vin -0.25 0.25 5m
write cs_lp.raw
alterparam ktap = 15
reset
op
let tail_ua = i(vdee)*1e6
let tail_err_pct = abs(tail_ua - 200)/200*100
print tail_ua tail_err_pct
tran 0.5p 1.2n
meas tran vhi find v(out) at=650p
meas tran vlo find v(out) at=1150p
meas tran vhin find v(outn) at=1150p
meas tran vlon find v(outn) at=650p
meas tran tup when v(out)='(vhi+vlo)/2' rise=1
meas tran tdn when v(out)='(vhi+vlo)/2' fall=1
meas tran tupn when v(outn)='(vhin+vlon)/2' rise=1
meas tran tdnn when v(outn)='(vhin+vlon)/2' fall=1
let swing_mv = (vhi - vlo)*1e3
print swing_mv
let swing_mv = (vhin - vlon)*1e3
print swing_mv
meas tran vccv find v(vcc) at=650p
let out_high_drop_mv = (vccv - vhi)*1e3
print out_high_drop_mv
let out_high_drop_mv = (vccv - vhin)*1e3
print out_high_drop_mv
let delay_ps = (tup - 205p)*1e12
print delay_ps
let delay_ps = (tdnn - 205p)*1e12
print delay_ps
let delay_ps = (tdn - 705p)*1e12
print delay_ps
let delay_ps = (tupn - 705p)*1e12
print delay_ps
write cs_lp.raw
reset
dc vin -0.25 0.25 5m
write cs_lp.raw
.endc
.end
