* second simulation of gobi_msr_1's clock-to-Q (tests/test_ff_bench.py), apart from latch_control.inc
* D is low for the first rising edge and high 300 ps before the second, as in the bench's
* hold test; its own bias, load and sources
Vcc vcc 0 {vdd}
Iref vcc vb 250u
Xref vb vb vbef vcc 0 gobi_tail_1
Vbef vbef 0 0
Xl1 vcc q le 0 npn13G2 Nx=1
Xl2 vcc qn le 0 npn13G2 Nx=1
Il le 0 250u
Vck ck 0 pwl(0 {vdd - 0.85} 0.5n {vdd - 0.85} 0.51n {vdd - 1.1} 1n {vdd - 1.1} 1.01n {vdd - 0.85}
+ 1.5n {vdd - 0.85} 1.51n {vdd - 1.1} 2n {vdd - 1.1} 2.01n {vdd - 0.85})
Vckn ckn 0 pwl(0 {vdd - 1.1} 0.5n {vdd - 1.1} 0.51n {vdd - 0.85} 1n {vdd - 0.85} 1.01n {vdd - 1.1}
+ 1.5n {vdd - 1.1} 1.51n {vdd - 0.85} 2n {vdd - 0.85} 2.01n {vdd - 1.1})
Vd d 0 pwl(0 {vdd - 0.2} 1.7n {vdd - 0.2} 1.71n {vdd - 0.03})
Vdn dn 0 pwl(0 {vdd - 0.03} 1.7n {vdd - 0.03} 1.71n {vdd - 0.2})
Xdut q qn d dn ck ckn vb vbef vcc 0 gobi_msr_1
.control
set num_threads=1
tran 0.2p 2.5n 0 1p
write second.raw
.endc
.end
