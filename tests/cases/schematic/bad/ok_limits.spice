* ok_limits: every size at its limit, read without error
.subckt ok_limits C B E VEE A
XQ1 C B E VEE npn13G2 Nx=1
XQ10 C B E VEE npn13G2 Nx=10
XQLE C B E VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRP A B VEE rppd w=0.5u l=0.5u b=0
XRS A B VEE rsil w=0.5u l=0.5u
XRH A B VEE rhigh w=0.5u l=0.96u b=100
XPT VEE VEE ptap1 w=0.78u l=0.78u
XNT C C ntap1 w=0.78u l=0.78u
.ends ok_limits
