CTAT generator line sensitivity against its feed

Vfeed vout 0 1.2
Xgen vout 0 vctat ctat_gen

.control
set num_threads=1
dc Vfeed 1.0 1.25 0.01
let slope = deriv(v(vctat))
let line_1v05 = slope[5]
let line_1v12 = slope[12]
let line_1v20 = slope[20]
echo "line_1v05 = $&line_1v05"
echo "line_1v12 = $&line_1v12"
echo "line_1v20 = $&line_1v20"
.endc
.end
