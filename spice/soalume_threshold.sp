* soalume_threshold: threshold cascode and node C follower of one channel
.subckt soalume_threshold VDD VSS C MT VBNC
XCT C VBNC MT VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, low VGS at 5 uA
XLT VDD VBNC C VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, no leakage at trip
.ends
