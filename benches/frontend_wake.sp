* Front end: channel turn-on after power-down
.include benches/lib/photodiode.sp
.param iph=1u vbpc_drop=1.0 twake=2u tstop=40u

* stand-in bias, to be replaced by soalume_bias
VDD vdd 0 {vdd}
VPDA pda 0 pwl(0 {vdd} {twake} {vdd} {twake+1n} 0)
VPDB pdb 0 pwl(0 0 {twake} 0 {twake+1n} {vdd})
IREFP vbp 0 pwl(0 0 {twake} 0 {twake+100n} 1u)
XREFP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VBPC vbpc 0 pwl(0 {vdd} {twake} {vdd} {twake+100n} {vdd-vbpc_drop})
IREFN vdd vbn pwl(0 0 {twake} 0 {twake+100n} 1u)
XREFN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* channel
XAMP vdd 0 pin gate vbp soalume_rgcamp
XIN vdd 0 pin gate c1 c2 vbpc vbn pda pdb soalume_input
XPD pin 0 pd_model iph={iph}

* node C at mid-supply, SUM with the other seven channels waking ideally
VC1 c1 0 {vdd/2}
VC2 c2 sum 0
XSUM sum sum 0 0 sky130_fd_pr__nfet_01v8 W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
ISUM vdd sum pwl(0 0 {twake} 0 {twake+1n} {7*iph})

.csparam twake={twake}
.csparam tstop={tstop}
* Gear integration, because the trapezoidal rule leaves a slow false current
* of several percent in the cascode gate charge after the wake-up step.
.option method=gear
.save v(pin) v(gate) v(xin.mir) i(vc2) i(vdd)
.tran 2n {tstop}

.control
run
let tavg = 0.95*tstop
meas tran ifinal avg i(vc2) from=$&tavg to=$&tstop
let band = abs(i(vc2)/ifinal-1)
meas tran tsettle when band=0.02 cross=last
let wake_us = (tsettle-twake)*1e6
let tpd0 = 0.5*twake
meas tran ipd avg i(vdd) from=$&tpd0 to=$&twake
let pd_na = -ipd*1e9
echo "c2_final_ua = $&ifinal"
echo "wake_us = $&wake_us"
echo "pd_na = $&pd_na"
.endc
.end
