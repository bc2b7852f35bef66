* bench tail: gobi_tail_1 output current, compliance and VCE
*
* Stated current: 250 uA. VB is the stated reference: an ideal 250 uA into a
* diode-connected gobi_tail_1 (its OUT tied to VB), as gobi_bias will give it.
* VOUT sweeps 0.3 .. 1.6 V; the figures are read where the HBT's own VCE,
* v(out) - v(xdut.e1), is 1.0 V (tail_ua), 0.5 V and 1.2 V (compliance_pct).
Vcc vcc 0 {vdd}
Iref vcc vb 250u
.nodeset v(vb)=0.95
Xref vb vb vbef vcc 0 gobi_tail_1
Vbef vbef 0 0
Vout out 0 1.0
Xdut out vb vbef vcc 0 gobi_tail_1
.control
set num_threads=1
dc vout 0.3 1.6 0.01
let iout = -i(vout)
let vce = v(out) - v(xdut.e1)
meas dc i05 find iout when vce=0.5
meas dc i12 find iout when vce=1.2
meas dc inom find iout when vce=1.0
let tail_ua = inom*1e6
let tail_err_pct = abs(inom - 250e-6)/250e-6*100
let compliance_pct = abs(i12 - i05)/inom*100
print tail_ua tail_err_pct compliance_pct
write tail.raw
.endc
.end
