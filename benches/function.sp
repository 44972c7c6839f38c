* Soalume function testbench: 1, 4 and 7 of 8 channels lit, after a wake-up from power-down
.include benches/lib/fixture.sp
.include spice/soalume_top.sp
.include benches/lib/pacer.sp

.param imean=1u
.param code=7
* time unit: stretched at low light, where every settling time grows
.param tu={1e-6*max(1, 1e-6/imean)}
* seven lit channels leave 0.2 of the mean to the dark one, so the lit ones sit 11.4 % above the mean
.param hi7={7.8/7}

* supply and logic pins
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
* PD falls at 1 us, so the run starts from its power-down operating point and wakes as the
* wake-up testbench does. BGOOD rises within the first code, which lasts until 6 tu.
vpd pdsource 0 pwl(0 {vdd} 1u {vdd} {1u+2e-9} 0)
rpd pdsource pd 1k
xtrim trim0 trim1 trim2 trim3 trim_drive code={code}
xreference vdd iref iref_source iref=1u

* photodiodes: junction and dark current, light behind a current sense
xdiodes in0 in1 in2 in3 in4 in5 in6 in7 0 diodes
vsense0 in0 light0 0
vsense1 in1 light1 0
vsense2 in2 light2 0
vsense3 in3 light3 0
vsense4 in4 light4 0
vsense5 in5 light5 0
vsense6 in6 light6 0
vsense7 in7 light7 0

* codes: the first code, then six codes of 2 tu each from 6 tu
ilight0 light0 0 pwl(0 {1.2*imean}
+ {6*tu} {1.2*imean} {6*tu+1e-8} {0.8*imean}
+ {8*tu} {0.8*imean} {8*tu+1e-8} {1.2*imean}
+ {10*tu} {1.2*imean} {10*tu+1e-8} {hi7*imean}
+ {12*tu} {hi7*imean} {12*tu+1e-8} {2.4*imean}
+ {14*tu} {2.4*imean} {14*tu+1e-8} {hi7*imean}
+ {16*tu} {hi7*imean} {16*tu+1e-8} {0.8*imean}
+ )
ilight1 light1 0 pwl(0 {0.8*imean}
+ {6*tu} {0.8*imean} {6*tu+1e-8} {0.8*imean}
+ {8*tu} {0.8*imean} {8*tu+1e-8} {1.2*imean}
+ {10*tu} {1.2*imean} {10*tu+1e-8} {hi7*imean}
+ {12*tu} {hi7*imean} {12*tu+1e-8} {0.8*imean}
+ {14*tu} {0.8*imean} {14*tu+1e-8} {0.2*imean}
+ {16*tu} {0.2*imean} {16*tu+1e-8} {1.2*imean}
+ )
ilight2 light2 0 pwl(0 {1.2*imean}
+ {6*tu} {1.2*imean} {6*tu+1e-8} {0.8*imean}
+ {8*tu} {0.8*imean} {8*tu+1e-8} {1.2*imean}
+ {10*tu} {1.2*imean} {10*tu+1e-8} {hi7*imean}
+ {12*tu} {hi7*imean} {12*tu+1e-8} {0.8*imean}
+ {14*tu} {0.8*imean} {14*tu+1e-8} {hi7*imean}
+ {16*tu} {hi7*imean} {16*tu+1e-8} {0.8*imean}
+ )
ilight3 light3 0 pwl(0 {0.8*imean}
+ {6*tu} {0.8*imean} {6*tu+1e-8} {2.4*imean}
+ {8*tu} {2.4*imean} {8*tu+1e-8} {1.2*imean}
+ {10*tu} {1.2*imean} {10*tu+1e-8} {hi7*imean}
+ {12*tu} {hi7*imean} {12*tu+1e-8} {0.8*imean}
+ {14*tu} {0.8*imean} {14*tu+1e-8} {hi7*imean}
+ {16*tu} {hi7*imean} {16*tu+1e-8} {1.2*imean}
+ )
ilight4 light4 0 pwl(0 {0.8*imean}
+ {6*tu} {0.8*imean} {6*tu+1e-8} {0.8*imean}
+ {8*tu} {0.8*imean} {8*tu+1e-8} {0.8*imean}
+ {10*tu} {0.8*imean} {10*tu+1e-8} {hi7*imean}
+ {12*tu} {hi7*imean} {12*tu+1e-8} {0.8*imean}
+ {14*tu} {0.8*imean} {14*tu+1e-8} {hi7*imean}
+ {16*tu} {hi7*imean} {16*tu+1e-8} {0.8*imean}
+ )
ilight5 light5 0 pwl(0 {1.2*imean}
+ {6*tu} {1.2*imean} {6*tu+1e-8} {0.8*imean}
+ {8*tu} {0.8*imean} {8*tu+1e-8} {0.8*imean}
+ {10*tu} {0.8*imean} {10*tu+1e-8} {hi7*imean}
+ {12*tu} {hi7*imean} {12*tu+1e-8} {0.8*imean}
+ {14*tu} {0.8*imean} {14*tu+1e-8} {hi7*imean}
+ {16*tu} {hi7*imean} {16*tu+1e-8} {1.2*imean}
+ )
ilight6 light6 0 pwl(0 {0.8*imean}
+ {6*tu} {0.8*imean} {6*tu+1e-8} {0.8*imean}
+ {8*tu} {0.8*imean} {8*tu+1e-8} {0.8*imean}
+ {10*tu} {0.8*imean} {10*tu+1e-8} {0.2*imean}
+ {12*tu} {0.2*imean} {12*tu+1e-8} {0.8*imean}
+ {14*tu} {0.8*imean} {14*tu+1e-8} {hi7*imean}
+ {16*tu} {hi7*imean} {16*tu+1e-8} {0.8*imean}
+ )
ilight7 light7 0 pwl(0 {1.2*imean}
+ {6*tu} {1.2*imean} {6*tu+1e-8} {0.8*imean}
+ {8*tu} {0.8*imean} {8*tu+1e-8} {0.8*imean}
+ {10*tu} {0.8*imean} {10*tu+1e-8} {hi7*imean}
+ {12*tu} {hi7*imean} {12*tu+1e-8} {0.8*imean}
+ {14*tu} {0.8*imean} {14*tu+1e-8} {hi7*imean}
+ {16*tu} {hi7*imean} {16*tu+1e-8} {1.2*imean}
+ )

xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref pd trim0 trim1 trim2 trim3
+ out0 out1 out2 out3 out4 out5 out6 out7 bgood soalume_top

* the pin loads run from their own supply, so that the macro's current is measured alone
vloads loadsupply 0 {vdd}
xloads out0 out1 out2 out3 out4 out5 out6 out7 bgood loadsupply 0 loads

xpacer xdut.osc_en xdut.xanalog.xtimer.n1 step_pacer

.options method=gear klu bypass=1
.tran 2n {18*tu} 0 {tu/50}

.control
save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(bgood) v(pd)
run
wrdata function.dat i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(bgood) v(pd)
.endc
.end
