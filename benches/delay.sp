* Soalume decision delay: channel 3 steps from 0.8 to 1.2 times a 1 uA mean and back
* The analog section runs with its output gates and pin loads but without the sequencer. After
* BGOOD the sequencer passes each comparator output through one and2_0 gate and clocks nothing,
* so the gates below are all of the logic that a decision meets, and the run needs no time-step
* pacer. The timer stays parked, as it is once BGOOD is set.
.include benches/lib/fixture.sp
.include spice/soalume_analog.sp

.param imean=1u
.param code=7
* time unit, stretched below 1 uA so that the step waits for a settled node C; at 1 uA the
* step comes at 7 us and goes back at 10 us
.param tu={1e-6*max(1, 1e-6/imean)}

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vpd pdsource 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pdsource pd 1k
xenable enable pin_drive level=0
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
ilight3 light3 0 pwl(0 {0.8*imean} {7*tu} {0.8*imean} {7*tu+1e-8} {1.2*imean} {10*tu} {1.2*imean} {10*tu+1e-8} {0.8*imean})
ilight4 light4 0 {imean}
ilight5 light5 0 {imean}
ilight6 light6 0 {imean}
ilight7 light7 0 {imean}

xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref pd trim0 trim1 trim2 trim3
+ enable clk bias_ok cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 soalume_analog

* output gates of the sequencer with BGOOD high, and their wires
xgate0 cmp0 vdd 0 0 vdd vdd out0 sky130_fd_sc_hd__and2_0
xgate1 cmp1 vdd 0 0 vdd vdd out1 sky130_fd_sc_hd__and2_0
xgate2 cmp2 vdd 0 0 vdd vdd out2 sky130_fd_sc_hd__and2_0
xgate3 cmp3 vdd 0 0 vdd vdd out3 sky130_fd_sc_hd__and2_0
xgate4 cmp4 vdd 0 0 vdd vdd out4 sky130_fd_sc_hd__and2_0
xgate5 cmp5 vdd 0 0 vdd vdd out5 sky130_fd_sc_hd__and2_0
xgate6 cmp6 vdd 0 0 vdd vdd out6 sky130_fd_sc_hd__and2_0
xgate7 cmp7 vdd 0 0 vdd vdd out7 sky130_fd_sc_hd__and2_0
ccmp0 cmp0 0 10f
ccmp1 cmp1 0 10f
ccmp2 cmp2 0 10f
ccmp3 cmp3 0 10f
ccmp4 cmp4 0 10f
ccmp5 cmp5 0 10f
ccmp6 cmp6 0 10f
ccmp7 cmp7 0 10f
cout0 out0 0 10f
cout1 out1 0 10f
cout2 out2 0 10f
cout3 out3 0 10f
cout4 out4 0 10f
cout5 out5 0 10f
cout6 out6 0 10f
cout7 out7 0 10f

* the pin loads run from their own supply
vloads loadsupply 0 {vdd}
xloads out0 out1 out2 out3 out4 out5 out6 out7 vdd loadsupply 0 loads

.options method=gear klu
.tran 2n {13*tu} 0 {20*tu/1000}

.control
save i(vsense3) v(out3)
run
wrdata delay.dat i(vsense3) v(out3)
.endc
.end
