CTAT generator alone against temperature and feed

* feed at the regulated output, and at the lowest feed it must work from
Vfeed vout 0 1.2
Xgen vout 0 vctat ctat_gen
Vlow low 0 1.12
Xlow low 0 vlow ctat_gen

.control
set num_threads=1
dc temp -40 105 5
let current_ua = -i(Vfeed)*1e6
let slope_mv_per_k = 1e3*(v(vctat)[29] - v(vctat)[0])/145
let vctat_27c = v(vctat)[13] + 0.4*(v(vctat)[14] - v(vctat)[13])
let vctat_cold = v(vctat)[0]
let vctat_hot = v(vctat)[29]
let vlow_cold = v(vlow)[0]
let vlow_hot = v(vlow)[29]
let current_max_ua = vecmax(current_ua)
let current_27c_ua = current_ua[13] + 0.4*(current_ua[14] - current_ua[13])
let vgs_27c = v(xgen.vgs)[13] + 0.4*(v(xgen.vgs)[14] - v(xgen.vgs)[13])
let line_mv_per_v = 1e3*(v(vctat)[13] - v(vlow)[13])/0.08
echo "vctat_27c = $&vctat_27c"
echo "vctat_cold = $&vctat_cold"
echo "vctat_hot = $&vctat_hot"
echo "vlow_cold = $&vlow_cold"
echo "vlow_hot = $&vlow_hot"
echo "slope_mv_per_k = $&slope_mv_per_k"
echo "current_max_ua = $&current_max_ua"
echo "current_27c_ua = $&current_27c_ua"
echo "vgs_27c = $&vgs_27c"
echo "line_mv_per_v = $&line_mv_per_v"
.endc
.end
