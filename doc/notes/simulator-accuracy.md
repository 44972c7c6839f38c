# Sequencer miscounted on transistors

In the first whole-circuit runs BGOOD rose after 11 timer clocks in one testbench and not at all after 84 in
another, while the sequencer alone, clocked by an ideal source, set `ready` on edge 34 as designed (the count of that time). Saving the
counter bits showed them jumping from 0 to 7 and then to 5 on single clock edges, with the flip-flop outputs
switching within the time step in which CLK left VSS.

The cause was the simulator, not the logic. At ngspice's default reltol of 1e-3, the kit's dfrtp_1 flip-flops
clocked by the timer's ring lose their state across the large time steps that the rest of the circuit allows.
Capping the time step at 0.5 ns did not cure it, and reltol of 1e-4 did: the same 2.7 us run then counted
0, 0, 1, 2 and onwards, one step an edge. The configuration now sets reltol=1e-4 for every simulation, which
roughly doubles the number of time points of the whole-circuit testbenches.

Letting the maximum time step grow with the run length (a fiftieth of the time unit, 20 ns at 1 uA and 200 ns at
100 nA) let the 100 nA runs finish within the hour, but the count went wrong again at 1 uA: BGOOD rose 2.0 us
after PD in the function testbench and 3.1 us after it in the wake-up testbench at tt, which run the same
wake-up. A 2 ns cap made the two agree, but it was later found to lose counts as well, and the testbenches now
pace the step only while the timer runs (see "Flip-flops that miscount at long time steps").
