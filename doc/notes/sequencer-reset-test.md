# Reset test with the clock parked

The reset test starts the sequencer with every register unknown, applies the clear and counts the output bits (out, bgood and osc_en) that are unknown afterwards. Its first version sampled the outputs at three instants and kept the clock running while PD was high. In the macro the timer is parked whenever `osc_en` is low, so no clock edge arrives during power-down, and a register without a clear is still unknown there.

We checked the test against mutations of a scratch copy of `rtl/soalume_sequencer.sv`, compiled with Icarus against the old and the new testbench.

| Mutation | Old test | New test |
|---|---|---|
| none | 0 | 0 |
| `ready` without its clear | 11 | 12 |
| `count` without its clear | 1 | 2 |
| OUT taken from a register without a clear | 0 | 8 |
| `osc_en` gated by a register without a clear | 0 | 3 |
| `sync` without its clear | 0 | 0 |

The old test missed both output registers, because the running clock filled them with known values before its first sample.

## Fix

The testbench clock now runs only while `osc_en` is high and is parked low otherwise, as the ring is, so an unknown `osc_en` stops it. Every output bit is sampled every 0.25 ns from just after the first clear to the end, and each bit that is ever unknown counts once. The test goes through the clear by PD, a first count, a clear by bias_ok after `ready` and a second count, and counts a missing BGOOD after either count as well.

A `sync` without its clear leaves every output known, so the reset test cannot see it. The self-checking bench catches it with 13 failures, because the synchroniser then holds its ones through a clear and the count starts two edges early.
