* Bench reference current: a PMOS mirror from VDD, so the pin sees a real compliance limit
.subckt iref_source VDD OUT iref=1u
iset gate 0 {iref}
xdiode gate gate VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout OUT gate VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends iref_source
