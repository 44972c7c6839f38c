* Output pin load: 20 fF of wiring plus one kit inverter
.subckt pin_load Y VDD VSS
cload Y VSS 20f
xinverter Y VSS VSS VDD VDD unused sky130_fd_sc_hd__inv_1
.ends pin_load
