* Soalume decision delay: channel 3 steps from 0.8 to 1.2 times a 1 uA mean and back
.include benches/lib/fixture.sp
.include spice/soalume_top.sp
.include benches/lib/pacer.sp

.param imean=1u
.param code=7

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vpd pdsource 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pdsource pd 1k
xtrim trim0 trim1 trim2 trim3 trim_drive code={code}
xreference vdd iref iref_source iref=1u

xdiodes in0 in1 in2 in3 in4 in5 in6 in7 0 diodes
vsense0 in0 light0 0
vsense1 in1 light1 0
vsense2 in2 light2 0
vsense3 in3 light3 0
vsense4 in4 light4 0
vsense5 in5 light5 0
vsense6 in6 light6 0
vsense7 in7 light7 0
ilight0 light0 0 {imean}
ilight1 light1 0 {imean}
ilight2 light2 0 {imean}
ilight3 light3 0 pwl(0 {0.8*imean} 7u {0.8*imean} 7.01u {1.2*imean} 10u {1.2*imean} 10.01u {0.8*imean})
ilight4 light4 0 {imean}
ilight5 light5 0 {imean}
ilight6 light6 0 {imean}
ilight7 light7 0 {imean}

xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref pd trim0 trim1 trim2 trim3
+ out0 out1 out2 out3 out4 out5 out6 out7 bgood soalume_top
* the pin loads run from their own supply, so that the macro's current is measured alone
vloads loadsupply 0 {vdd}
xloads out0 out1 out2 out3 out4 out5 out6 out7 bgood loadsupply 0 loads

xpacer xdut.osc_en step_pacer

.options method=gear
.tran 2n 13u 0 20n

.control
save i(vsense3) v(out3)
run
wrdata delay.dat i(vsense3) v(out3)
.endc
.end
