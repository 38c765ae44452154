quiescent current without load, from a transient

.include fixture.spice
.option method=gear reltol=1e-4

* supply, and the VCO load set to zero
Vsupply supply 0 {vdd}
Vcurrent current 0 0
Vload vout load 0
Bload load 0 i=v(current)*min(max(v(load)/0.3,0),1)

.control
set num_threads=1
* operating point, which must regulate
op
let op_vout = v(vout)
let op_iload = i(vload)
let op_iset = v(current)
print op_vout op_iload op_iset

* Take the current from a transient, because the start-up paths and latches
* settle in time and a DC solve can leave them anywhere.
save i(vsupply) i(vdvdd)
tran 50n 100u
meas tran supply_a avg i(vsupply) from=50u to=100u
meas tran logic_a avg i(vdvdd) from=50u to=100u
let iq_ua = -1e6*(supply_a + logic_a)
print iq_ua
.endc
.end
