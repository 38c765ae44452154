* CTAT generator with a bipolar emitter

.subckt ctat_emitter vout vss vctat
XRF1 vout f1 vss rppd w=1e-6 l=80e-6 m=1 b=0
XQ1 vss vss f1 pnpMPA a=2e-12 p=6e-6
XRV1 f1 vctat vss rhigh w=1e-6 l=60e-6 m=1 b=0
XRV2 vctat vss vss rhigh w=1e-6 l=60e-6 m=1 b=0
XQ2 vss f1 vss vss npn13G2 Nx=1
XD1 vss vctat dantenna w=780e-9 l=780e-9
XMD f1 f1 vss vss sg13_hv_nmos w=20u l=4u ng=2 m=1
XCF vctat vss cap_cmim w=10e-6 l=10e-6 m=1
.ends
