* size_unparsable: a width that is not a SPICE number
.subckt size_unparsable A B VEE
XR1 A B VEE rsil
+ w=1x ; error here
+ l=1u
.ends size_unparsable
