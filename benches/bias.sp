* soalume_bias development bench
* Gate loads stand in for the consumers. IREF is fed from VDD through a
* source that cannot pull its pin above VDD. Two more copies of the cell
* see a supply ramp with PD low and a dip of the supply after wake-up.
.include benches/lib/reference.sp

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

* a 10 us supply ramp with PD low, IREF from the bench mirror on the same rail
vramp vddr 0 pwl(0 0 10u {vdd})
xrref vddr iref_r iref_source iref=1u
vpdr pdr 0 0
xramp vddr 0 iref_r pdr pda_r pdb_r vbn_r vbp_r vbpc_r vbnc_r vddr bias_ok_r soalume_bias
cvbn_r vbn_r 0 0.6p
cvbp_r vbp_r 0 1p
cvbpc_r vbpc_r 0 1.5p
cvbnc_r vbnc_r 0 0.7p
cpda_r pda_r 0 0.5p
cpdb_r pdb_r 0 0.1p
bgap_r gap_r 0 v = v(vddr) - v(pda_r)

* a dip to 1.0 V and back after a wake-up
vdip vddd 0 pwl(0 {vdd} 4u {vdd} 4.5u 1.0 5.5u 1.0 6u {vdd})
xdref vddd iref_d iref_source iref=1u
vpdd pdd 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
xdip vddd 0 iref_d pdd pda_d pdb_d vbn_d vbp_d vbpc_d vbnc_d vddd bias_ok_d soalume_bias
cvbn_d vbn_d 0 0.6p
cvbp_d vbp_d 0 1p
cvbpc_d vbpc_d 0 1.5p
cvbnc_d vbnc_d 0 0.7p
bhalfd halfd 0 v = v(vddd)/2

* a slow supply triangle for the brown-out thresholds
vtri vddt 0 pwl(0 {vdd} 1u {vdd} 7u 0.9 13u {vdd})
xtref vddt iref_t iref_source iref=1u
vpdt pdt 0 0
xtri vddt 0 iref_t pdt pda_t pdb_t vbn_t vbp_t vbpc_t vbnc_t vddt bias_ok_t soalume_bias
cvbn_t vbn_t 0 0.6p
cvbp_t vbp_t 0 1p
cvbpc_t vbpc_t 0 1.5p
cvbnc_t vbnc_t 0 0.7p
cpda_t pda_t 0 0.5p
bhalft halft 0 v = v(vddt)/2

.tran 5n 14u
.save v(vdd) v(vbn) v(vbp) v(vbpc) v(vbnc) v(bias_ok) v(bias_ok_o) v(iref) i(vdda) i(vddb) i(vflm) v(pda) v(pdb)
+ v(vddr) v(bias_ok_r) v(pda_r) v(gap_r) v(vddd) v(bias_ok_d) v(halfd) v(vddt) v(halft) v(xtri.bod_b)

.control
run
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
meas tran ramp_ok_low max v(bias_ok_r) from=0 to=5u
meas tran ramp_pda_gap max v(gap_r) from=2u to=5u
meas tran ramp_ok_vdd find v(vddr) when v(bias_ok_r)={vdd/2} rise=1
meas tran brownout_down find v(vddt) when v(xtri.bod_b)=v(halft) rise=1
meas tran brownout_up find v(vddt) when v(xtri.bod_b)=v(halft) fall=1
meas tran dip_clear when v(bias_ok_d)=v(halfd) fall=1
meas tran dip_clear_vdd find v(vddd) when v(bias_ok_d)=v(halfd) fall=1
meas tran dip_back when v(bias_ok_d)=v(halfd) rise=2
let vbpc_drop = v(vdd)[0] - vbpc_v
let idd_ua = -idd*1e6
let ifloor_na = ifloor*1e9
let ok_rise_us = ok_rise*1e6 - 2.01
let ipd_na = -ipd*1e9
let ipd_late_na = -ipd_late*1e9
let ipd_open_na = -ipd_open*1e9
let dip_back_us = dip_back*1e6 - 6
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
echo "ramp_bias_ok_vdd = $&ramp_ok_vdd"
echo "ramp_bias_ok_below_0v9 = $&ramp_ok_low"
echo "ramp_pda_gap_below_0v9 = $&ramp_pda_gap"
echo "dip_clear_vdd = $&dip_clear_vdd"
echo "brownout_falling_vdd = $&brownout_down"
echo "brownout_rising_vdd = $&brownout_up"
echo "dip_back_us = $&dip_back_us"
.endc
.end
