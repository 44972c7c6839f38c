* Common-gate input and two-output photocurrent mirror
.subckt soalume_input VDD VSS PIN GATE C1 C2 VBPC VBN PDA PDB

* common-gate device
XCG MIR GATE PIN VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 20, saturated to 7.5 uA

* mirror diode and copies
XM0 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=25 L=7.2 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 180 um2, gm/I 13 at 1 uA
XM1 D1 MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=25 L=7.2 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matches XM0
XM2 D2 MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=25 L=7.2 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matches XM0

* output cascodes
XK1 C1 VBPC D1 VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low VSG keeps XM1 saturated
XK2 C2 VBPC D2 VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XK1

* power-down clamps
XPP PIN PCL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage on PIN
XPG GATE PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ overrides the off amplifier
* The cascode sources go to VSS rather than VDD. With VDD on their sources the lvt
* cascodes leak about 0.35 uA each at ff_hot.
XPM MIR PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, leaks little into MIR
XP1 D1 PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ defines the cascode source
XP2 D2 PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ defines the cascode source

* delayed pin clamp
* The pin clamp lets go some 60 ns after the gate clamp, so that a bright pin is not pulled
* below VSS while the amplifier still charges GATE from VSS. PCL falls at 1/8 of the bias
* unit, which tracks the amplifier's own charging current. XCC holds PCL when XCS opens,
* because the node pcs and the long channel of XCI would otherwise take half its charge at once.
XCP PCL PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the clamp at once on PD
XCS PCL PDB pcs VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, minimum
XCI pcs VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/8 of the bias unit, about 60 ns to the clamp's threshold
XCC VSS PCL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 8 fF, twice the clamp gate

* wake-up pull-down on the mirror gate
* KICK is high from wake-up until the small copy XS has charged SENSE, so XKD drains the
* mirror gate only while the mirror is still off. XKD is kept long (about 12 uA) because
* the pin charge already pulls the gate past its final level with a full 2 pF photodiode.
XS SENSE MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=7.2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ small copy senses conduction
XSC SENSE PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resets the sense node
XNP1 NOR1 PDA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one gate
XNP2 KICK SENSE NOR1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one gate
XNN1 KICK PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one gate
XNN2 KICK SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one gate
XKD MIR KICK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ limits the pull-down current
.ends
