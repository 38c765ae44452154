load step 0.5 to 5 mA and back, 2 us edges

.include fixture.spice
.option method=gear reltol=1e-4

* supply and the VCO, whose own decoupling is cext
.param cext=0
Vsupply supply 0 {vdd}
Vcurrent current 0 pwl(0 0.5m 20u 0.5m 22u 5m 62u 5m 64u 0.5m 110u 0.5m)
* VCO load through an ammeter. Its current falls away below 0.3 V, so that a
* solve which lands with the pass device off can't pull VOUT far below ground.
Vload vout load 0
Bload load 0 i=v(current)*min(max(v(load)/0.3,0),1)
Cext vout 0 {cext}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* operating point, which must regulate with the whole load
op
let op_vout = v(vout)
let op_iload = i(vload)
let op_iset = v(current)
print op_vout op_iload op_iset
save v(vout)

* run without and with the largest external capacitance
alterparam cext=1f
reset
tran 50n 110u
wrdata load_step_0.txt v(vout)
alterparam cext=100p
reset
tran 50n 110u
wrdata load_step_1.txt v(vout)
.endc
.end
