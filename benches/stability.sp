* RGC loop stability of one channel
.include benches/lib/fixture.sp
.param iph=1u

* supply and bias
VDD vdd 0 {vdd}
xreference vdd iref iref_source iref=1u
xbias vdd 0 iref 0 pda pdb vbn vbp vbpc vbnc ifloor bias_ok soalume_bias
vfloor ifloor 0 {vdd/2}

* channel
XAMP vdd 0 pin amp vbp soalume_rgcamp
XIN vdd 0 pin gate c1 c2 vbpc vbn pda pdb soalume_input
XPD pin 0 pd_model iph={iph}

* loads: node C held at mid-supply, SUM with the other seven channels
VC1 c1 0 {vdd/2}
XSUM c2 c2 0 0 sky130_fd_pr__nfet_01v8 W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
ISUM vdd c2 {7*iph}

* loop break at the amplifier output (Tian), closed at DC
VBRK amp brk 0
VINJ brk gate dc 0 ac {vinj}
IINJ 0 brk dc 0 ac {iinj}
.param vinj=1 iinj=0

.control
op
let pin_v = v(pin)
let gate_v = v(gate)
echo "pin_v = $&pin_v"
echo "gate_v = $&gate_v"
ac dec 40 1 1e10
let vbrk1 = v(brk)
let ibrk1 = vinj#branch
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1 1e10
let vbrk2 = v(brk)
let ibrk2 = vinj#branch
let loop = -1/(1-1/(2*(ac1.ibrk1*vbrk2-ac1.vbrk1*ibrk2)+ac1.vbrk1+ibrk2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
* margin over every unity crossing, in the post script
let loop_db = real(loop_db)
let loop_deg = real(loop_deg)
wrdata loop.dat loop_db loop_deg
.endc
.end
