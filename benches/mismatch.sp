* Soalume trip point of channel 0: a ramp up and down against seven channels at the mean
.param imean=1u
.param code=7
.param span=0.08 tramp=1000u
.include benches/lib/analog.sp

xtrim trim0 trim1 trim2 trim3 trim_drive code={code}

* channel 0 ramps through the mean after 20 us of settling
ilight0 light0 0 pwl(0 {(1-span)*imean} 20u {(1-span)*imean} {20u+tramp} {(1+span)*imean}
+ {20u+2*tramp} {(1-span)*imean})
.csparam imean={imean}

.options method=gear
.tran 0.1u {20u+2*tramp} 0 0.2u

.control
save i(vsense0) v(cmp0)
run
let ratio = 8*i(vsense0)/(i(vsense0)+7*imean)
wrdata trip.dat ratio v(cmp0)
.endc
.end
