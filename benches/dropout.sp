dropout at 5 mA, one supply a run

.include fixture.spice
.option method=gear reltol=1e-4

* supply and VCO load
.param supply=3.3
Vsupply supply 0 {supply}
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
let vout_at = v(vout)
print vout_at
.endc
.end
