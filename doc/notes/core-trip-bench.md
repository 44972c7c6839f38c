# Trip testbench

The first trip testbench swept channel 0 with a DC sweep up and then down. Both directions returned the same trip,
so the hysteresis did not show, because every point started from a fresh operating point rather than from the
point before. We first blamed gmin stepping. The cause is the HSPICE compatibility mode that the kit needs, which
the DC trip note explains with its fix. This block testbench still ramps channel 0 slowly in a transient, 1.2 ms
each way over ±3 %, while the mismatch, trim and model testbenches use the fixed DC sweep.

A ramp makes the hysteresis read a little wide, because the current moves on while node C slews through the
comparator threshold. At 1 uA and tt the reading is 0.66 % with 1.2 ms ramps and 0.62 % with 4.8 ms ramps. The
mean of the two trips does not move. At 100 nA the 1.2 ms ramps read about 0.25 % wider still.

At 5 uA and ss_cold the first stand-in copy mirror (W=4 L=8 with a W=8 L=0.5 cascode) could not lift node C above
0.80 V, below the comparator threshold of 0.84 V, and channel 0 never tripped. The stand-in is now W=8 L=4 with a
W=16 L=0.5 cascode. The input block's copy 1 must be able to raise node C to at least about 1.0 V at 5 uA and
ss_cold.
