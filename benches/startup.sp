* Soalume start-up testbench: 10 us supply ramp with PD held low
.include benches/lib/fixture.sp
.include spice/soalume_top.sp
.include benches/lib/pacer.sp

.param imean=1u
.param code=7
* The supply ramps from 0 V in tramp with PD low. The brown-out detector holds the wake latch until about
* 1.4 V (1.51 V at ss_cold, 1.29 V at ff_hot), so with a 10 us ramp BGOOD comes by about 13.5 us at ss_cold.
* The light is constant, so the 4.5 us after it show any wrong bit or late edge. The step may grow to
* tramp/500 outside the count, where nothing in the macro moves faster than the ramp and the mirrors.
.param tramp=10u
.param tstop={tramp+8u}

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 0.5
xpd pd pin_drive level=0
xtrim trim0 trim1 trim2 trim3 trim_drive code={code}
xreference vdd iref iref_source iref=1u

xdiodes in0 in1 in2 in3 in4 in5 in6 in7 0 diodes
vsense0 in0 light0 0
ilight0 light0 0 {0.8*imean}
vsense1 in1 light1 0
ilight1 light1 0 {1.2*imean}
vsense2 in2 light2 0
ilight2 light2 0 {1.2*imean}
vsense3 in3 light3 0
ilight3 light3 0 {0.8*imean}
vsense4 in4 light4 0
ilight4 light4 0 {1.2*imean}
vsense5 in5 light5 0
ilight5 light5 0 {0.8*imean}
vsense6 in6 light6 0
ilight6 light6 0 {0.8*imean}
vsense7 in7 light7 0
ilight7 light7 0 {1.2*imean}

xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref pd trim0 trim1 trim2 trim3
+ out0 out1 out2 out3 out4 out5 out6 out7 bgood soalume_top
* the pin loads run from their own supply, so that the macro's current is measured alone
vloads loadsupply 0 {vdd}
xloads out0 out1 out2 out3 out4 out5 out6 out7 bgood loadsupply 0 loads

* The pacer follows osc_en only while it is a valid high above 1 V. Below that the sequencer is held in
* reset, and the leakage levels of osc_en kept the pacer half on through the whole ramp.
bpace pace_en 0 v = v(xdut.osc_en) > 0.5*v(vdd) && v(vdd) > 1.0 ? {vdd} : 0
xpacer pace_en xdut.xanalog.xtimer.n1 step_pacer

.options method=gear klu bypass=1
.tran 2n {tstop} 0 {tramp/500}

.control
save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(bgood) v(pd)
+ v(vdd) v(xdut.bias_ok) v(xdut.osc_en)
run
wrdata startup.dat i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(bgood) v(pd)
wrdata supply.dat v(vdd) v(xdut.bias_ok) v(xdut.osc_en) v(bgood)
.endc
.end
