* Bench photodiode: light and dark current behind a kit junction diode
.subckt pd_model K A iph=1u idark=10p
* 41.5 um square, about 2.0 pF at 0.3 V reverse (tt)
XD A K sky130_fd_pr__diode_pw2nd_05v5 area=1722 perim=166
IPH K A dc {iph+idark}
.ends
