* soalume_core: averaging diode with trim, threshold, timer and hysteresis mirrors
.subckt soalume_core VDD VSS SUM MT0 MT1 MT2 MT3 MT4 MT5 MT6 MT7 HREF TMR VBNC
+ TRIM0 TRIM1 TRIM2 TRIM3 PDA

* Every matched device is one finger (nfet_01v8 W=4 L=8) and a unit is six fingers.
* A stack of two fingers in series acts as about half a finger and sets the trim LSB.

* averaging diode, seven units
XF1 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF2 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF3 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF4 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF5 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF6 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF7 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF8 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF9 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF10 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF11 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF12 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF13 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF14 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF15 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF16 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF17 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF18 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF19 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF20 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF21 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF22 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF23 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF24 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF25 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF26 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF27 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF28 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF29 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF30 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF31 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF32 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF33 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF34 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF35 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF36 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF37 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF38 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF39 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF40 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF41 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF42 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32

* fixed part unit, two fingers and a stack
XF43 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF44 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, WL 32
XF45 SUM SUM K1 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack, centres code 7 at 1.000
XF46 K1 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack, centres code 7 at 1.000

* trim segments of 1, 2, 4 and 8 stacks
XS0 SUM TRIM0 TD0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain side, long L for leakage
XF47 TD0 SUM K2 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 0 stack
XF48 K2 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 0 stack
XS1 SUM TRIM1 TD1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain side, long L for leakage
XF49 TD1 SUM K3 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 1 stack
XF50 K3 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 1 stack
XF51 TD1 SUM K4 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 1 stack
XF52 K4 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 1 stack
XS2 SUM TRIM2 TD2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain side, long L for leakage
XF53 TD2 SUM K5 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 2 stack
XF54 K5 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 2 stack
XF55 TD2 SUM K6 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 2 stack
XF56 K6 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 2 stack
XF57 TD2 SUM K7 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 2 stack
XF58 K7 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 2 stack
XF59 TD2 SUM K8 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 2 stack
XF60 K8 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 2 stack
XS3 SUM TRIM3 TD3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain side, long L for leakage
XF61 TD3 SUM K9 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF62 K9 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF63 TD3 SUM K10 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF64 K10 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF65 TD3 SUM K11 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF66 K11 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF67 TD3 SUM K12 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF68 K12 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF69 TD3 SUM K13 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF70 K13 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF71 TD3 SUM K14 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF72 K14 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF73 TD3 SUM K15 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF74 K15 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF75 TD3 SUM K16 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack
XF76 K16 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim bit 3 stack

* threshold mirrors and timer copy
* The threshold cascodes sit in the channels, beside the comparator, so node C stays short.
XF77 MT0 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF78 MT0 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF79 MT0 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF80 MT0 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF81 MT0 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF82 MT0 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF83 MT1 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF84 MT1 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF85 MT1 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF86 MT1 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF87 MT1 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF88 MT1 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF89 MT2 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF90 MT2 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF91 MT2 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF92 MT2 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF93 MT2 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF94 MT2 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF95 MT3 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF96 MT3 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF97 MT3 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF98 MT3 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF99 MT3 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF100 MT3 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF101 MT4 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF102 MT4 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF103 MT4 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF104 MT4 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF105 MT4 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF106 MT4 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF107 MT5 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF108 MT5 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF109 MT5 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF110 MT5 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF111 MT5 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF112 MT5 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF113 MT6 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF114 MT6 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF115 MT6 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF116 MT6 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF117 MT6 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF118 MT6 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF119 MT7 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF120 MT7 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF121 MT7 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF122 MT7 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF123 MT7 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF124 MT7 SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode

XF125 MTMR SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF126 MTMR SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF127 MTMR SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF128 MTMR SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF129 MTMR SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XF130 MTMR SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, matched to diode
XCTMR TMR VBNC MTMR VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, low VGS at 5 uA

* hysteresis reference, a sixth of the mean divided by 4 and by 8
XF131 HP SUM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger, mean/6
XP1 HP HP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.62 V
XP2 HP HP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.62 V
XP3 HP HP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.62 V
XP4 HP HP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.62 V
XP5 HREF HP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four, mean/24
* The copies of HREF sit in the channels beside their switches. A long H wire switched onto node C
* made the outputs chatter at 100 nA and ff_hot, so the long run is the static HREF gate line.
XF132 HREF HREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight fingers, mean/192 each
XF133 HREF HREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight fingers, mean/192 each
XF134 HREF HREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight fingers, mean/192 each
XF135 HREF HREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight fingers, mean/192 each
XF136 HREF HREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight fingers, mean/192 each
XF137 HREF HREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight fingers, mean/192 each
XF138 HREF HREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight fingers, mean/192 each
XF139 HREF HREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight fingers, mean/192 each

* power-down
XN1 PDB PDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size inverter
XN2 PDB PDA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size inverter
XN3 SUM PDA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for low leakage
XN4 HREF PDA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for low leakage
XN5 HP PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for low leakage
.ends
