* Front end: pin voltage, copy gains and amplifier current over photocurrent
.include benches/lib/photodiode.sp
.param iph=1u vbpc_drop=1.0

* stand-in bias, to be replaced by soalume_bias
VDD vdd 0 {vdd}
IREFP vbp 0 1u
XREFP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VBPC vbpc 0 {vdd-vbpc_drop}
IREFN vdd vbn 1u
XREFN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPDA pda 0 0
VPDB pdb 0 {vdd}

* channel, amplifier fed through its own supply ammeter
VAMP vdda 0 {vdd}
XAMP vdda 0 pin gate vbp soalume_rgcamp
XIN vdd 0 pin gate c1 c2 vbpc vbn pda pdb soalume_input
VPIN pin pdk 0
XPD pdk 0 pd_model iph={iph}

* node C at mid-supply, SUM with the other seven channels
VC1 c1 0 {vdd/2}
VC2 c2 sum 0
XSUM sum sum 0 0 sky130_fd_pr__nfet_01v8 W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
ISUM vdd sum {7*iph}

* second channel for output compliance, copy 1 into a slow ramp
XAMPR vdd 0 pinr gater vbp soalume_rgcamp
XINR vdd 0 pinr gater cr c2r vbpc vbn pda pdb soalume_input
XPDR pinr 0 pd_model iph={iph}
VCR cr 0 pwl(0 0.2 40u {vdd})
VC2R c2r 0 {vdd/2}

* Gear integration, because the trapezoidal rule leaves slow false currents in
* the cascode gate charge.
.option method=gear
.tran 10n 40u

* gains are taken against the whole pin current, junction leakage included
.control
foreach cur 100n 300n 1u 3u 6u 7.5u
  alterparam iph=$cur
  reset
  tran 10n 40u
  meas tran pin_v avg v(pin) from=38u to=40u
  meas tran sum_v avg v(sum) from=38u to=40u
  meas tran i1 avg i(vc1) from=38u to=40u
  meas tran i2 avg i(vc2) from=38u to=40u
  meas tran iamp avg i(vamp) from=38u to=40u
  meas tran ipin avg i(vpin) from=38u to=40u
  let inominal = $cur
  meas tran iref find i(vcr) at=2u
  let ilow = 0.995*iref
  meas tran compliance_v find v(cr) when i(vcr)=$&ilow cross=1
  let gain1 = i1/ipin
  let gain2 = i2/ipin
  let dark_pct = 100*(ipin/inominal-1)
  let ratio_pct = 100*(i1/i2-1)
  let amp_ua = -iamp*1e6
  echo "at $cur pin_v = $&pin_v sum_v = $&sum_v gain1 = $&gain1 gain2 = $&gain2 ratio_pct = $&ratio_pct amp_ua = $&amp_ua dark_pct = $&dark_pct compliance_v = $&compliance_v"
end
.endc
.end
