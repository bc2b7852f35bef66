* bench_figures: capacitance of OUT of gobi_cs_1 (extracted) to AC ground, at 1 GHz
* The circuit of bench cs at tap 1 (ladder stand-in, VB from 250 uA into a diode-connected
* gobi_tail_1, one latch input's stand-in on OUT and OUT_N), with vin held 4 LSB below the
* trip (OUT low) and then 4 LSB above it (OUT high). Iac puts 1 A (AC) into OUT:
* Y = 1/v(out), C = Im(Y)/(2 pi f), G = Re(Y).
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
.include gobi_cs_1.spice
.param ri = 15.5m lsb = 31m ktap = 1 side = -1
Vcc vcc 0 {vdd}
Vee vee 0 0
Iref vcc vb 250u
.nodeset v(vb)=0.95
Xref vb vb vbef vcc vee gobi_tail_1
Vbef vbef 0 0
Xef vcc vcc top vee npn13G2 Nx=2
Ief top 0 3.1m
Vin vin 0 {(ktap-8)*lsb + side*4*lsb}
Bp inp 0 v = v(top) - {ktap}*{ri} + v(vin)/2
Bn inn 0 v = v(top) - (16-{ktap})*{ri} - v(vin)/2
Xdut out outn inp inn vb vbef vcc vee gobi_cs_1
Xl1 vcc out le vee npn13G2 Nx=1
Xl2 vcc outn le vee npn13G2 Nx=1
Il le 0 200u
Iac 0 out dc 0 ac 1
.control
set num_threads=1
set numdgt=10
op
let vout_lo = v(out)
print vout_lo
ac lin 1 1g 1g
let cout_lo = real(imag(1/v(out))/(2*pi*1e9))
let gout_lo = real(1/v(out))
print cout_lo
print gout_lo
alterparam side = 1
reset
op
let vout_hi = v(out)
print vout_hi
ac lin 1 1g 1g
let cout_hi = real(imag(1/v(out))/(2*pi*1e9))
let gout_hi = real(1/v(out))
print cout_hi
print gout_hi
.endc
.end
