* Soalume supply current at a 1 uA mean, after wake-up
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
* the reference runs from its own supply; what it drives into IREF is sensed and counted
vrefsupply refsupply 0 {vdd}
xreference refsupply irefsource iref_source iref=1u
viref irefsource iref 0

xdiodes in0 in1 in2 in3 in4 in5 in6 in7 0 diodes
ilight0 in0 0 {1.2*imean}
ilight1 in1 0 {0.8*imean}
ilight2 in2 0 {1.2*imean}
ilight3 in3 0 {0.8*imean}
ilight4 in4 0 {1.2*imean}
ilight5 in5 0 {0.8*imean}
ilight6 in6 0 {1.2*imean}
ilight7 in7 0 {0.8*imean}

xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref pd trim0 trim1 trim2 trim3
+ out0 out1 out2 out3 out4 out5 out6 out7 bgood soalume_top
* the pin loads run from their own supply, so that the macro's current is measured alone
vloads loadsupply 0 {vdd}
xloads out0 out1 out2 out3 out4 out5 out6 out7 bgood loadsupply 0 loads

xpacer xdut.osc_en xdut.xanalog.xtimer.n1 step_pacer

.csparam supply={vdd}
.options method=gear klu bypass=1
.tran 2n 11u 0 20n

.control
save i(vsupply) i(viref) v(bgood)
run
* The average starts 1 us after BGOOD, once the outputs have settled. Without BGOOD the measure fails,
* and so does the run.
let half = supply/2
meas tran ready when v(bgood)=$&half rise=1
let settled = ready+1u
meas tran isupply avg i(vsupply) from=$&settled to=11u
meas tran iref_pin avg i(viref) from=$&settled to=11u
let idd_ua = (iref_pin-isupply)*1e6
let ready_us = ready*1e6
echo "ready_us = $&ready_us"
echo "idd_ua = $&idd_ua"
.endc
.end
