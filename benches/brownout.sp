* Soalume brown-out testbench: detector trips against the lowest supply at which the bits are right
.include benches/lib/fixture.sp
.include spice/soalume_channel.sp

.param iref=1u
.param imean=1u
.param vlow=0.8

* The supply falls slowly from {vdd} to vlow and rises back. A DC sweep of the supply lost convergence at
* the detector's fold at some corners, so the ramp is a transient, slow enough that the channels and the
* detector follow it within some tens of millivolts.
.param tramp=30u
vsupply vdd 0 pwl(0 {vdd} 1u {vdd} {1u+tramp} {vlow} {1u+2*tramp} {vdd})
bhalf half 0 v = v(vdd)/2
xreference vdd iref iref_source iref={iref}

* bias under test, PD low
xbias vdd 0 iref 0 pda_latch pdb_latch vbn vbp vbpc vbnc starve bias_ok soalume_bias
bstarve starve 0 v = v(vdd) - 0.7

* Eight channels and the core, held awake by the testbench rather than by the wake latch, so the bits
* are seen below the falling trip. Four channels sit 20 % above the mean and four 20 % below.
xchannel0 vdd 0 in0 sum mt0 href cmp0 vbp vbpc vbn vbnc 0 vdd soalume_channel
xchannel1 vdd 0 in1 sum mt1 href cmp1 vbp vbpc vbn vbnc 0 vdd soalume_channel
xchannel2 vdd 0 in2 sum mt2 href cmp2 vbp vbpc vbn vbnc 0 vdd soalume_channel
xchannel3 vdd 0 in3 sum mt3 href cmp3 vbp vbpc vbn vbnc 0 vdd soalume_channel
xchannel4 vdd 0 in4 sum mt4 href cmp4 vbp vbpc vbn vbnc 0 vdd soalume_channel
xchannel5 vdd 0 in5 sum mt5 href cmp5 vbp vbpc vbn vbnc 0 vdd soalume_channel
xchannel6 vdd 0 in6 sum mt6 href cmp6 vbp vbpc vbn vbnc 0 vdd soalume_channel
xchannel7 vdd 0 in7 sum mt7 href cmp7 vbp vbpc vbn vbnc 0 vdd soalume_channel
xcore vdd 0 sum mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 href starve vbnc vdd vdd vdd 0 0 soalume_core

xdiodes in0 in1 in2 in3 in4 in5 in6 in7 0 diodes
ilight0 in0 0 {1.2*imean}
ilight1 in1 0 {0.8*imean}
ilight2 in2 0 {1.2*imean}
ilight3 in3 0 {0.8*imean}
ilight4 in4 0 {1.2*imean}
ilight5 in5 0 {0.8*imean}
ilight6 in6 0 {1.2*imean}
ilight7 in7 0 {0.8*imean}
bwrong wrong 0 v = (v(cmp0)<v(half)) + (v(cmp1)>v(half)) + (v(cmp2)<v(half)) + (v(cmp3)>v(half))
+ + (v(cmp4)<v(half)) + (v(cmp5)>v(half)) + (v(cmp6)<v(half)) + (v(cmp7)>v(half))

.tran 20n {1u+2*tramp} 0 100n

.control
save v(vdd) v(wrong) v(xbias.bod_b) v(xbias.okp) v(xbias.okpc) v(vbnc)

run
wrdata brownout.dat v(vdd) v(wrong) v(xbias.bod_b) v(xbias.okp) v(xbias.okpc) v(vbnc)
.endc
.end
