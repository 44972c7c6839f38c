* Soalume supply dip testbench: wake-up with the light on, then VDD dips to 1.0 V and back with PD low
.include benches/lib/fixture.sp
.include spice/soalume_top.sp
.include benches/lib/pacer.sp

.param imean=1u
.param code=7
.param vlow=1.0
* seven lit channels leave 0.2 of the mean to the dark one, so the lit ones sit 11.4 % above the mean
.param hi7={7.8/7}

* The macro wakes from power-down at 1 us, as in use, and has BGOOD by about 5.8 us at ss_cold. The dip
* starts at 7 us, reaches vlow at 7.5 us, holds it for 1 us and is back at 9 us. The light turns from
* one lit channel to seven in the middle of the dip, so stale bits show after it. BGOOD comes back by
* about 13 us at ss_cold, which leaves 3 us of constant light for a late or wrong edge to show.
.param tpd=1u
.param tdip=7u
.param tlight=8u
.param tstop=16u
* pacer period; at 30 ns the count after the dip came out two clock edges short at tt
.param pace=12n

* supply and logic pins, all on the dipping rail
vsupply supply 0 pwl(0 {vdd} {tdip} {vdd} {tdip+0.5u} {vlow} {tdip+1.5u} {vlow} {tdip+2u} {vdd})
rsupply supply vdd 0.5
vpd pdsource 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2e-9} 0)
rpd pdsource pd 1k
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}
btrim0 trimsource0 0 v = {bit0}*v(supply)
btrim1 trimsource1 0 v = {bit1}*v(supply)
btrim2 trimsource2 0 v = {bit2}*v(supply)
btrim3 trimsource3 0 v = {bit3}*v(supply)
rtrim0 trimsource0 trim0 1k
rtrim1 trimsource1 trim1 1k
rtrim2 trimsource2 trim2 1k
rtrim3 trimsource3 trim3 1k
xreference vdd iref iref_source iref=1u

* photodiodes: one lit channel, then seven
xdiodes in0 in1 in2 in3 in4 in5 in6 in7 0 diodes
vsense0 in0 light0 0
ilight0 light0 0 pwl(0 {0.8*imean} {tlight} {0.8*imean} {tlight+1e-8} {hi7*imean})
vsense1 in1 light1 0
ilight1 light1 0 pwl(0 {0.8*imean} {tlight} {0.8*imean} {tlight+1e-8} {hi7*imean})
vsense2 in2 light2 0
ilight2 light2 0 pwl(0 {0.8*imean} {tlight} {0.8*imean} {tlight+1e-8} {hi7*imean})
vsense3 in3 light3 0
ilight3 light3 0 pwl(0 {2.4*imean} {tlight} {2.4*imean} {tlight+1e-8} {hi7*imean})
vsense4 in4 light4 0
ilight4 light4 0 pwl(0 {0.8*imean} {tlight} {0.8*imean} {tlight+1e-8} {hi7*imean})
vsense5 in5 light5 0
ilight5 light5 0 pwl(0 {0.8*imean} {tlight} {0.8*imean} {tlight+1e-8} {hi7*imean})
vsense6 in6 light6 0
ilight6 light6 0 pwl(0 {0.8*imean} {tlight} {0.8*imean} {tlight+1e-8} {0.2*imean})
vsense7 in7 light7 0
ilight7 light7 0 pwl(0 {0.8*imean} {tlight} {0.8*imean} {tlight+1e-8} {hi7*imean})

xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref pd trim0 trim1 trim2 trim3
+ out0 out1 out2 out3 out4 out5 out6 out7 bgood soalume_top

* The pin loads share the dipping rail, as the next stage would.
xloads out0 out1 out2 out3 out4 out5 out6 out7 bgood vdd 0 loads

xpacer xdut.osc_en xdut.xanalog.xtimer.n1 step_pacer period={pace}

.options method=gear klu bypass=1
.tran 2n {tstop} 0 20n

.control
save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(bgood) v(pd) v(vdd)
+ v(xdut.bias_ok) v(xdut.osc_en) v(xdut.clk)
run
wrdata dip.dat i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(bgood) v(pd) v(vdd)
wrdata enable.dat v(xdut.bias_ok) v(xdut.osc_en) v(vdd) v(xdut.clk)
.endc
.end
