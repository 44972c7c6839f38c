# Node C recovery from below the threshold

A step of channel 0 from 0.8 to 1.2 times the mean took 0.54 us at 1 uA to flip OUT0 at tt. Below the threshold,
node C fell to about 0.06 V and took the threshold mirror's drain with it, so the mirror and its cascode were both in
triode. Before node C could rise again, the channel charge of both devices had to be moved by the small
difference current, and in triode much of the mirror's gate capacitance hangs on its drain.

An lvt follower on VBN from VDD held node C at 0.18 V and brought the delay to 0.39 us. We now place a long nfet_01v8
follower from VDD with its gate on VBNC on each T output in the core, which holds node C about one VGS below VBNC,
near the mirror drain. The rising delay is 0.14 us at 1 uA with the present stand-in copies. At the trip the
follower's gate is only 0.07 V to 0.52 V above node C, below its threshold, and the trip ratios at the three corners
agree within 0.12 %.
