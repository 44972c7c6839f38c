* Soalume timer and sequencer: clock edges counted from the release to BGOOD
* The timer is starved by a sink that turns off as its node reaches VSS, like the
* core's mirror output. tmax sets the simulator's largest time step, and the step
* pacer of the whole-circuit testbenches runs with its period pacing unless pace=0.
.include benches/lib/fixture.sp
.include benches/lib/pacer.sp
.param tmax=1n
.param pace=1
.param istarve=1.03u
.param pacing=12n
.param tstop=6u

vsupply vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vbiasok bias_ok 0 pwl(0 0 0.7u 0 0.702u {vdd})
xtimer vdd 0 starve osc_en bias_ok clk soalume_timer
bstarve starve 0 i = istarve*tanh(max(v(starve), 0)/0.05)
cwire clk 0 15f

xsequencer vdd 0 clk pd bias_ok vdd 0 vdd 0 0 vdd 0 vdd
+ out0 out1 out2 out3 out4 out5 out6 out7 bgood osc_en soalume_sequencer
xloads out0 out1 out2 out3 out4 out5 out6 out7 bgood vdd 0 loads
bpace enable 0 v = pace*v(osc_en)
xpacer enable xtimer.n1 step_pacer period={pacing}

.options method=gear
.tran 1n {tstop} 0 {tmax}

.control
save v(clk) v(bgood) v(bias_ok)
run
wrdata clock.dat v(clk) v(bgood) v(bias_ok)
.endc
.end
