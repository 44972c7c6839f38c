* soalume_timer: current-starved ring oscillator with a fixed RC delay
.subckt soalume_timer VDD VSS ISTARVE EN BIAS_OK CLK

* Every device that sets the period is a unit of its kind, because the
* mirrors track over the corners only between equal geometries. The copies
* run at three times the input so that the diodes can hold many units.
* Narrow NMOS match far worse than their area says, so the NMOS unit is
* W=1. The units stay small because a starver's channel charge dumps into
* its stage at each edge.

* input diode, cut off and pulled low while parked
XSWD vdds enlb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, small drop at 7.5 uA
XDIN ISTARVE ISTARVE vdds VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, lvt for headroom at 5 uA
XCLI ISTARVE enlb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, low leakage length

* NMOS bias from three copies of the input. The copy has its own supply
* switch, because a shared one leaves a path from the parked nb through
* both PMOS into the ISTARVE clamp.
XSWC vdds2 enlb VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three times XSWD for three times the current
XCPY1 nb ISTARVE vdds2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of the input
XCPY2 nb ISTARVE vdds2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of the input
XCPY3 nb ISTARVE vdds2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of the input
XDNB1 nb nb nbs VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starver unit
XDNB2 nb nb nbs VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starver unit
XDNB3 nb nb nbs VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starver unit
XDNB4 nb nb nbs VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starver unit
XDNB5 nb nb nbs VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starver unit
XDNB6 nb nb nbs VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starver unit
XDNB7 nb nb nbs VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starver unit
XDNB8 nb nb nbs VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starver unit
XSWNB nbs en2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, 1 mV at three times the input
* The diodes' sources are pulled up while parked. Left open, they charged
* through the diodes and drew about 1 uA for 0.5 us after each stop.
XPKNS nbs en2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against ff_hot off leakage
XPKNB nb en2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks NMOS starvers fully on, 0.2 pF of gates in ns

* PMOS bias from four starver units on nb, 1.5 times the input
XCPN1 pb nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starver unit
XCPN2 pb nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starver unit
XCPN3 pb nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starver unit
XCPN4 pb nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starver unit
XDPB1 pb pb pbs VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starver unit
XDPB2 pb pb pbs VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starver unit
XDPB3 pb pb pbs VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starver unit
XDPB4 pb pb pbs VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starver unit
XSWPB pbs enlb VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, few mV at 1.5 times the input
XPKPB pb enlb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks PMOS starvers fully on

* ring, stage 0 is a NAND with the latched enable
XR0_SP r0p pb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, 3/8 of the input
XR0_P1 n0 n4d r0p VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against ff_hot off leakage
XR0_P2 n0 en2 r0p VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against ff_hot off leakage
XR0_N1 n0 n4d r0a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XR0_N2 r0a en2 r0n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XR0_SN r0n nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 3/8 of the input
XR1_SP r1p pb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, 3/8 of the input
XR1_P n1 n0 r1p VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against ff_hot off leakage
XR1_N n1 n0 r1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XR1_SN r1n nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 3/8 of the input
XR2_SP r2p pb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, 3/8 of the input
XR2_P n2 n1 r2p VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against ff_hot off leakage
XR2_N n2 n1 r2n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XR2_SN r2n nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 3/8 of the input
XR3_SP r3p pb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, 3/8 of the input
XR3_P n3 n2 r3p VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against ff_hot off leakage
XR3_N n3 n2 r3n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XR3_SN r3n nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 3/8 of the input
XR4_SP r4p pb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, 3/8 of the input
XR4_P n4 n3 r4p VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against ff_hot off leakage
XR4_N n4 n3 r4n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XR4_SN r4n nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 3/8 of the input

* The RC delay adds about 15 ns a period whatever the current, which keeps
* the period near 25 ns at 7.5 uA. A current limiter tracked the corners far
* worse.
XD1_N d1 n4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar on slow edges
XD1_P d1 n4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar on slow edges
* The capacitor slows the edge on d1. A fast edge there made the kit
* flip-flops of the sequencer lose counts in the whole-circuit wake-up at
* ff_hot and 100 nA.
XCD1 d1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF
XD2_N d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the RC, unstarved
XD2_P d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the RC, long for leakage
XRD d2 n4d VSS sky130_fd_pr__res_high_po w=0.35 l=45 $ about 42 kOhm
XCD n4d VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, linear

* Enable latch, open only while n0 is high. A stop that arrives in the
* clock's high phase waits for the ring's own falling edge, and every
* parking control follows the latch, so no runt is cut from CLK.
XLT_N EN n0 enl VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, beats the keeper from a weak kit gate
XLT_P EN n1 enl VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, beats the keeper from a weak kit gate
XLI_N enlb enl VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the parking switches
XLI_P enlb enl VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the parking switches
XLK_N enl enlb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to an and2_0 at ss_cold
XLK_P enl enlb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, beats the default
* Default towards parked. On a supply ramp the latch otherwise comes up
* enabled below the PMOS threshold, and the ring crawls with no floor current. The stack
* loses to the keeper and to an and2_0 at full supply, and wins below 1 V,
* where the NMOS threshold is the lower one.
XDF1 enl VDD df1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak default, W=0.5 solves at ss_cold
XDF2 df1 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak default, W=0.5 solves at ss_cold
* Kill. BIAS_OK low clears the latch in any phase, because PD, a lost IREF
* and a brown-out also cut the starve current and the ring would crawl to
* its edge. The sequencer is held cleared then, so a short CLK pulse is harmless.
XKI_N kill BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XKI_P kill BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XKL enl kill VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the keeper and the pass gate
XE2_N en2 enlb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the parking switches
XE2_P en2 enlb VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the parking switches

* clock buffer, low while parked
XB1_N b1 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short enough to keep n1 light
XB1_P b1 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short enough to keep n1 light
XB2_N CLK b1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight clock pins and wire
XB2_P CLK b1 clks VDD sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight clock pins, long for leakage
* The last stage is a NOR with enlb. Below the PMOS threshold the parked
* ring leaves n1 near half the supply, and a plain buffer passes it to CLK.
* The switch sits outside the ring, so the period does not move.
XB2_S clks enlb VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ with XB2_P, the old rise time
XB2_K CLK enlb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds CLK low while parked
.ends soalume_timer
