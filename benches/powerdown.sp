* Soalume power-down current and rail check: PD high, photodiodes dark, IREF fed from VDD
.include benches/lib/fixture.sp
.include spice/soalume_top.sp

.param code=7
* 1 opens the reference pin
.param iref_open=0

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xpd pd pin_drive level={vdd}
xtrim trim0 trim1 trim2 trim3 trim_drive code={code}
* the reference runs from its own supply; what it drives into IREF is sensed and counted
vrefsupply refsupply 0 {vdd}
xreference refsupply irefsource iref_source iref={1u*(1-iref_open)}
viref irefsource iref 0
xdiodes in0 in1 in2 in3 in4 in5 in6 in7 0 diodes

xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref pd trim0 trim1 trim2 trim3
+ out0 out1 out2 out3 out4 out5 out6 out7 bgood soalume_top
* the pin loads run from their own supply, so that the macro's current is measured alone
vloads loadsupply 0 {vdd}
xloads out0 out1 out2 out3 out4 out5 out6 out7 bgood loadsupply 0 loads

.options method=gear
.tran 10n 20u

.control
save i(vsupply) i(viref) v(xdut.clk) v(xdut.osc_en) v(xdut.bias_ok) v(xdut.cmp0) v(xdut.cmp1) v(xdut.cmp2)
+ v(xdut.cmp3) v(xdut.cmp4) v(xdut.cmp5) v(xdut.cmp6) v(xdut.cmp7)
run
meas tran isupply avg i(vsupply) from=10u to=20u
meas tran iref_pin avg i(viref) from=10u to=20u
meas tran clk max v(xdut.clk) from=10u to=20u
meas tran enable max v(xdut.osc_en) from=10u to=20u
meas tran biasok max v(xdut.bias_ok) from=10u to=20u
meas tran cmp0 max v(xdut.cmp0) from=10u to=20u
meas tran cmp1 max v(xdut.cmp1) from=10u to=20u
meas tran cmp2 max v(xdut.cmp2) from=10u to=20u
meas tran cmp3 max v(xdut.cmp3) from=10u to=20u
meas tran cmp4 max v(xdut.cmp4) from=10u to=20u
meas tran cmp5 max v(xdut.cmp5) from=10u to=20u
meas tran cmp6 max v(xdut.cmp6) from=10u to=20u
meas tran cmp7 max v(xdut.cmp7) from=10u to=20u
let ipd_ua = (iref_pin-isupply)*1e6
echo "ipd_ua = $&ipd_ua"
foreach node clk enable biasok cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7
  let rail_mv = 1000*abs($node)
  echo "rail_mv = $&rail_mv"
end
.endc
.end
