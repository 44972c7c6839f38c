* core_delay: decision delay, 20 % contrast patterns and power-down
.param code=7 imean=1u dvbnc=0
.param hi={1.2*imean} lo={0.8*imean} m={imean}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

*** stand-in bias, to be replaced by soalume_bias
* The B sources follow the power-down levels of the bias block.
vdd vdd 0 {vdd}
ivbn vdd vbnd 1u
bvbn vbn 0 v={v(vbnd)*(1-v(pda)/vdd)}
xbn vbnd vbnd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivbp vbpd 0 1u
bvbp vbp 0 v={vdd-(vdd-v(vbpd))*(1-v(pda)/vdd)}
xbp vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
bvbpc vbpc 0 v={vdd-0.9*(1-v(pda)/vdd)}
* VBNC tracks two stacked diodes, the level that the core wants
ivbnc vdd vbncd 1u
xnc1 vbncd vbncd vbncm 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc2 vbncm vbncm 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
bvbnc vbnc 0 v={(v(vbncd)+dvbnc)*(1-v(pda)/vdd)}
vpda pda 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 240u 0 240.01u {vdd})
vpdb pdb 0 pwl(0 0 5u 0 5.01u {vdd} 240u {vdd} 240.01u 0)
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

*** channel 0 steps at 40 us and 80 us, then 1, 4 and 7 channels high from 120 us
i0 in0 0 pwl(0 {lo} 40u {lo} 40.01u {hi} 80u {hi} 80.01u {lo} 120u {lo} 120.01u {lo} 160u {lo} 160.01u {hi} 200u {hi} 200.01u {hi})
i1 in1 0 pwl(0 {m} 120u {m} 120.01u {lo} 160u {lo} 160.01u {lo} 200u {lo} 200.01u {hi})
i2 in2 0 pwl(0 {m} 120u {m} 120.01u {lo} 160u {lo} 160.01u {hi} 200u {hi} 200.01u {hi})
i3 in3 0 pwl(0 {m} 120u {m} 120.01u {hi} 160u {hi} 160.01u {lo} 200u {lo} 200.01u {hi})
i4 in4 0 pwl(0 {m} 120u {m} 120.01u {lo} 160u {lo} 160.01u {lo} 200u {lo} 200.01u {lo})
i5 in5 0 pwl(0 {m} 120u {m} 120.01u {lo} 160u {lo} 160.01u {hi} 200u {hi} 200.01u {hi})
i6 in6 0 pwl(0 {m} 120u {m} 120.01u {lo} 160u {lo} 160.01u {lo} 200u {lo} 200.01u {hi})
i7 in7 0 pwl(0 {m} 120u {m} 120.01u {lo} 160u {lo} 160.01u {hi} 200u {hi} 200.01u {hi})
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
xthreshold0 vdd 0 c0 mt0 vbnc href h0 soalume_threshold
xthreshold1 vdd 0 c1 mt1 vbnc href h1 soalume_threshold
xthreshold2 vdd 0 c2 mt2 vbnc href h2 soalume_threshold
xthreshold3 vdd 0 c3 mt3 vbnc href h3 soalume_threshold
xthreshold4 vdd 0 c4 mt4 vbnc href h4 soalume_threshold
xthreshold5 vdd 0 c5 mt5 vbnc href h5 soalume_threshold
xthreshold6 vdd 0 c6 mt6 vbnc href h6 soalume_threshold
xthreshold7 vdd 0 c7 mt7 vbnc href h7 soalume_threshold
* timer input stand-in
vtmr tmr 0 0.9
xk0 vdd 0 c0 h0 out0 vbn vbp pda pdb soalume_compare
xk1 vdd 0 c1 h1 out1 vbn vbp pda pdb soalume_compare
xk2 vdd 0 c2 h2 out2 vbn vbp pda pdb soalume_compare
xk3 vdd 0 c3 h3 out3 vbn vbp pda pdb soalume_compare
xk4 vdd 0 c4 h4 out4 vbn vbp pda pdb soalume_compare
xk5 vdd 0 c5 h5 out5 vbn vbp pda pdb soalume_compare
xk6 vdd 0 c6 h6 out6 vbn vbp pda pdb soalume_compare
xk7 vdd 0 c7 h7 out7 vbn vbp pda pdb soalume_compare
xl0 out0 0 0 vdd vdd y0 sky130_fd_sc_hd__inv_1
xl1 out1 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_1
xl2 out2 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_1
xl3 out3 0 0 vdd vdd y3 sky130_fd_sc_hd__inv_1
xl4 out4 0 0 vdd vdd y4 sky130_fd_sc_hd__inv_1
xl5 out5 0 0 vdd vdd y5 sky130_fd_sc_hd__inv_1
xl6 out6 0 0 vdd vdd y6 sky130_fd_sc_hd__inv_1
xl7 out7 0 0 vdd vdd y7 sky130_fd_sc_hd__inv_1

.tran 20n 260u 0 50n
.save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(sum) v(c0) v(vdd)

.control
set noaskquit
run
let half = v(vdd)[0] / 2
meas tran tr when v(out0)=$&half rise=1 td=40u
meas tran tf when v(out0)=$&half fall=1 td=80u
let delay_rise_us = (tr - 40u) * 1e6
let delay_fall_us = (tf - 80u) * 1e6
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"

* wake-up at 5 us, channel 0 below the mean and the others above
let wake_errors = 0
meas tran val find v(out0) at=38u
if val > half
  let wake_errors = wake_errors + 1
end
foreach k 1 2 3 4 5 6 7
  meas tran val find v(out$k) at=38u
  if val < half
    let wake_errors = wake_errors + 1
  end
end
meas tran twake when v(out1)=$&half rise=1
let wake_us = (twake - 5u) * 1e6
echo "wake_errors = $&wake_errors"
echo "wake_us = $&wake_us"

* expected bits at the end of each pattern
let errors = 0
let want = vector(8) * 0
let want[3] = 1
foreach k 0 1 2 3 4 5 6 7
  meas tran val find v(out$k) at=155u
  if (val > half) <> want[$k]
    let errors = errors + 1
  end
end
let want = vector(8) * 0
let want[0] = 1
let want[2] = 1
let want[5] = 1
let want[7] = 1
foreach k 0 1 2 3 4 5 6 7
  meas tran val find v(out$k) at=195u
  if (val > half) <> want[$k]
    let errors = errors + 1
  end
end
let want = vector(8) * 0 + 1
let want[4] = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran val find v(out$k) at=235u
  if (val > half) <> want[$k]
    let errors = errors + 1
  end
end
echo "errors = $&errors"

* power-down, every output low and SUM at VSS
let pd_errors = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran val find v(out$k) at=258u
  if val > 0.1
    let pd_errors = pd_errors + 1
  end
end
meas tran vsum_pd find v(sum) at=258u
meas tran vc_pd find v(c0) at=258u
echo "pd_errors = $&pd_errors"
echo "sum_pd_v = $&vsum_pd"
echo "c_pd_v = $&vc_pd"
.endc
.end
