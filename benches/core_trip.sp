* core_trip: trip ratio of channel 0, hysteresis and comparator current
.param code=7 imean=1u dvbnc=0 tramp=1200u
.param centre={imean*(1+(7-code)*0.0105)} lo={0.97*centre} hi={1.03*centre}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

*** stand-in bias, to be replaced by soalume_bias
vdd vdd 0 {vdd}
ivbn vdd vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivbp vbp 0 1u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvbpc vbpc 0 {vdd-0.9}
* VBNC tracks two stacked diodes, the level that the core wants
ivbnc vdd vbncd 1u
xnc1 vbncd vbncd vbncm 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc2 vbncm vbncm 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vvbnc vbnc vbncd {dvbnc}
vpda pda 0 0
vpdb pdb 0 {vdd}
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}

*** stand-in photocurrent copies, a cascoded two-output lvt mirror a channel
.subckt copies VDD VBPC IN C1 C2
xd IN IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo1 A1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo2 A2 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1 C1 VBPC A1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc2 C2 VBPC A2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

vs0 in0 x0 0
i0 x0 0 pwl(0 {lo} 20u {lo} {20u+tramp} {hi} {40u+tramp} {hi} {40u+2*tramp} {lo})
i1 in1 0 {imean}
i2 in2 0 {imean}
i3 in3 0 {imean}
i4 in4 0 {imean}
i5 in5 0 {imean}
i6 in6 0 {imean}
i7 in7 0 {imean}
xs0 vdd vbpc in0 c0 sum copies
xs1 vdd vbpc in1 c1 sum copies
xs2 vdd vbpc in2 c2 sum copies
xs3 vdd vbpc in3 c3 sum copies
xs4 vdd vbpc in4 c4 sum copies
xs5 vdd vbpc in5 c5 sum copies
xs6 vdd vbpc in6 c6 sum copies
xs7 vdd vbpc in7 c7 sum copies

*** core and comparators
xcore vdd 0 sum mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 href tmr vbnc trim0 trim1 trim2 trim3 pda soalume_core
xthreshold0 vdd 0 t0 mt0 vbnc href h0 soalume_threshold
xthreshold1 vdd 0 t1 mt1 vbnc href h1 soalume_threshold
xthreshold2 vdd 0 t2 mt2 vbnc href h2 soalume_threshold
xthreshold3 vdd 0 t3 mt3 vbnc href h3 soalume_threshold
xthreshold4 vdd 0 t4 mt4 vbnc href h4 soalume_threshold
xthreshold5 vdd 0 t5 mt5 vbnc href h5 soalume_threshold
xthreshold6 vdd 0 t6 mt6 vbnc href h6 soalume_threshold
xthreshold7 vdd 0 t7 mt7 vbnc href h7 soalume_threshold
* timer input stand-in
vtmr tmr 0 0.9
vcmp vdd vddc0 0
xk0 vddc0 0 c0 h0 out0 vbn vbp pda pdb soalume_compare
xk1 vdd 0 c1 h1 out1 vbn vbp pda pdb soalume_compare
xk2 vdd 0 c2 h2 out2 vbn vbp pda pdb soalume_compare
xk3 vdd 0 c3 h3 out3 vbn vbp pda pdb soalume_compare
xk4 vdd 0 c4 h4 out4 vbn vbp pda pdb soalume_compare
xk5 vdd 0 c5 h5 out5 vbn vbp pda pdb soalume_compare
xk6 vdd 0 c6 h6 out6 vbn vbp pda pdb soalume_compare
xk7 vdd 0 c7 h7 out7 vbn vbp pda pdb soalume_compare
vt0c t0 c0 0
vt1c t1 c1 0
vt2c t2 c2 0
vt3c t3 c3 0
vt4c t4 c4 0
vt5c t5 c5 0
vt6c t6 c6 0
vt7c t7 c7 0
xl0 out0 0 0 vdd vdd y0 sky130_fd_sc_hd__inv_1
xl1 out1 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_1
xl2 out2 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_1
xl3 out3 0 0 vdd vdd y3 sky130_fd_sc_hd__inv_1
xl4 out4 0 0 vdd vdd y4 sky130_fd_sc_hd__inv_1
xl5 out5 0 0 vdd vdd y5 sky130_fd_sc_hd__inv_1
xl6 out6 0 0 vdd vdd y6 sky130_fd_sc_hd__inv_1
xl7 out7 0 0 vdd vdd y7 sky130_fd_sc_hd__inv_1

*** slow ramps of channel 0, up and then down
.csparam imean={imean}
.csparam tramp={tramp}
.tran 0.1u {40u+2*tramp} 0 0.5u
.save v(out0) i(vs0) i(vcmp) v(c0) v(sum) v(vdd) v(vbnc)

.control
set noaskquit
run
let half = v(vdd)[0] / 2
let tback = 30u + tramp
let tend = 40u + 2 * tramp
meas tran tup when v(out0)=$&half rise=1 td=10u
meas tran tdn when v(out0)=$&half fall=1 td=$&tback
meas tran iup find i(vs0) at=$&tup
meas tran idn find i(vs0) at=$&tdn
let trip_up = iup / ((iup + 7 * imean) / 8)
let trip_down = idn / ((idn + 7 * imean) / 8)
let trip_mean = (trip_up + trip_down) / 2
let hysteresis_pct = 100 * (trip_up - trip_down)
let t1 = tup - 2u
let t2 = tup + 2u
meas tran icmp avg i(vcmp) from=$&t1 to=$&t2
meas tran icmpmax max i(vcmp) from=$&t1 to=$&t2
meas tran cmin min v(c0) from=10u to=$&tend
meas tran cmax max v(c0) from=10u to=$&tend
meas tran vsum find v(sum) at=10u
meas tran vnc find v(vbnc) at=10u
echo "trip_up = $&trip_up"
echo "trip_down = $&trip_down"
echo "trip_mean = $&trip_mean"
echo "hysteresis_pct = $&hysteresis_pct"
let cmp_avg_ua = icmp * 1e6
let cmp_peak_ua = icmpmax * 1e6
echo "cmp_avg_ua = $&cmp_avg_ua"
echo "cmp_peak_ua = $&cmp_peak_ua"
echo "c_min_v = $&cmin"
echo "c_max_v = $&cmax"
echo "sum_v = $&vsum"
echo "vbnc_v = $&vnc"
.endc
.end
