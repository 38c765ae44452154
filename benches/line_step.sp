supply steps across the range and at mid-range while regulating

.include fixture.spice
.option method=gear reltol=1e-4

* Cases 0 and 1 run at 0.1 mA, 2 and 3 at 5 mA, each without and with 100 pF.
* The supply rests at 1.6 V, steps to 3.6 V and back in 10 us, moves to 2.35 V,
* then steps to 2.85 V and back in 1 us. The dc value is the operating point.
.param case=0
.param iload={1e-4 + floor(case/2)*(5e-3 - 1e-4)} cext={1e-15 + (case - 2*floor(case/2))*100e-12}
Vsupply supply 0 dc 1.6 pwl(0 1.6 20u 1.6 30u 3.6 130u 3.6 140u 1.6 240u 1.6 250u 2.35 290u 2.35 291u 2.85 395u 2.85 396u 2.35 500u 2.35)
Vcurrent current 0 {iload}
* VCO load through an ammeter, its current falling away below 0.3 V
Vload vout load 0
Bload load 0 i=v(current)*min(max(v(load)/0.3,0),1)
Cext vout 0 {cext}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* regulated output with the full load at 1.6 V
op
let op_vout = v(vout)
let op_iload = i(vload)
let op_iset = v(current)
print op_vout op_iload op_iset
let expected = v(vout)
print expected
echo "$&expected" > line_step_expected.txt

save v(vout) v(vdd)
tran 100n 500u
wrdata line_step.txt v(vout) v(vdd)
.endc
.end
