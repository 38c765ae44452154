Core at tap 8 with the threshold-referenced CTAT generator, over temperature

* supply ramp and pad, as in the core bench
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 0.5
Cpad vdd 0 10p

* core from its blocks, with IPTAT read at the force tap
Xptat vdd 0 iptat ibias ptat_source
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
