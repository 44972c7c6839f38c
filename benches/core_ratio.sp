* core_ratio: threshold mirror ratio of the core at code 7 and 1 uA mean
.param code=7 imean=1u vc=0.9
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

vdd vdd 0 {vdd}
vpda pda 0 0
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}

* VBNC stand-in, two stacked diodes at 1 uA as the bias block makes it
ivbnc vdd vbnc 1u
xnc1 vbnc vbnc vbncm 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc2 vbncm vbncm 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* copy-2 currents of the eight channels
isum vdd sum {8*imean}

* threshold cascodes of the channels, node C held near the comparator threshold
.subckt cascode C MT VBNC
xct C VBNC MT 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
xc0 c0 mt0 vbnc cascode
xc1 c1 mt1 vbnc cascode
xc2 c2 mt2 vbnc cascode
xc3 c3 mt3 vbnc cascode
xc4 c4 mt4 vbnc cascode
xc5 c5 mt5 vbnc cascode
xc6 c6 mt6 vbnc cascode
xc7 c7 mt7 vbnc cascode
vc0 c0 0 {vc}
vc1 c1 0 {vc}
vc2 c2 0 {vc}
vc3 c3 0 {vc}
vc4 c4 0 {vc}
vc5 c5 0 {vc}
vc6 c6 0 {vc}
vc7 c7 0 {vc}
vtmr tmr 0 {vc}

xcore vdd 0 sum mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 href tmr vbnc trim0 trim1 trim2 trim3 pda soalume_core

.csparam imean={imean}
.op

.control
set noaskquit
run
* every channel prints under the same name, so each is judged
foreach k 0 1 2 3 4 5 6 7
  let ratio = -i(vc$k) / imean
  echo "ratio = $&ratio"
end
let sum_v = v(sum)
let vbnc_v = v(vbnc)
let mt0_v = v(mt0)
echo "sum_v = $&sum_v"
echo "vbnc_v = $&vbnc_v"
echo "mt0_v = $&mt0_v"
.endc
.end
