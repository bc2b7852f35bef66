* gobi_slice.raw test: an ideal RC low-pass, tau = 1 kOhm x 1 pF = 1 ns, f3dB = 1/(2 pi tau) = 159.155 MHz
* op, tran and ac of one run, each written to one binary and one ASCII raw file.
* op: v(out) = 0.5 V (the dc value). tran: the input steps 0 -> 1 V at t = 0 (pwl), so
* v(out) = 1 - exp(-t/tau), 0.632 V at 1 ns. ac: v(out) = 1/(1 + j f/f3dB), 0.5 - 0.5j at f3dB.
vin in 0 dc 0.5 ac 1 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
op
tran 10p 5n
ac lin 3 1meg 159.15494meg
write rc.raw op1.all
set appendwrite
write rc.raw tran1.all
write rc.raw ac1.all
unset appendwrite
set filetype=ascii
write rc_ascii.raw op1.all
set appendwrite
write rc_ascii.raw tran1.all
write rc_ascii.raw ac1.all
.endc
.end
