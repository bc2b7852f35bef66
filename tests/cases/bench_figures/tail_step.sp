* bench_figures: gobi_tail_1 (extracted) output conductance by a small step of VOUT
* Bias as bench tail: an ideal 250 uA into a diode-connected gobi_tail_1 gives VB. The
* copy's base is fed through Vbm (0 V) for its base current. The first sweep steps VOUT
* 1.003 -> 1.023 V (VCE about 0.84 .. 0.86 V); the second, 1.10 .. 1.25 V, spans VCE = 1.0 V.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.option seed=1
.temp 27
.param vdd=2.5
.include gobi_tail_1.spice
Vcc vcc 0 {vdd}
Iref vcc vb 250u
.nodeset v(vb)=0.95
Xref vb vb vbef vcc 0 gobi_tail_1
Vbef vbef 0 0
Vbm vb vbd 0
Vout out 0 1.013
Xdut out vbd vbef vcc 0 gobi_tail_1
.control
set num_threads=1
set numdgt=10
op
let vce_ref = v(vb) - v(xref.e1)
let ib_dut = i(vbm)
print vce_ref
print ib_dut
dc vout 1.003 1.0231 0.02
let vce = v(out) - v(xdut.e1)
let iout = -i(vout)
let g_out = (iout[1] - iout[0])/(vce[1] - vce[0])
let vce_step = (vce[0] + vce[1])/2
let i_step = (iout[0] + iout[1])/2
print g_out
print vce_step
print i_step
dc vout 1.10 1.25 0.005
write tail_step.raw
.endc
.end
