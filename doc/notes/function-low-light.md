# Function runs at low light

The function testbench at 100 nA mean spent most of its 13 to 18 CPU minutes in the wake-up, where the time
step stays near 1 ns while the timer counts for 12 us to 19 us. The wake-up at 100 nA is the wake-up testbench's
job, so the function testbench now wakes the macro at 1 uA and dims the light to the test level before the
first code. The codes and their checks are unchanged. A run at 100 nA now takes about 4 to 6 CPU minutes.

## Two failures on the way

A dim from 1 uA to 100 nA within 1 us gave 8 wrong bits at tt. The copies follow the light at once, but SUM
with its 40 pF and more settles at the pace of 100 nA, so for a few microseconds the threshold stood far above
the lit channels and every output fell, then rose again. An LED never dims that fast, so the bench
now dims exponentially over 30 us, starting 6 us after PD falls, and the codes start at 60 us.

The first exponential dim started 4 us into the run instead of 16 us. ngspice expands each brace expression of
a behavioural source in place without parentheses, so `time - {tu+6e-6}` became `time - (tu) + 6e-6`. The start
time is now a parameter of its own (`dim`), which expands as one number.

## Hysteresis taps

With the first threshold cells in the channels, the run at 100 nA and ff_hot gave 8 wrong bits, all of them
chatter on falling decisions: an output fell, rose and fell again within some tens of nanoseconds. The
hysteresis switch joins H to node C while OUT is low, and each H then carried the 20 fF estimated for a wire
from the core to its channel. The same run with the H loads removed gave no wrong bit, and so did the run with
the hysteresis copies moved into the channels (`signoff sim` on copies of commit 6f42b4c). The copies now sit
beside their switches, and the long wire is the static HREF gate line.

## Superseded

The function testbench first started from the state after wake-up at its own light level, and now wakes from
power-down at its own light level (awake start note), so the dimming is gone from it. The two failures above
stay as a record.
