* soalume_bias development bench
* Gate loads stand in for the consumers. IREF is fed from VDD through a
* source that cannot pull its pin above VDD.
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 10u 0 10.01u {vdd})
bref vdd iref i = 1u*tanh((v(vdd)-v(iref))/0.05)

* bias under test
xbias vdda 0 iref pd pda pdb vbn vbp vbpc vbnc ifloor bias_ok soalume_bias
cvbn vbn 0 0.6p
cvbp vbp 0 1p
cvbpc vbpc 0 1.5p
cvbnc vbnc 0 0.7p
vfl flr 0 {vdd-0.7}
vflm flr ifloor 0

* the same cell with IREF open
xopen vddb 0 iref_open pd pda_o pdb_o vbn_o vbp_o vbpc_o vbnc_o ifloor_o bias_ok_o soalume_bias
cvbn_o vbn_o 0 0.6p
cvbp_o vbp_o 0 1p
cvbpc_o vbpc_o 0 1.5p
cvbnc_o vbnc_o 0 0.7p

.tran 5n 14u
.save v(vdd) v(vbn) v(vbp) v(vbpc) v(vbnc) v(bias_ok) v(bias_ok_o) v(iref) i(vdda) i(vddb) i(vflm) v(pda) v(pdb)

.control
run
let half = v(vdd)[0]/2
meas tran vbn_v avg v(vbn) from=8u to=10u
meas tran vbp_v avg v(vbp) from=8u to=10u
meas tran vbpc_v avg v(vbpc) from=8u to=10u
meas tran vbnc_v avg v(vbnc) from=8u to=10u
meas tran iref_v avg v(iref) from=8u to=10u
meas tran idd avg i(vdda) from=8u to=10u
meas tran ifloor avg i(vflm) from=8u to=10u
meas tran ok_awake min v(bias_ok) from=3.5u to=10u
meas tran ok_rise when v(bias_ok)={vdd/2} rise=1
meas tran open_ok_max max v(bias_ok_o) from=0 to=14u
meas tran ipd avg i(vdda) from=1u to=2u
meas tran ipd_late avg i(vdda) from=12u to=14u
meas tran ipd_open avg i(vddb) from=12u to=14u
meas tran ok_pd_max max v(bias_ok) from=11u to=14u
meas tran vbpc_pd min v(vbpc) from=12u to=14u
meas tran vbnc_pd max v(vbnc) from=12u to=14u
meas tran iref_pd avg v(iref) from=12u to=14u
let vbpc_drop = v(vdd)[0] - vbpc_v
let idd_ua = -idd*1e6
let ifloor_na = ifloor*1e9
let ok_rise_us = ok_rise*1e6 - 2.01
let ipd_na = -ipd*1e9
let ipd_late_na = -ipd_late*1e9
let ipd_open_na = -ipd_open*1e9
echo "vbn = $&vbn_v"
echo "vbp = $&vbp_v"
echo "vbpc = $&vbpc_v"
echo "vdd_minus_vbpc = $&vbpc_drop"
echo "vbnc = $&vbnc_v"
echo "iref_pin_v = $&iref_v"
echo "idd_ua = $&idd_ua"
echo "ifloor_na = $&ifloor_na"
echo "bias_ok_min_after_1p5us = $&ok_awake"
echo "bias_ok_rise_us = $&ok_rise_us"
echo "bias_ok_open_max = $&open_ok_max"
echo "bias_ok_pd_max = $&ok_pd_max"
echo "ipd_na = $&ipd_na"
echo "ipd_late_na = $&ipd_late_na"
echo "ipd_open_na = $&ipd_open_na"
echo "vbpc_pd = $&vbpc_pd"
echo "vbnc_pd = $&vbnc_pd"
echo "iref_pin_pd_v = $&iref_pd"
.endc
.end
