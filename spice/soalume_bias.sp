* soalume_bias: IREF diode, cascode and load bias rails, timer floor, bias_ok
.subckt soalume_bias VDD VSS IREF PD PDA PDB VBN VBP VBPC VBNC IFLOOR BIAS_OK

* power-down buffers
XPDI_N pdn PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
XPDI_P pdn PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XPDA_N pda_bias pdn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clamps of the bias
XPDA_P pda_bias pdn VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long against ff_hot off leakage
XPDB_N pdb_bias pda_bias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clamps of the bias
XPDB_P pdb_bias pda_bias VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long against ff_hot off leakage

* reference diode
XSWI IREF pdb_bias VBN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ few mV drop at 1.2 uA
XSWIP IREF pda_bias VBN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps IREF flowing near 1 V, where the NMOS alone starves it
XDIN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ interface unit, 1 uA
XCLN VBN pda_bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, low leakage length

* VBP branch, 1 uA
XSNP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of IREF
XDIP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ interface unit, 1 uA
XCLP VBP pdb_bias VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, low leakage length

* VBPC branch, 2 uA for slew into the cascode gates
XSNC1 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of IREF
XSNC2 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of IREF
XDPC1 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=5.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drop near 1.0 V, 0.82 V to 1.1 V over corners
XDPC2 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=5.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second unit, 1 uA each
XCLPC VBPC pdb_bias VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, 16 cascode gates

* VBNC branch, the core's cascode and mirror replica at 1 uA
XSPN VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of VBP
XDNC1 VBNC VBNC vbnc_mid VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the core's cascode
XDNC2 vbnc_mid vbnc_mid VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lower diode of the core's stack
XCLNC VBNC pda_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, 18 cascode gates
XCLNM vbnc_mid pda_bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, low leakage length

* timer floor, 1/32 of IREF
XFL1 IFLOOR VBN fl1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eight in series make L = 32
XFL2 fl1 VBN fl2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit
XFL3 fl2 VBN fl3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit
XFL4 fl3 VBN fl4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit
XFL5 fl4 VBN fl5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit
XFL6 fl5 VBN fl6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit
XFL7 fl6 VBN fl7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit
XFL8 fl7 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit

* Default pulls. A bias of their own, with no part in IREF, so that each
* detector reads not-ok whenever the rail it watches carries no current.
* The power-down switch sits below the stack, which keeps every stack node
* at VDD in power-down.
XDF1 df1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight in series, about 70 nA from the supply alone
XDF2 df2 VSS df1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XDF3 df3 VSS df2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XDF4 df4 VSS df3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XDF5 df5 VSS df4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XDF6 df6 VSS df5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XDF7 df7 VSS df6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XDF8 df8 VSS df7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XDFS vdefn pdb_bias df8 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off in power-down
XDFN vdefn vdefn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode of the NMOS defaults
XDFCN vdefn pda_bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, low leakage length
XDFC vdefp vdefn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half copy feeds the PMOS diode
XDFP vdefp vdefp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode of the PMOS defaults
XDFCP vdefp pdb_bias VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, long against ff_hot off leakage

* rail detectors, each a copy of its rail racing a share of IREF plus a default
XOKP_P okp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1/4 of VBP branch in the 1 um bin
XOKP_N okp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/8 of IREF, the half mark
XOKP_D okp vdefn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ default, half the default bias
XOKPC_P1 okpc VBPC okpc_p VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ with XOKPC_P2, 1/4 copy of a VBPC diode
XOKPC_P2 okpc_p VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series half, L=22 in all
XOKPC_N okpc VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/8 of IREF, the half mark
XOKPC_D okpc vdefn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ default, half the default bias
XOKNC_N oknc_b vbnc_mid VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/4 copy of the lower VBNC diode
XOKNC_P oknc_b VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1/7 of VBP branch in the 1 um bin
XOKNC_D oknc_b vdefp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ default, same as the PMOS diode

* detector clamps
XCLOKP okp pda_bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, minimum
XCLOKPC okpc pda_bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, minimum
XCLOKNC oknc_b pdb_bias VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against ff_hot off leakage

* IREF check, low while VBN sinks well above the default. VBP takes no part,
* because the channels' release kicks VBP and the check clears the latch.
XOKN_N okn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x copy, passes early in the wake-up
XOKN_D okn vdefp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ default, same as the PMOS diode
XCLOKN okn pdb_bias VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against ff_hot off leakage

