output noise at 5 mA, 10 Hz to 100 kHz

.include fixture.spice
.option method=gear reltol=1e-4

* supply and VCO load
Vsupply supply 0 dc {vdd} ac 0
Vcurrent current 0 5m
* VCO load through an ammeter. Its current falls away below 0.3 V, so that a
* solve which lands with the pass device off can't pull VOUT far below ground.
Vload vout load 0
Bload load 0 i=v(current)*min(max(v(load)/0.3,0),1)

.control
set num_threads=1
* operating point, which must regulate with the whole load
op
let op_vout = v(vout)
let op_iload = i(vload)
let op_iset = v(current)
print op_vout op_iload op_iset
noise v(vout) vsupply dec 20 10 100k 1
setplot noise2
let vn_uvrms = 1e6*onoise_total
print vn_uvrms
print all > noise_contributions.txt
.endc
.end
