* Soalume wake-up testbench: PD falls with a fixed pattern, two channels 5 % from the mean
.include benches/lib/fixture.sp
.include spice/soalume_top.sp
.include benches/lib/pacer.sp

.param imean=1u
.param code=7
.param iref=1u
.param tu={1e-6*max(1, 1e-6/imean)}
* PD falls at 1 us whatever the light, because the deck starts from its power-down operating point.
* After BGOOD the run goes on for about 2.9 us at 1 uA (ss_cold) and 22 us at 100 nA (ff_hot), the
* slowest wake-ups, so that a late output edge shows.
.param tpd=1u
.param tstop={tpd + max(7u, 4*tu)}

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vpd pdsource 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2e-9} 0)
rpd pdsource pd 1k
xtrim trim0 trim1 trim2 trim3 trim_drive code={code}
xreference vdd iref iref_source iref={iref}

xdiodes in0 in1 in2 in3 in4 in5 in6 in7 0 diodes
vsense0 in0 light0 0
ilight0 light0 0 {1.2*imean}
vsense1 in1 light1 0
ilight1 light1 0 {0.8*imean}
vsense2 in2 light2 0
ilight2 light2 0 {1.05*imean}
vsense3 in3 light3 0
ilight3 light3 0 {0.95*imean}
vsense4 in4 light4 0
ilight4 light4 0 {1.2*imean}
vsense5 in5 light5 0
ilight5 light5 0 {0.8*imean}
vsense6 in6 light6 0
ilight6 light6 0 {1.05*imean}
vsense7 in7 light7 0
ilight7 light7 0 {0.95*imean}

xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref pd trim0 trim1 trim2 trim3
+ out0 out1 out2 out3 out4 out5 out6 out7 bgood soalume_top
* the pin loads run from their own supply, so that the macro's current is measured alone
vloads loadsupply 0 {vdd}
xloads out0 out1 out2 out3 out4 out5 out6 out7 bgood loadsupply 0 loads

xpacer xdut.osc_en xdut.xanalog.xtimer.n1 step_pacer

.options method=gear klu bypass=1
.tran 2n {tstop} 0 {tu/50}

.control
save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(bgood) v(pd)
+ v(xdut.clk) v(xdut.bias_ok)
run
wrdata wakeup.dat i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(bgood) v(pd)
wrdata clock.dat v(xdut.clk) v(bgood) v(xdut.bias_ok)
.endc
.end
