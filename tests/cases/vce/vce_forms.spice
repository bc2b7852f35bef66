* gobi-slice test netlist for gobi_slice.vce's netlist walk (no simulation):
* a plain Q card and a kit resistor, a cell with no HBT, and a cell that
* instantiates a subckt no file defines. The X cards at the end stand for a deck's.
.subckt vce_q c b e s
q1 c b e s qnpn 2
xr1 c b rppd w=0.5e-6 l=1e-6
.ends vce_q

.subckt vce_none a b
r1 a b 1k
.ends vce_none

.subckt vce_unknown a b
xu a b gobi_not_here
.ends vce_unknown

xdq cc bb ee 0 vce_q
xdn a b vce_none
xdu a b vce_unknown
