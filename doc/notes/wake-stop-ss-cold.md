# Wake-up run that stops at ss_cold and 5 uA

With the step paced at about 1 ns while the timer runs, the wake-up testbench at ss_cold and 5 uA mean stops
shortly after PD falls. ngspice reports a timestep too small (down to 2.5e-20 s), and the run gives no figure, so
the row `wakeup_false_edges_range` is open.

With the first bias the stop came 0.63 us after PD fell, with trouble at node `pd`. The same deck with the pacer
removed and a plain cap of 0.5 ns stopped at the same time, while caps of 2 ns and 1 ns (no pacer) ran through,
so the 2 ns runs of the first version stepped over the event. Changing the pacer period to 10 ns, the largest
step to a hundredth of the time unit, or the print step to 1 ns did not move the stop. These runs used copies of
the deck outside the repository.

## Cause

With the reworked bias (brown-out detector, agreement filter, latch cleared only by PD, IREF or the brown-out)
the run still stops, now at 1.812 us, 20 ns after BIAS_OK rises, with trouble at node `in0`. A copy of the deck
that also saved the pins and the first channel shows what happens at the release:

| Node | Clamped, 1.79 us | At the stop, 1.812 us |
|---|---|---|
| IN0 (6 uA) | −0.057 V | −0.100 V and falling |
| IN1 (4 uA) | −0.038 V | −0.067 V |
| GATE of channel 0 | 0.003 V | 0.31 V, rising at about 17 V/us |
| D1 of channel 0 (cascode source) | 0 V | −0.26 V |
| VBNC | 1.38 V | 1.54 V after a kick to 1.66 V |

The stop belongs to the release of the channels, not to the bias detectors or the boosts. When PDA falls, the
pin clamp lets go while the regulation amplifier still has to charge the common-gate gate from VSS. Until that
gate reaches about 0.45 V the common-gate device carries almost none of the photocurrent, so 6 uA pulls the pin
below VSS at about 3 V/us, and the falling clamp gates kick D1 and the pins further down through their overlap
capacitance. Our reading, which no run has shown at the level of single devices, is that the junctions on the
pin and on D1 begin to conduct forward there and ngspice cannot follow them. At 1 uA the pin moves five times
slower and the gate is ready first, so the 1 uA wake-up at ss_cold runs through (4.75 us, 34 clock edges, no
false edge).

The fix belongs to the input stage, not to the bias block.

Since the timer powers up parked, the same stop also ends the tt wake-up run at 5 uA (1.68 us) and the ss_cold
function run at 5 uA (1.81 us), both about 20 ns after the release, with trouble at `in0` (clean-clone CI run of
commit 74a1483). Before that change both ran through, so the event sits close to what ngspice can follow and
small changes in timing move it in or out of a run.

## A fix that was tried and not kept

The KICK signal of the input stage, high from the release until the mirror conducts, was made to drive a long
NMOS (W=0.42 L=4) from VDD to the common-gate gate as well, so that the gate comes up without waiting for the
amplifier's 0.5 uA. On a copy of commit 406f2aa with that device, `signoff sim` ran the three stopping runs
through: wake-up at 5 uA in 1.99 us at tt and 2.55 us at ss_cold, no false edge and 34 clocks each, and the
ss_cold function run at 5 uA with no wrong bit. The clean-clone CI run of that change (commit 9ed0ac1) showed
its cost, though. Every function run and the wake-up runs at 5 uA passed, but the wake-up at 1 uA grew to
4.95 us at ss_cold (4.74 us without the device), and the ss_cold wake-up at 100 nA and the ss_cold dip ran past
12 and 10.7 CPU minutes (7.4 and 6.7 without it). That run was stopped there and has no verdict. The change was
reverted.

## Fix

The pin clamp now lets go after the gate clamp. Its gate PCL rises with PD at once and falls through a
current source at 1/8 of the bias unit (VBN), so it reaches the clamp's threshold some 60 ns after PDA falls.
The pin stays at VSS while the amplifier charges GATE, and the delay is set by a bias current as the gate's
charging is, so the two track over the corners. A copy of the deck with an ideal 50 ns RC in the clamp's gate
showed the mechanism first (wake-up at tt and 5 uA 1.95 us, at ss_cold 2.53 us).

With the three devices in `soalume_input`, `signoff sim` ran every stopping case through:

| Run | Result |
|---|---|
| wakeup, tt, 5 uA | 2.00 us, 34 clocks, no false edge |
| wakeup, ss_cold, 5 uA | 2.58 us, 34 clocks, no false edge |
| function, ss_cold, 5 uA | no wrong bit |
| wakeup, ss_cold, 1 uA | 4.81 us (4.74 us before), no false edge |

The 1 uA wake-up at ss_cold is 70 ns later than before, because the pin is held that much longer. The
clamp adds no static current, since its pull-up is off and its pull-down stack is off in power-down.

## The stop again, with IREF at 0.8 uA

With the bench reference at 0.8 uA, the datasheet's lowest IREF, the wake-up at ss_cold and 5 uA stopped again
at 2.005 us with trouble at `in0`. A copy of that deck that saved the pin, GATE and PCL of channel 0 showed the
delayed clamp letting go far too early. When PDB rises, XCS joins PCL to the node pcs, which sits at VSS and
carries half the channel of the long XCI. PCL fell from 1.62 V to about 0.85 V within a nanosecond, close to
the clamp's threshold, and the slow ramp that was meant to set the delay started from there. The pin then fell
to -0.100 V before the common-gate device took the photocurrent. The run stopped at exactly that voltage in every
variant. This is the sidewall junction of the kit's photodiode model crossing the forward bias where its
capacitance formula changes (php of 0.2 V times the default fc of 0.5). The same copy with the photodiode
junction replaced by a linear 2 pF capacitor ran through, and its pin turned round at -0.113 V.

We tried these on copies of the deck outside the repository:

| Change | Result |
|---|---|
| Device bypass off | stops at 2.005 us |
| trtol=1 | stops at 2.005 us |
| XCI at 1/16 of the unit (L=16) | stops at 2.075 us, since the longer XCI shares even more charge |
| XCS and XCI swapped, switch at VSS | runs through, but PDB couples PCL up to 2.03 V, above VDD |
| W=1 L=1.2 NMOS capacitor on PCL | runs through, pin lowest at -0.064 V |

## Fix

An NMOS capacitor (XCC, W=1 L=1, about 8 fF) holds PCL when XCS opens, so PCL drops only to about 1.2 V
and then ramps down at 1/8 of the bias unit as intended. `signoff sim` of the wake-up at ss_cold, 5 uA and
IREF 0.8 uA then ran through to its end with no stop. On the circuits of commit fd83d27, with the matched timer
and the wider brown-out sense, the wake-up at the three corners and three light levels with IREF at 0.8 uA and
1.2 uA ran through in all 18 runs, 28 edges and no false edge each (2.50 us at ss_cold, 5 uA and 0.8 uA).
