* Soalume trip point of channel 0: a DC sweep up and back down against seven channels at the mean
.param imean=1u
.param code=7
.param span=0.08
.include benches/lib/analog.sp

xtrim trim0 trim1 trim2 trim3 trim_drive code={code}

* The trip is a static fold of the comparator's hysteresis loop, so a DC sweep whose every point starts
* from the one before finds both edges, without the lag of a ramp. The timer is parked (EN low) as it is
* once BGOOD is set, and the post script checks that BIAS_OK, the wake latch, is high at every point.
vsweep sweep 0 0
bphoto0 light0 0 i={imean}*(1+{span}*(1-2*abs(1-v(sweep))))
.csparam imean={imean}

* a point that does not converge falls back to a fresh operating point, which can lose the branch
.options itl2=200

.control
save i(vsense0) v(cmp0) v(bias_ok)

* HSPICE mode, which the kit needs while the netlist is read, starts every DC point from a fresh
* operating point. Reading an empty script with ngbehavior=a clears that mode for the sweep.
echo "*ng_script" > follow.cir
set ngbehavior=a
source follow.cir

dc vsweep 0 2 1m
let ratio = 8*i(vsense0)/(i(vsense0)+7*imean)
wrdata trip.dat ratio v(cmp0) v(bias_ok)

* Newton can leave a branch some points before its fold without failing to converge, which shortens the
* loop. A second sweep on points half a step away seldom does so at the same place, and the post takes the
* wider loop of the two.
dc vsweep 0.0005 1.9995 1m
let ratio = 8*i(vsense0)/(i(vsense0)+7*imean)
set appendwrite
wrdata trip.dat ratio v(cmp0) v(bias_ok)
.endc
.end
