* core_cmp: comparator threshold on node C

*** stand-in bias, to be replaced by soalume_bias
vdd vdd 0 {vdd}
ivbn vdd vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivbp vbp 0 1u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** node C swept
vc c 0 0.9
vh h 0 0
xk vdd 0 c h out vbn vbp 0 vdd soalume_compare
xl out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
.dc vc 0 {vdd} 2m
.meas dc c_threshold when v(xk.nb)={vdd/2} fall=1
.control
set noaskquit
run
.endc
.end
