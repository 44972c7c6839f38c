* Soalume wake-up cut short: PD rises again in a high phase of CLK, a few clocks into the count
.include benches/lib/fixture.sp
.include spice/soalume_top.sp
.include benches/lib/pacer.sp

.param imean=100n
.param code=7
.param tpd=1u
.param tstop=10u

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xtrim trim0 trim1 trim2 trim3 trim_drive code={code}
* the reference runs from its own supply; what it drives into IREF is counted
vrefsupply refsupply 0 {vdd}
xreference refsupply irefsource iref_source iref=1u
viref irefsource iref 0

* Arm about 1.5 us after BIAS_OK, then raise PD at the first moment that CLK is above 80 % of
* the supply, mostly at the start of a high phase, the longest one left to park from. The arming
* is sharp, so that PD rises within a few ns, and the kill node holds itself high once set.
barmin armin 0 v = v(xdut.bias_ok)
rarm armin armed 2.2Meg
carm armed 0 1p
bkill 0 kill i = 1m * (1 - (1 - 1/(1 + exp(-(v(armed) - 0.5*{vdd})/0.001)) / (1 + exp(-(v(xdut.clk) - 0.8*{vdd})/0.02)))
+ / (1 + exp((v(kill) - 0.5*{vdd})/0.02))) / (1 + exp((v(kill) - 0.95*{vdd})/0.01))
ckill kill 0 1p
rkill kill 0 10Meg
vfall fall 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2e-9} 0)
bpd pdsource 0 v = max(v(fall), min(v(kill), {vdd}))
rpd pdsource pd 1k

* light as in the wake-up bench until PD rises, dark after it
xdiodes in0 in1 in2 in3 in4 in5 in6 in7 0 diodes
bdark dark 0 v = max(0, 1 - min(v(kill), {vdd})/{vdd})
bphoto0 in0 0 i = 1.2*{imean}*v(dark)
bphoto1 in1 0 i = 0.8*{imean}*v(dark)
bphoto2 in2 0 i = 1.05*{imean}*v(dark)
bphoto3 in3 0 i = 0.95*{imean}*v(dark)
bphoto4 in4 0 i = 1.2*{imean}*v(dark)
bphoto5 in5 0 i = 0.8*{imean}*v(dark)
bphoto6 in6 0 i = 1.05*{imean}*v(dark)
bphoto7 in7 0 i = 0.95*{imean}*v(dark)

xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref pd trim0 trim1 trim2 trim3
+ out0 out1 out2 out3 out4 out5 out6 out7 bgood soalume_top
vloads loadsupply 0 {vdd}
xloads out0 out1 out2 out3 out4 out5 out6 out7 bgood loadsupply 0 loads

xpacer xdut.osc_en xdut.xanalog.xtimer.n1 step_pacer

.options method=gear klu bypass=1
.tran 2n {tstop} 0 100n

.control
save v(pd) v(xdut.clk) v(xdut.bias_ok) v(bgood) i(vsupply) i(viref)
run
wrdata abort.dat v(pd) v(xdut.clk) v(xdut.bias_ok) v(bgood) i(vsupply) i(viref)
.endc
.end
