* bench cs: gobi_cs_1 swing, tail current, delay and VCE, with its inputs on ladder taps
*
* Ladder stand-in (the drawn ladder is gobi_tap, not built yet): the input's common
* mode is VCC; an npn13G2 (Nx = 2) emitter follower with a 3.1 mA sink gives the top
* of both ladder branches, v(top) = VCC - VBE(EF); each 5 Ohm tap drops R I = 15.5 mV,
* so V_LSB = 2 R I = 31 mV. Tap k of branch P and tap 16 - k of branch N:
*   IN   = v(top) - k R I        + vin/2
*   IN_N = v(top) - (16 - k) R I - vin/2
* The comparator at tap k trips at vin = (k - 8) V_LSB. The runs put it at tap 1
* and at tap 15 (design review R1) and step vin from 4 LSB below its trip to 4 LSB
* above and back (10 ps edges; at the trip both inputs sit at the common mode,
* top - 8 R I, whatever k, so the two taps' steps are the same run), and sweep vin over the full scale, D = 500 mV
* differential (-250 .. +250 mV), where the largest input sets the highest emitters.
* Load: one latch input. Until gobi_rlatch_1 exists its stand-in is that latch's data
* pair: two npn13G2 (Nx = 1) on OUT and OUT_N with a 200 uA ideal tail.
* out_high_drop_mv: how far the outputs' high level sits below VCC (second review,
* case 4: the comparator feeds a latch at the latches' own VCC-referred levels).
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
Xdut out outn inp inn vb vbef vcc dee gobi_cs_1
* one latch input (stand-in)
Xl1 vcc out le vee npn13G2 Nx=1
Xl2 vcc outn le vee npn13G2 Nx=1
Il le 0 200u
.control
set num_threads=1
set appendwrite
alterparam ktap = 1
reset
op
let tail_ua = i(vdee)*1e6
let tail_err_pct = abs(tail_ua - 335)/335*100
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
write cs.raw
reset
dc vin -0.25 0.25 5m
write cs.raw
alterparam ktap = 15
reset
op
let tail_ua = i(vdee)*1e6
let tail_err_pct = abs(tail_ua - 335)/335*100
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
write cs.raw
reset
dc vin -0.25 0.25 5m
write cs.raw
.endc
.end