* Brown-out detector. The sense device turns on near the kit PMOS threshold,
* so it tracks the supply that the PMOS diodes of the bias need. Its pull-down
* is a share of IREF plus a stack with its gate on VDD, which wins at any
* supply below the PMOS threshold, with or without IREF. Once the supply is
* good a second, weaker sense path is added for 35 mV to 50 mV of hysteresis.
XBOS bos pda_bias VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in power-down
XBO1 bod VSS bos VDD sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense, wide for little overdrive, rising trip at most 1.44 V with slow PMOS at -40 C
XBOH1 boh1 bod_b bos VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hysteresis switch
XBOH2 boh2 VSS boh1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hysteresis path, three in series
XBOH3 boh3 VSS boh2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series unit
XBOH4 bod VSS boh3 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series unit
XBON bod VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/2 of IREF, fast enough to clear in a 0.5 us dip
XBOD1 bod VDD bod1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eight in series, wins below the PMOS threshold
XBOD2 bod1 VDD bod2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit
XBOD3 bod2 VDD bod3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit
XBOD4 bod3 VDD bod4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit
XBOD5 bod4 VDD bod5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit
XBOD6 bod5 VDD bod6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit
XBOD7 bod6 VDD bod7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit
XBOD8 bod7 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series unit
XCLBO bod pda_bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, minimum
XBOI_N bod_b bod VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, trips high
XBOI_P bod_b bod VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, so a brown-out clears at ss_cold near 1.2 V

* IREF present and awake
XIOK_N1 iref_ok okn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, long for slow input
XIOK_N2 iref_ok pda_bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, long for slow input
XIOK_P1 ben1 okn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, long for slow input
XIOK_P2 iref_ok pda_bias ben1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, long for slow input
XIBAD_N iref_bad iref_ok VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XIBAD_P iref_bad iref_ok VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XOKPI_N okp_b okp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XOKPI_P okp_b okp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XOKPCI_N okpc_b okpc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XOKPCI_P okpc_b okpc VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XINC_N oknc oknc_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XINC_P oknc oknc_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input

* Start-up boosts pull a rail toward its level while its detector reads
* below half current. They stay armed while IREF and the supply are good,
* so that the kick of the channels' release on VBPC and VBNC recovers fast.
XBEN_N1 boost_en iref_bad VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XBEN_N2 boost_en bod_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XBEN_P1 bst1 iref_bad VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XBEN_P2 boost_en bod_b bst1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XBENI_N boost_en_b boost_en VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBENI_P boost_en_b boost_en VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XBP1 VBP boost_en bp1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, short
XBP2 bp1 okp_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets about 10 uA
XBPC1 VBPC boost_en bpc1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, short
XBPC2 bpc1 okpc_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 20 uA into 16 cascode gates
XBNC1 VBNC boost_en_b bnc1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, short
XBNC2 bnc1 oknc VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 10 uA into 18 cascode gates

* all good: three rails, IREF and the supply
XNA1 okb okp na1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNA2 na1 okpc na2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNA3 na2 oknc na3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNA4 na3 boost_en VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNP1 okb okp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNP2 okb okpc VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNP3 okb oknc VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNP4 okb boost_en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input

* Agreement filter. A share of IREF empties the capacitor while everything
* reads good, and any disagreement refills it at once, so the latch sets only
* after about 0.2 us of agreement. VBN has no boost, so the time holds.
XFLA_N okay okb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XFLA_P okay okb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XFLI flt VBN flti VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/8 of IREF
XFLS flti okay VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XFLR flt okay VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ refills in ns
XFLC flt VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, the inverter gates add about as much
XSET_N set flt VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limits crowbar on the slow input
XSET_P set flt VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limits crowbar on the slow input

* Wake latch. PD or a missing IREF (iref_bad) or a brown-out (bod_b) clears
* it and wins over the set. The rail detectors only set it, because the
* channels' release kicks VBNC and VBPC, and a live detector cleared the
* latch, re-clamped the channels and set it again, over and over.
XLQ_N1 awake iref_bad VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset wins
XLQ_N2 awake bod_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset wins
XLQ_N3 awake asleep VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XLQ_P1 lq1 iref_bad VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XLQ_P2 lq2 bod_b lq1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XLQ_P3 awake asleep lq2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XLS_N1 asleep set VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set
XLS_N2 asleep awake VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XLS_P1 ls1 set VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XLS_P2 asleep awake ls1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage

* release of the channels, core and comparators
XRLA_N PDA awake VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives every clamp in the channels and core
XRLA_P PDA awake VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long against ff_hot off leakage
XRLB_N PDB PDA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives every clamp in the channels
XRLB_P PDB PDA VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long against ff_hot off leakage

* BIAS_OK is buffered from the latch itself. Taken from PDA, whose load is
* large, it followed the supply up while PDA lagged below 1 V on a ramp.
XOKA_N ok_b awake VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XOKA_P ok_b awake VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XOK_N BIAS_OK ok_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one logic load
XOK_P BIAS_OK ok_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
.ends soalume_bias
