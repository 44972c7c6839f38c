* Analog section on its own: supply, reference, seven channels at the mean, channel 0 and TRIM left to the deck
.include benches/lib/fixture.sp
.include spice/soalume_analog.sp

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xpd pd pin_drive level=0
* EN low parks the timer, as the sequencer does once BGOOD is set
xenable enable pin_drive level=0
xreference vdd iref iref_source iref=1u
xdiodes in0 in1 in2 in3 in4 in5 in6 in7 0 diodes
vsense0 in0 light0 0
ilight1 in1 0 {imean}
ilight2 in2 0 {imean}
ilight3 in3 0 {imean}
ilight4 in4 0 {imean}
ilight5 in5 0 {imean}
ilight6 in6 0 {imean}
ilight7 in7 0 {imean}

xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref pd trim0 trim1 trim2 trim3
+ enable clk bias_ok cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 soalume_analog
ccmp0 cmp0 0 5f
