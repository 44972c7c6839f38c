* core_unit: VGS and gm/I of the chosen unit against the W=4 L=16 unit
vdd vdd 0 {vdd}
vs 0 s 0
id s g 1u
xa1 g g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 g g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3 g g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4 g g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa5 g g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa6 g g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
fb 0 h vs 1
xb h h 0 0 sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
.dc id 0.05u 5.05u 0.05u

.control
set noaskquit
run
let i = i(vs)
let gmi_unit = deriv(ln(i)) / deriv(v(g))
let gmi_long = deriv(ln(i)) / deriv(v(h))
meas dc unit_vgs_100n find v(g) at=0.1u
meas dc unit_vgs_1u find v(g) at=1u
meas dc unit_vgs_5u find v(g) at=5u
meas dc unit_gm_over_i find gmi_unit at=1u
meas dc long_vgs_5u find v(h) at=5u
meas dc long_gm_over_i find gmi_long at=1u
.endc
.end
