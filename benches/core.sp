rail_core alone after a power-up, tap 8, 200 pF and 5 mA

* supply through its source resistance, with its pad
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 0.5
Cpad vdd 0 10p

* tap 8 selected, its switches' gates on the supply; vout and fb strapped
Xcore vdd 0 vout vout 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 rail_core

* output capacitor and the VCO's current, falling away below 0.3 V
Cout vout 0 200p
Bload vout 0 i=5m*min(max(v(vout)/0.3,0),1)

.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(vout)
tran 50n 150u
meas tran vout avg v(vout) from=140u to=150u
print vout
.endc
.end
