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

* bias_ok: each branch copy races about half of its expected current.
* Narrow pfet_01v8 devices run up to twice their W/L share, so the PMOS
* here are 1 um wide and sized from simulated currents.
XOKP_P okp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1/4 of VBP branch in the 1 um bin
XOKP_N okp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/8 of IREF, the half mark
XOKPC_P1 okpc VBPC okpc_p VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ with XOKPC_P2, 1/4 copy of a VBPC diode
XOKPC_P2 okpc_p VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=11 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series half, L=22 in all
XOKPC_N okpc VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/8 of IREF, the half mark
XOKNC_N oknc_b vbnc_mid VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/4 copy of the lower VBNC diode
XOKNC_P oknc_b VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1/7 of VBP branch in the 1 um bin

* Detector clamps. Their off-state leakage also holds the not-ok level
* when IREF is open, because the detector devices are long and leak far less.
XCLOKP okp pda_bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, minimum
XCLOKPC okpc pda_bias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, minimum
XCLOKNC oknc_b pdb_bias VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against ff_hot off leakage

* IREF check, low once VBN sinks more than VBP implies
XOKN_N okn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/2 copy of IREF
XOKN_P okn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1/7 of VBP branch, presence only
XCLOKN okn pdb_bias VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against ff_hot off leakage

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

* Start-up boosts pull a rail toward its level while its detector still
* reads below half current, because 1 uA alone slews the loads too slowly.
XBP1 VBP boost_en bp1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, short
XBP2 bp1 okp_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets about 10 uA
XBPC1 VBPC boost_en bpc1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, short
XBPC2 bpc1 okpc_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 20 uA into 16 cascode gates
XBNC1 VBNC boost_en_b bnc1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, short
XBNC2 bnc1 oknc VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 10 uA into 18 cascode gates

* bias_ok logic
XINC_N oknc oknc_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XINC_P oknc oknc_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNA1 okb okp na1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNA2 na1 okpc na2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNA3 na2 oknc na3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNA4 na3 iref_ok VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNP1 okb okp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNP2 okb okpc VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNP3 okb oknc VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
XNP4 okb iref_ok VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input
* Wake latch, set once every rail is good and cleared by PD or a missing IREF. BIAS_OK and the
* release of the channels follow the latch, not the live detectors, because the channels' release
* kicks VBNC and VBPC through the cascode gates. With live detectors that kick cleared BIAS_OK,
* re-clamped the channels and let the rails recover, over and over.
XRLI_N okay okb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRLI_P okay okb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XLQ_N1 awake iref_bad VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset wins
XLQ_N2 awake asleep VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XLQ_P1 lq1 iref_bad VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XLQ_P2 awake asleep lq1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XLS_N1 asleep okay VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set
XLS_N2 asleep awake VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XLS_P1 ls1 okay VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XLS_P2 asleep awake ls1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XOK_N BIAS_OK asleep VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one logic load
XOK_P BIAS_OK asleep VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage

* boosts run only until the latch sets
XBEN_N1 boost_en iref_bad VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XBEN_N2 boost_en awake VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XBEN_P1 bst1 iref_bad VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XBEN_P2 boost_en awake bst1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage
XBENI_N boost_en_b boost_en VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBENI_P boost_en_b boost_en VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against ff_hot off leakage

* release of the channels, core and comparators
XRLA_N PDA awake VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives every clamp in the channels and core
XRLA_P PDA awake VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long against ff_hot off leakage
XRLB_N PDB PDA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives every clamp in the channels
XRLB_P PDB PDA VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long against ff_hot off leakage
.ends soalume_bias
