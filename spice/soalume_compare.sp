* soalume_compare: node C decision with switched hysteresis
.subckt soalume_compare VDD VSS C H OUT VBN VBP PDA PDB

* first inverter, starved on the PMOS side
XMP1 PS VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA sets the crowbar
XMP2 NB C PS VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L keeps it off with C high
XMN2 NB C NS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate on node C
XMN1 NS NS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the threshold by one VGS

* starved output inverter
XMP5 PO VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA limits the crowbar
XMP3 OUT NB PO VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum length, fast
XMN3 OUT NB NO VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMN7 NO VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA limits the crowbar

* hysteresis switch, closed while OUT is low
XMP6 H OUT C VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt conducts at 1.62 V, small kick

* power-down
XMN5 C PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, low leakage off
XMP4 NB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMN8 OUT PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
.ends
