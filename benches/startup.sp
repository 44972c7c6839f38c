* Soalume start-up testbench: 10 us supply ramp with PD held low
.include benches/lib/fixture.sp
.include spice/soalume_top.sp
.include benches/lib/pacer.sp

.param imean=1u
.param code=7

vsupply supply 0 pwl(0 0 10u {vdd})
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

xpacer xdut.osc_en step_pacer

.options method=gear
.tran 2n 18u 0 20n

.control
save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(bgood) v(pd)
run
wrdata startup.dat i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(bgood) v(pd)
.endc
.end
