* second review, case 1: an EF sink on the tails' VB line at 2.625 V
* EF: npn13G2 Nx=1 with its base at VCC (output high, the sink's worst VCE);
* sink: gobi_tail_1 (the schematic) on VB from a 250 uA reference into a diode-connected
* gobi_tail_1, i.e. the same VB line as every tail. Prints the sink's VCE.
.include ../../../cells/gobi_tail_1/gobi_tail_1.spice
Vcc vcc 0 2.625
Iref vcc vb 250u
.nodeset v(vb)=0.95
Xref vb vb 0 vcc 0 gobi_tail_1
Xef vcc vcc y 0 npn13G2 Nx=1
Xsink y vb 0 vcc 0 gobi_tail_1
.control
set num_threads=1
op
let sink_vce = v(y) - v(xsink.e1)
let sink_drop = v(xsink.e1)
print sink_vce sink_drop
.endc
.end
