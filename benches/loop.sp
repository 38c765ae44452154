loop gain by double injection at the feedback input

.include pins.spice

* The IP with vout and fb apart, and the probe between them. Both sources are
* zero at DC, and inject in AC only, the current into fb.
Xdut vdd dvdd 0 vout fb trim_3 trim_2 trim_1 trim_0 rst_n cuneo_rail_open
Vloop vout fb dc 0 ac 0
Iloop 0 fb dc 0 ac 0
.option method=gear reltol=1e-4

* supply and VCO load
.param iload=0 cext=0
Vsupply supply 0 {vdd}
Vcurrent current 0 {iload}
* VCO load through an ammeter. Its current falls away below 0.3 V, so that a
* solve which lands with the pass device off can't pull VOUT far below ground.
Vload vout load 0
Bload load 0 i=v(current)*min(max(v(load)/0.3,0),1)
Cext vout 0 {cext}

.control
set num_threads=1
* operating point, which must regulate with the whole load
op
let op_vout = v(vout)
let op_iload = i(vload)
let op_iset = v(current)
print op_vout op_iload op_iset
set wr_singlescale
set wr_vecnames

* without and with the largest external capacitance
foreach capacitance 1f 100p
  alterparam cext=$capacitance
  reset
  alter @vloop[acmag] = 1
  alter @iloop[acmag] = 0
  ac dec 40 10m 1g
  wrdata loop_{$capacitance}_voltage.txt v(vout) v(fb)
  alter @vloop[acmag] = 0
  alter @iloop[acmag] = 1
  ac dec 40 10m 1g
  wrdata loop_{$capacitance}_current.txt i(vloop)
end
.endc
.end
