* core_noise: noise current into node C0 at the trip, 1 uA mean
.param code=7 imean=1u dvbnc=0 vc=0.9
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

*** stand-in bias, to be replaced by soalume_bias
vdd vdd 0 {vdd}
ivbn vdd vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivbp vbp 0 1u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvbpc vbpc 0 {vdd-0.9}
ivbnc vdd vbncd 1u
xnc1 vbncd vbncd vbncm 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc2 vbncm vbncm 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vvbnc vbnc vbncd {dvbnc}
vpda pda 0 0
vpdb pdb 0 {vdd}
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}

*** stand-in photocurrent copies, a cascoded two-output lvt mirror a channel
.subckt copies VDD VBPC IN C1 C2
xd IN IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo1 A1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo2 A2 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1 C1 VBPC A1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc2 C2 VBPC A2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

i0 in0 0 dc {imean} ac 1
i1 in1 0 {imean}
i2 in2 0 {imean}
i3 in3 0 {imean}
i4 in4 0 {imean}
i5 in5 0 {imean}
i6 in6 0 {imean}
i7 in7 0 {imean}
xs0 vdd vbpc in0 c0 sumx copies
xs1 vdd vbpc in1 c1 sumx copies
xs2 vdd vbpc in2 c2 sumx copies
xs3 vdd vbpc in3 c3 sumx copies
xs4 vdd vbpc in4 c4 sumx copies
xs5 vdd vbpc in5 c5 sumx copies
xs6 vdd vbpc in6 c6 sumx copies
xs7 vdd vbpc in7 c7 sumx copies
vsumsense sumx sum 0

*** core and channel 0 comparator, every node C held near the trip
xcore vdd 0 sum mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 href tmr vbnc trim0 trim1 trim2 trim3 pda soalume_core
xthreshold0 vdd 0 t0 mt0 vbnc href h0 soalume_threshold
xthreshold1 vdd 0 t1 mt1 vbnc href h1 soalume_threshold
xthreshold2 vdd 0 t2 mt2 vbnc href h2 soalume_threshold
xthreshold3 vdd 0 t3 mt3 vbnc href h3 soalume_threshold
xthreshold4 vdd 0 t4 mt4 vbnc href h4 soalume_threshold
xthreshold5 vdd 0 t5 mt5 vbnc href h5 soalume_threshold
xthreshold6 vdd 0 t6 mt6 vbnc href h6 soalume_threshold
xthreshold7 vdd 0 t7 mt7 vbnc href h7 soalume_threshold
vtmr tmr 0 0.9
vtc0 t0 c0 0
vtc1 t1 c1 0
vtc2 t2 c2 0
vtc3 t3 c3 0
vtc4 t4 c4 0
vtc5 t5 c5 0
vtc6 t6 c6 0
vtc7 t7 c7 0
xk0 vdd 0 c0 h0 out0 vbn vbp pda pdb soalume_compare
xl0 out0 0 0 vdd vdd y0 sky130_fd_sc_hd__inv_1
vsense c0 hold 0
vhold hold 0 {vc}
vc1 c1 0 {vc}
vc2 c2 0 {vc}
vc3 c3 0 {vc}
vc4 c4 0 {vc}
vc5 c5 0 {vc}
vc6 c6 0 {vc}
vc7 c7 0 {vc}

* noiseless transimpedance, 1 V per A
hsense nout 0 vsense 1

.control
set noaskquit
* 1 MHz is about the noise bandwidth of the real copy mirror, and 10 MHz is for reference
noise v(nout) i0 dec 20 1 1meg
setplot noise2
let inoise_na = onoise_total * 1e9
echo "inoise_1m_na = $&inoise_na"
noise v(nout) i0 dec 20 1 10meg
setplot noise4
let inoise_na = onoise_total * 1e9
echo "inoise_10m_na = $&inoise_na"

* static threshold ratio of every mirror against SUM, from a short transient
tran 10n 2u
meas tran isum find i(vsumsense) at=2u
foreach k 0 1 2 3 4 5 6 7
  meas tran it find i(vtc$k) at=2u
  let r = -8 * it / isum
  echo "ratio$k = $&r"
end
.endc
.end
