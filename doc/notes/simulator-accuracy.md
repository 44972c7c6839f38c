# Sequencer miscounted on transistors

In the first whole-circuit runs BGOOD rose after 11 timer clocks in one testbench and not at all after 84 in
another, while the sequencer alone, clocked by an ideal source, set `ready` on edge 34 as designed. Saving the
counter bits showed them jumping from 0 to 7 and then to 5 on single clock edges, with the flip-flop outputs
switching within the time step in which CLK left VSS.

The cause was the simulator, not the logic. At ngspice's default reltol of 1e-3, the kit's dfrtp_1 flip-flops
clocked by the timer's ring lose their state across the large time steps that the rest of the circuit allows.
Capping the time step at 0.5 ns did not cure it, and reltol of 1e-4 did: the same 2.7 us run then counted
0, 0, 1, 2 and onwards, one step an edge. The configuration now sets reltol=1e-4 for every simulation, which
roughly doubles the number of time points of the whole-circuit testbenches.
