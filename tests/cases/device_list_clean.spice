* Listed devices, a wire load and an own subcircuit

.SUBCKT Divider top vss mid
XR1 top mid vss RPPD w = 1e-6 l = 20e-6 m=1 b=0 ; upper unit
XR2 mid vss vss rhigh w=1e-6 l=20e-6 m=1 b=0 $ lower unit
.ENDS

.subckt cell vdd vss out
.param width=2u
XMP out g vdd vdd SG13_HV_PMOS w={width} l=0.5u ng=1 m=1
XMN out g vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XC1 out vss Cap_Cmim w=10e-6 l=10e-6 m=1
XDIV vdd vss g divider
XCW out vss cparasitic c=20f
.ends
