* Models and parameters on continuation lines

.subckt ladder top vss
+ tap_0 tap_1
* the model sits on the last continuation
XR1 top tap_0 vss
+ rppd
+ w=1e-6 l=20e-6 m=1 b=0
XR2 tap_0 tap_1 vss rppd
* a comment between a line and its continuation
+ w=1e-6
+ l=20e-6
XMS tap_1 g vss vss sg13_hv_nmos w=1u
+ l=0.5u ng=1 m=1
XQ3 vss vss
+ tap_1
+ pnpMPA a=2e-12
XR3 tap_1 vss vss rhigh w=1e-6 l=20e-6 m=1 b=0
.ends ladder
