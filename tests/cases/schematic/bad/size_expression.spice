* size_expression: a width written as an expression
.subckt size_expression A B VEE
XR1 A B VEE rsil w={2*wu} l=1u ; error here
.ends size_expression
