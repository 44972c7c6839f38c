* Soalume supply current at a 1 uA mean, awake
.include benches/lib/fixture.sp
.include spice/soalume_top.sp
.include benches/lib/awake.sp

.param imean=1u
.param code=7

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
* The run starts from the state after wake-up (PD low, BGOOD high), because the current is a
* steady-state figure and the wake-up's timer steps would cost most of the run.
vpd pdsource 0 0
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

.csparam supply={vdd}
.options method=gear
.tran 2n 4u 0 20n

.control
save i(vsupply) i(viref) v(bgood)
run
* The average runs from 1 us to the end. BGOOD must be high over the whole run, or no figure is
* printed and the run fails.
let half = supply/2
meas tran bgood_low min v(bgood) from=0 to=4u
meas tran isupply avg i(vsupply) from=1u to=4u
meas tran iref_pin avg i(viref) from=1u to=4u
if bgood_low > half
  let idd_ua = (iref_pin-isupply)*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "BGOOD is low during the run, so there is no supply current to give"
end
.endc
.end
