* bench ef_lp: gobi_ef_lp1 swing, sink current, delay and VCE, driven at the lp latches' output levels
*
* Bias: VB from 250 uA into a diode-connected gobi_tail_1, as every bench has it (the
* EF does not use VB). VB_EF from the stated reference: an ideal {isink} into a
* diode-connected gobi_sink_1, as gobi_bias will give it. Stated current of
* gobi_ef_lp1: {istated} from VEE, its two sinks.
*
* Inputs: A and A_N at the slave latch's VCC-referred output levels (gobi_rlatch_lp1 and
* gobi_tislatch_lp1, extracted, held against D, tt and ss), the two ends of their range:
*   set 1 (narrow): high vdd - 0.08, low vdd - 0.24 (160 mV), gobi_tislatch_lp1 at tt;
*   set 2 (wide):   high vdd,        low vdd - 0.21 (210 mV). The high input is 20 mV above
*     gobi_rlatch_lp1's and puts the high output at VCC - VBE, the sinks' largest VCE
*     (VCC - VBE - I RE); the low input is gobi_rlatch_lp1's low at ss, so the swing
*     exceeds the largest an lp latch gives (186 mV) and the falling edge is the slowest.
* Edges: straight ramps of tr = 20 ps (16 ps from 10 to 90 %), as bench ef has them. A
* rises at 200 ps and falls at 600 ps; A_N does the opposite.
* Load on each output: 20 fF for the slice's output line toward the encoder and one
* encoder input, stand-in: an npn13G2 (Nx = 1) pair with its bases on Y / Y_N,
* collectors on VCC and emitters on an ideal 250 uA sink, as bench ef has it.
* delay_ps: input 50 % crossing to output 50 % crossing (of each output's own settled
* levels), both edges of both outputs, both sets.
.param isink = 220u istated = 206u tr = 20p hi = 0.08 lo = 0.24
Vcc vcc 0 {vdd}
Vee vee 0 0
Iref vcc vb 250u
Xref vb vb vbef vcc vee gobi_tail_1
Irefef vcc vbef {isink}
Xrefef vbef vb vbef vcc vee gobi_sink_1
.nodeset v(vb)=0.95 v(vbef)=1.3
Va a 0 pwl(0 {vdd-lo} 200p {vdd-lo} {200p+tr} {vdd-hi} 600p {vdd-hi} {600p+tr} {vdd-lo})
Van an 0 pwl(0 {vdd-hi} 200p {vdd-hi} {200p+tr} {vdd-lo} 600p {vdd-lo} {600p+tr} {vdd-hi})
* device under test, its VEE through its own 0 V source for the sink current
Vdee dee 0 0
Xdut y yn a an vb vbef vcc dee gobi_ef_lp1
* load: the output line and one encoder input (stand-in)
Cl1 y 0 20f
Cl2 yn 0 20f
Xl1 vcc y le vee npn13G2 Nx=1
Xl2 vcc yn le vee npn13G2 Nx=1
Il le 0 250u
.control
set num_threads=1
set appendwrite
let nset = 0
while nset < 2
  if nset = 0
    alterparam hi = 0.08
    alterparam lo = 0.24
  else
    alterparam hi = 0
    alterparam lo = 0.21
  end
  reset
  op
  let tail_ua = i(vdee)*1e6
  let tail_err_pct = abs(tail_ua - @irefef[dc]*1e6*206/220)/(@irefef[dc]*1e6*206/220)*100
  print tail_ua tail_err_pct
  write ef_lp.raw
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
  write ef_lp.raw
  let nset = nset + 1
end
.endc
.end
