* soalume_threshold: threshold cascode, node C follower and hysteresis copy of one channel
.subckt soalume_threshold VDD VSS C MT VBNC HREF H
XCT C VBNC MT VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, low VGS at 5 uA
XLT VDD VBNC C VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, no leakage at trip
XH H HREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger of the core, mean/192
.ends
