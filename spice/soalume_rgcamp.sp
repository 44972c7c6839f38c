* Regulation amplifier of the RGC input
.subckt soalume_rgcamp VDD VSS PIN GATE VBP

* bias source
XB GATE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBP unit at twice L, about 0.5 uA

* input device
XA GATE PIN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=14 L=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ weak inversion keeps PIN low

* two-diode clamp
* The stack takes more of the bias as GATE rises with the photocurrent, so the loop gain
* falls from about 30 at 1 nA to about 3 at 1 uA and below 1 at 7.5 uA. Its two gate-source
* drops track XA plus the common-gate device over the corners.
XR GATE GATE MID VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/5 of the common-gate device, sets mid-range gain
XZ MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt W=14 L=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ matches XA
.ends
