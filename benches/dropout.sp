dropout at 5 mA, one supply a run

.include fixture.spice
.option method=gear reltol=1e-4

* supply and VCO load
.param supply=3.3
Vsupply supply 0 {supply}
* The VCO's current falls away below 0.3 V, so that a solve which lands with the
* pass device off can't pull VOUT far below ground.
Bload vout 0 i=5m*min(max(v(vout)/0.3,0),1)

.control
set num_threads=1
op
let vout_at = v(vout)
let iptat_at = @n.xdut.xcore.xptat.xmno1.nsg13_hv_nmos[ids]

* saturation margin of each half of the input pair
let sense_margin_mv = 1000*(abs(@n.xdut.xcore.xamp.xm1a.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xamp.xm1a.nsg13_hv_pmos[vdss]))
let ctat_margin_mv = 1000*(abs(@n.xdut.xcore.xamp.xm2a.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xamp.xm2a.nsg13_hv_pmos[vdss]))
print vout_at iptat_at sense_margin_mv ctat_margin_mv

* saturation margin of the amplifier's other branches
let tail_margin_mv = 1000*(abs(@n.xdut.xcore.xamp.xmt.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xamp.xmt.nsg13_hv_pmos[vdss]))
let pulldown_margin_mv = 1000*(abs(@n.xdut.xcore.xamp.xmn1o.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xamp.xmn1o.nsg13_hv_nmos[vdss]))
let pullup_margin_mv = 1000*(abs(@n.xdut.xcore.xamp.xmp1o.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xamp.xmp1o.nsg13_hv_pmos[vdss]))
let mirror_margin_mv = 1000*(abs(@n.xdut.xcore.xamp.xmn2o.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xamp.xmn2o.nsg13_hv_nmos[vdss]))
let pass_margin_mv = 1000*(abs(@n.xdut.xcore.xpass.xmp0.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xpass.xmp0.nsg13_hv_pmos[vdss]))
print tail_margin_mv pulldown_margin_mv pullup_margin_mv mirror_margin_mv pass_margin_mv

* start-up and hold-off devices, each must be off here
let pullup_hold_na = 1e9*abs(@n.xdut.xcore.xamp.xmpu.nsg13_hv_pmos[ids])
let dropout_clamp_na = 1e9*abs(@n.xdut.xcore.xamp.xmas.nsg13_hv_pmos[ids])
let loop_start_na = 1e9*abs(@n.xdut.xcore.xamp.xmsp0.nsg13_hv_nmos[ids])
let soft_start_na = 1e9*abs(@n.xdut.xcore.xamp.xm2s.nsg13_hv_pmos[ids])
let soft_start_margin_mv = 1000*(v(xdut.xcore.xamp.ss) - v(xdut.xcore.vctat))
print pullup_hold_na dropout_clamp_na loop_start_na soft_start_na soft_start_margin_mv
.endc
.end
