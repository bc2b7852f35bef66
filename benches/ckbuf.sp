* bench ckbuf: gobi_ckbuf_1 swing, sink current, delay, fmax and VCE into one slice's clock load
*
* Bias: VB from 250 uA into a diode-connected gobi_tail_1 (the latches' tails). VB_EF
* from an ideal {isink} into a diode-connected gobi_sink_1, as gobi_bias will give it.
* Stated current of gobi_ckbuf_1: 240 uA from VEE, its two sinks of 120 uA.
*
* Input: A and A_N at the column's clock line levels, high vdd, low vdd - 0.20. The
* high level puts the high output at VCC - VBE, the sinks' largest VCE.
* Edges: straight ramps of tr = 20 ps (16 ps from 10 to 90 %), as bench ef has them.
* Load, one slice: the clock pins of its master and slave latch, two extracted
* gobi_rlatch_lp1 wired as gobi_msr_1 (master on the crossed clock), so each output
* drives one CK and one CK_N pin. gobi_rlatch_lp1's pins are the heavier of the two lp
* latches' (6.2 / 7.0 fF at tt / ss against 6.0 / 6.8 fF in the Liberty files). Plus
* 8 fF a side for the slice's clock wiring, about 110 um of 0.2 um Metal2.
* delay_ps: input 50 % crossing to output 50 % crossing (of each output's own settled
* levels), Y rise, Y_N fall, Y fall, Y_N rise.
* fmax_ghz: the highest rate of the list (5 to 25 GHz in 2.5 GHz steps, edges kept at
* 20 ps) up to which both outputs keep a swing of 150 mV or more in every cycle after
* the first two; 0 when the lowest rate misses. Each rate's A, A_N, Y and Y_N go to
* ckbuf_fmax.raw, one plot a rate.
.param isink = 220u istated = 240u tr = 20p per = 800p
Vcc vcc 0 {vdd}
Vee vee 0 0
Iref vcc vb 250u
Xref vb vb vbef vcc vee gobi_tail_1
Irefef vcc vbef {isink}
Xrefef vbef vb vbef vcc vee gobi_sink_1
.nodeset v(vb)=0.95 v(vbef)=1.3
Va a 0 pulse({vdd-0.2} {vdd} 200p {tr} {tr} {per/2-tr} {per})
Van an 0 pulse({vdd} {vdd-0.2} 200p {tr} {tr} {per/2-tr} {per})
* device under test, its VEE through its own 0 V source for the sink current
Vdee dee 0 0
Xdut y yn a an vb vbef vcc dee gobi_ckbuf_1
* load: master and slave latch of one slice, and the clock wiring
Vd d 0 {vdd-0.03}
Vdn dn 0 {vdd-0.2}
Xmaster qm qmn d dn yn y vb vbef vcc vee gobi_rlatch_lp1
Xslave q qn qm qmn y yn vb vbef vcc vee gobi_rlatch_lp1
Cw1 y 0 8f
Cw2 yn 0 8f
.control
set num_threads=1
set appendwrite
* the fmax loop's state, made before the first analysis so that it outlives each plot
let fmax_found = 0
let fghz = 5
let going = 1
let period = 0
let tstop = 0
op
let tail_ua = i(vdee)*1e6
let tail_err_pct = abs(tail_ua - @irefef[dc]*1e6*240/220)/(@irefef[dc]*1e6*240/220)*100
print tail_ua tail_err_pct
write ckbuf.raw
tran 0.2p 1n
meas tran vain find v(a) at=100p
meas tran vaip find v(a) at=500p
meas tran ta_up when v(a)='(vain+vaip)/2' rise=1
meas tran ta_dn when v(a)='(vain+vaip)/2' fall=1
meas tran vhi find v(y) at=590p
meas tran vlo find v(y) at=990p
meas tran vhin find v(yn) at=990p
meas tran vlon find v(yn) at=590p
meas tran tup when v(y)='(vhi+vlo)/2' rise=1
meas tran tdn when v(y)='(vhi+vlo)/2' fall=1
meas tran tupn when v(yn)='(vhin+vlon)/2' rise=1
meas tran tdnn when v(yn)='(vhin+vlon)/2' fall=1
let swing_mv = (vhi - vlo)*1e3
print swing_mv
let swing_mv = (vhin - vlon)*1e3
print swing_mv
meas tran vccv find v(vcc) at=590p
let y_high_drop_mv = (vccv - vhi)*1e3
let y_low_drop_mv = (vccv - vlo)*1e3
print y_high_drop_mv y_low_drop_mv
let delay_ps = (tup - ta_up)*1e12
print delay_ps
let delay_ps = (tdnn - ta_up)*1e12
print delay_ps
let delay_ps = (tdn - ta_dn)*1e12
print delay_ps
let delay_ps = (tupn - ta_dn)*1e12
print delay_ps
write ckbuf.raw
* fmax: one transient a rate, 10 cycles from 200 ps, cycles 2 to 9 judged
while going = 1
  let period = 1e-9/fghz
  alterparam per = $&period
  reset
  let tstop = 200e-12 + 10*period
  tran 0.2p $&tstop
  let least = 1
  let k = 2
  while k < 10
    let t1 = 200e-12 + k*period
    let t2 = t1 + period
    let out = 10*(1 - (time >= t1)*(time <= t2))
    let yhi = vecmax(v(y) - out)
    let ylo = vecmin(v(y) + out)
    let ynhi = vecmax(v(yn) - out)
    let ynlo = vecmin(v(yn) + out)
    if yhi - ylo < least
      let least = yhi - ylo
    end
    if ynhi - ynlo < least
      let least = ynhi - ynlo
    end
    let k = k + 1
  end
  let rate_ghz = fghz
  let rate_swing_mv = least*1e3
  print rate_ghz rate_swing_mv
  write ckbuf_fmax.raw v(a) v(an) v(y) v(yn)
  if least >= 0.15
    let fmax_found = fghz
    let fghz = fghz + 2.5
    if fghz > 25
      let going = 0
    end
  else
    let going = 0
  end
end
let fmax_ghz = fmax_found
print fmax_ghz
.endc
.end
