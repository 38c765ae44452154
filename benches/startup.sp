start-up from a 10 us supply ramp, then a dip to 1.0 V

.include fixture.spice
.option method=gear reltol=1e-4

* The dc value is the supply that the expected operating point is solved at. The
* transient starts from the pwl's 0 V, so the circuit must start by itself.
* Cases 0 and 1 run at no load, 2 and 3 at 5 mA, each without and with 100 pF,
* with RST_N held low (in the power-up seed too), so the code is 8 whatever TRIM is.
* Cases 4 and 5 strap TRIM to codes 15 and 0 with RST_N high, at no load, where
* the dip recovery of those codes overshoots most. Case 4 runs without and case 5
* with 100 pF, because the capacitance moves their figures by less than 0.3 % and
* 0.5 us at every corner.
.param case=0
.param strapped={floor(case/4)} odd={case - 2*floor(case/2)}
.param reset_level={strapped} code={8 + strapped*(7 - 15*odd)}
.param cext={1e-15 + odd*100e-12} iload={(floor(case/2) - 2*strapped)*5m}
Vsupply supply 0 dc {vdd} pwl(0 0 5u 0 15u {vdd} 130u {vdd} 140u 1.0 160u 1.0 170u {vdd} 290u {vdd})
Vcurrent current 0 {iload}
* VCO load through an ammeter, its current falling away below 0.3 V
Vload vout load 0
Bload load 0 i=v(current)*min(max(v(load)/0.3,0),1)
Cext vout 0 {cext}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* expected output from the seeded operating point at this case's load, which
* must regulate with the whole load
op
let op_vout = v(vout)
let op_iload = i(vload)
let op_iset = v(current)
print op_vout op_iload op_iset
let expected = v(vout)
print expected
echo "$&expected" > startup_expected.txt
save v(vout) v(vdd)
tran 100n 290u
wrdata startup.txt v(vout) v(vdd)
.endc
.end
