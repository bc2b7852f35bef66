* bench ckbuf: gobi_ckbuf_1 swing, sink current, delay, fmax and VCE into one slice's clock load
*
* Bias: VB from 250 uA into a diode-connected gobi_tail_1 (the flip-flops' tails). VB_EF
* from an ideal {isink} into a diode-connected gobi_sink_1, as gobi_bias will give it.
* Stated current of gobi_ckbuf_1 (stated_ua below): 460 uA from VEE, two sinks of 230 uA.
*
* Input: A and A_N at the column's clock line levels, high vdd, low vdd - 0.20. The
* high level puts the high output at VCC - VBE, the sinks' largest VCE.
* Edges: straight ramps of tr = 20 ps (16 ps from 10 to 90 %), as bench ef has them.
* Load: the clock of each slice, its extracted flip-flop (Y on CK, Y_N on CK_N) and 8 fF
* a side of the slice's clock wiring, about 110 um of 0.2 um Metal2. Two copies of the
* buffer share the input: xdutt into gobi_mstis_1 (TIS slice, nets yt, ynt) and xdutr
* into gobi_msr_1 (R slice, nets yr, ynr). Both masters hold D at the comparator's levels.
* Every figure is printed for the TIS slice, then for the R slice.
* delay_ps: input 50 % crossing to output 50 % crossing (of each output's own settled
* levels), Y rise, Y_N fall, Y fall, Y_N rise.
* fmax_ghz: the highest rate of the list (5 to 25 GHz in 2.5 GHz steps, edges kept at
* 20 ps) up to which both outputs of that slice keep a swing of 150 mV or more in every
* cycle after the first two; 0 when the lowest rate misses. Each rate's inputs and
* outputs go to ckbuf_fmax.raw, one plot a rate.
.param isink = 220u tr = 20p per = 800p
Vcc vcc 0 {vdd}
Vee vee 0 0
Iref vcc vb 250u
Xref vb vb vbef vcc vee gobi_tail_1
Irefef vcc vbef {isink}
Xrefef vbef vb vbef vcc vee gobi_sink_1
.nodeset v(vb)=0.95 v(vbef)=1.3
Va a 0 pulse({vdd-0.2} {vdd} 200p {tr} {tr} {per/2-tr} {per})
Van an 0 pulse({vdd} {vdd-0.2} 200p {tr} {tr} {per/2-tr} {per})
* devices under test, each VEE through its own 0 V source for the sink current
Vdeet deet 0 0
Xdutt yt ynt a an vb vbef vcc deet gobi_ckbuf_1
Vdeer deer 0 0
Xdutr yr ynr a an vb vbef vcc deer gobi_ckbuf_1
* loads: one slice's flip-flop and clock wiring each
Vd d 0 {vdd-0.03}
Vdn dn 0 {vdd-0.2}
Xfft qt qnt d dn yt ynt vb vbef vcc vee gobi_mstis_1
Xffr qr qnr d dn yr ynr vb vbef vcc vee gobi_msr_1
Cwt1 yt 0 8f
Cwt2 ynt 0 8f
Cwr1 yr 0 8f
Cwr2 ynr 0 8f
.control
set num_threads=1
set appendwrite
* the fmax loop's state, made before the first analysis so that it outlives each plot
let stated_ua = 460
let fmax_t = 0
let fmax_r = 0
let going_t = 1
let going_r = 1
let fghz = 5
let period = 0
let tstop = 0
op
foreach s t r
  let tail_ua = i(vdee$s)*1e6
  let tail_err_pct = abs(tail_ua - @irefef[dc]*1e6*stated_ua/220)/(@irefef[dc]*1e6*stated_ua/220)*100
  print tail_ua tail_err_pct
end
write ckbuf.raw
tran 0.2p 1n
meas tran vain find v(a) at=100p
meas tran vaip find v(a) at=500p
meas tran ta_up when v(a)='(vain+vaip)/2' rise=1
meas tran ta_dn when v(a)='(vain+vaip)/2' fall=1
meas tran vccv find v(vcc) at=590p
* Crossings are named by slice and delay_ps is unlet before each let: a let whose measure
* failed keeps the old vector, which would print the other slice's figure again.
foreach s t r
  meas tran vhi find v(y$s) at=590p
  meas tran vlo find v(y$s) at=990p
  meas tran vhin find v(yn$s) at=990p
  meas tran vlon find v(yn$s) at=590p
  meas tran tup_$s when v(y$s)='(vhi+vlo)/2' rise=1
  meas tran tdn_$s when v(y$s)='(vhi+vlo)/2' fall=1
  meas tran tupn_$s when v(yn$s)='(vhin+vlon)/2' rise=1
  meas tran tdnn_$s when v(yn$s)='(vhin+vlon)/2' fall=1
  let swing_mv = (vhi - vlo)*1e3
  print swing_mv
  let swing_mv = (vhin - vlon)*1e3
  print swing_mv
  let y_high_drop_mv = (vccv - vhi)*1e3
  let y_low_drop_mv = (vccv - vlo)*1e3
  print y_high_drop_mv y_low_drop_mv
  unlet delay_ps
  let delay_ps = (tup_$s - ta_up)*1e12
  print delay_ps
  unlet delay_ps
  let delay_ps = (tdnn_$s - ta_up)*1e12
  print delay_ps
  unlet delay_ps
  let delay_ps = (tdn_$s - ta_dn)*1e12
  print delay_ps
  unlet delay_ps
  let delay_ps = (tupn_$s - ta_dn)*1e12
  print delay_ps
end
write ckbuf.raw
* fmax: one transient a rate, 10 cycles from 200 ps, cycles 2 to 9 judged; the list goes
* on while either slice still passes
while going_t + going_r > 0
  let period = 1e-9/fghz
  alterparam per = $&period
  reset
  let tstop = 200e-12 + 10*period
  tran 0.2p $&tstop
  let rate_ghz = fghz
  print rate_ghz
  foreach s t r
    let least = 1
    let k = 2
    while k < 10
      let t1 = 200e-12 + k*period
      let t2 = t1 + period
      let out = 10*(1 - (time >= t1)*(time <= t2))
      let yhi = vecmax(v(y$s) - out)
      let ylo = vecmin(v(y$s) + out)
      let ynhi = vecmax(v(yn$s) - out)
      let ynlo = vecmin(v(yn$s) + out)
      if yhi - ylo < least
        let least = yhi - ylo
      end
      if ynhi - ynlo < least
        let least = ynhi - ynlo
      end
      let k = k + 1
    end
    let rate_swing_mv = least*1e3
    print rate_swing_mv
    if going_$s = 1
      if least >= 0.15
        let fmax_$s = fghz
      else
        let going_$s = 0
      end
    end
  end
  write ckbuf_fmax.raw v(a) v(an) v(yt) v(ynt) v(yr) v(ynr)
  let fghz = fghz + 2.5
  if fghz > 25
    let going_t = 0
    let going_r = 0
  end
end
let fmax_ghz = fmax_t
print fmax_ghz
let fmax_ghz = fmax_r
print fmax_ghz
.endc
.end
