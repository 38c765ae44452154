Core at tap 8 with a weighted difference of hv PMOS and NMOS gate voltages as VCTAT

* variant
* VCTAT = m·VSG(MP) - VGS(MN) with m = 1 + RB/RT = 2, the source follower MN
* loaded by RL; RS from the output starts it, since VCTAT is zero until
* the output passes VGS(MN)
.subckt ctat_weighted vout vss vctat
XRF vout x vss rppd w=1e-6 l=600e-6 m=1 b=0
XMP vss gx x x sg13_hv_pmos w=200u l=4u ng=10 m=1
XRT x gx vss rhigh w=1e-6 l=500e-6 m=1 b=0
XRB gx vss vss rhigh w=1e-6 l=500e-6 m=1 b=0
XMN vout x vctat vss sg13_hv_nmos w=200u l=4u ng=10 m=1
XRL vctat vss vss rhigh w=1e-6 l=210e-6 m=1 b=0
XRS vout vctat vss rhigh w=1e-6 l=1000e-6 m=1 b=0
.ends

* supply ramp and pad, as in the core bench
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 0.5
Cpad vdd 0 10p

* core from its blocks, with IPTAT read at the force tap
Xptat vdd 0 iptat ibias ptat_source
Vforce force iptat 0
Xctat vout 0 vctat ctat_weighted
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
