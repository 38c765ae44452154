Core at tap 8 with part of R3 as a triode hv NMOS driven from the output

* variant
* R3 = R3S1 + (R3S2 || MT) + R3P, with the gate of MT at 3/4 of the output;
* R3S2 keeps the source running while the output is still low
.subckt ptat_tracking vdd vss iptat ib_amp gtrk
XMPM1 p1s vp vdd vdd sg13_hv_pmos w=40u l=4u ng=4 m=1
XMPC1 vgc vp p1s vdd sg13_hv_pmos w=200u l=0.5u ng=10 m=1
XMPM2 p2s vp vdd vdd sg13_hv_pmos w=40u l=4u ng=4 m=1
XMPC2 vp vp p2s vdd sg13_hv_pmos w=200u l=0.5u ng=10 m=1
XRB1 vgc rb1 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRB2 rb1 rb2 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRB3 rb2 rb3 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRB4 rb3 rb4 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRB5 rb4 rb5 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRB6 rb5 rb6 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRB7 rb6 rb7 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRB8 rb7 rb8 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRB9 rb8 rb9 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRB10 rb9 rb10 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRB11 rb10 rb11 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRB12 rb11 vg vss rppd w=1e-6 l=20e-6 m=1 b=0
XCC vgc vg cap_cmim w=36e-6 l=36e-6 m=1
XMNC1 vg vgc n1s vss sg13_hv_nmos w=200u l=0.5u ng=10 m=1
XMNU0 n1s vg s1 vss sg13_hv_nmos w=400u l=4u ng=20 m=1
XMNC2 vp vgc n2s vss sg13_hv_nmos w=200u l=0.5u ng=10 m=1
XMNU1 n2s vg s2 vss sg13_hv_nmos w=400u l=4u ng=20 m=1
XMNU2 n2s vg s2 vss sg13_hv_nmos w=400u l=4u ng=20 m=1
XMNU3 n2s vg s2 vss sg13_hv_nmos w=400u l=4u ng=20 m=1
XMNU4 n2s vg s2 vss sg13_hv_nmos w=400u l=4u ng=20 m=1
XMNU5 n2s vg s2 vss sg13_hv_nmos w=400u l=4u ng=20 m=1
XMNU6 n2s vg s2 vss sg13_hv_nmos w=400u l=4u ng=20 m=1
XMNU7 n2s vg s2 vss sg13_hv_nmos w=400u l=4u ng=20 m=1
XMNU8 n2s vg s2 vss sg13_hv_nmos w=400u l=4u ng=20 m=1
XRD1 s1 d1 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRD2 d1 vss vss rppd w=1e-6 l=20e-6 m=1 b=0
XR3S1 s2 r3m vss rppd w=1e-6 l=20e-6 m=1 b=0
XR3S2 r3m r3p vss rppd w=1e-6 l=40e-6 m=1 b=0
XMT r3m gtrk r3p vss sg13_hv_nmos w=12e-6 l=4e-6 ng=1 m=1
XR3P1 r3p s2d vss rppd w=1e-6 l=20e-6 m=1 b=0
XR3P2 r3p s2d vss rppd w=1e-6 l=20e-6 m=1 b=0
XR3P3 r3p s2d vss rppd w=1e-6 l=20e-6 m=1 b=0
XR3P4 r3p s2d vss rppd w=1e-6 l=20e-6 m=1 b=0
XRD3 s2d d2 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRD4 d2 vss vss rppd w=1e-6 l=20e-6 m=1 b=0
XMNO1 iptat vg so1 vss sg13_hv_nmos w=400u l=4u ng=20 m=1
XRD5 so1 d3 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRD6 d3 vss vss rppd w=1e-6 l=20e-6 m=1 b=0
XMNC3 ib_amp vgc no2 vss sg13_hv_nmos w=200u l=0.5u ng=10 m=1
XMNO2 no2 vg so2 vss sg13_hv_nmos w=400u l=4u ng=20 m=1
XRD7 so2 d4 vss rppd w=1e-6 l=20e-6 m=1 b=0
XRD8 d4 vss vss rppd w=1e-6 l=20e-6 m=1 b=0
XMPS vgc kick vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
XMPR kick vp vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
XCS kick vss cap_cmim w=14e-6 l=14e-6 m=1
XMPX sdet vss vdd vdd sg13_hv_pmos w=0.3u l=100u ng=1 m=1
XMNX sdet vg vss vss sg13_hv_nmos w=40u l=4u ng=2 m=1
XMNK kick sdet vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends

* supply ramp and pad, as in the core bench
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 0.5
Cpad vdd 0 10p

* core from its blocks, with IPTAT read at the force tap
Xptat vdd 0 iptat ibias gdiv ptat_tracking
XRG1 vout gdiv 0 rhigh w=1e-6 l=150e-6 m=1 b=0
XRG2 gdiv 0 0 rhigh w=1e-6 l=450e-6 m=1 b=0
Vforce force iptat 0
Xctat vout 0 vctat ctat_gen
Xamp vdd 0 sense vctat gate ibias vout error_amp
Xpass vdd gate vout pass_device
Xladder vout 0 sense force 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 trim_ladder

* output capacitor and the VCO's current
Cout vout 0 200p
Bload vout 0 i=5m*min(max(v(vout)/0.3,0),1)

.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(vout) v(vctat) i(Vforce)

* settle at the corner's temperature
tran 50n 150u
meas tran vout avg v(vout) from=140u to=150u
meas tran vctat avg v(vctat) from=140u to=150u
meas tran iforce avg i(Vforce) from=140u to=150u
let iptat_ua = iforce*1e6
echo "iptat_ua = $&iptat_ua"

* repeat over the range at the corner's process
option temp=-40
tran 50n 150u
meas tran vhere avg v(vout) from=140u to=150u
set vout_cold = "$&vhere"
echo "vout_cold = $&vhere"

option temp=0
tran 50n 150u
meas tran vhere avg v(vout) from=140u to=150u
set vout_0c = "$&vhere"
echo "vout_0c = $&vhere"

option temp=27
tran 50n 150u
meas tran vhere avg v(vout) from=140u to=150u
set vout_room = "$&vhere"
echo "vout_room = $&vhere"

option temp=65
tran 50n 150u
meas tran vhere avg v(vout) from=140u to=150u
set vout_65c = "$&vhere"
echo "vout_65c = $&vhere"

option temp=105
tran 50n 150u
meas tran vhere avg v(vout) from=140u to=150u
set vout_hot = "$&vhere"
echo "vout_hot = $&vhere"

* box method and end-to-end slope over the five points
let vouts = vector(5)
let vouts[0] = $vout_cold
let vouts[1] = $vout_0c
let vouts[2] = $vout_room
let vouts[3] = $vout_65c
let vouts[4] = $vout_hot
let spread_mv = 1e3*(vecmax(vouts) - vecmin(vouts))
let tc_ppm = 1e6*(vecmax(vouts) - vecmin(vouts))/(mean(vouts)*145)
let slope_uv_per_k = 1e6*(vouts[4] - vouts[0])/145
echo "spread_mv = $&spread_mv"
echo "tc_ppm = $&tc_ppm"
echo "slope_uv_per_k = $&slope_uv_per_k"
.endc
.end
