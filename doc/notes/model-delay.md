# The model's decision delay

The model bench measures tau as the time that copy 1 of one front end takes to reach 63 % of a step from 1 uA to
1.2 uA, so tau belongs to the photocurrent mirror. The model first applied it to each output instead, after the
comparison. That lag set the output's settling rather than the currents being compared, and the threshold,
which sums copy 2 of every channel, did not lag at all. The lag now sits on each channel's mirrored current and
is shared by both copies, as the two copies share the mirror's gate. The output keeps a 1 ns settling of its own
so that the hysteresis loop is not purely algebraic in a transient. The trip ratio is a DC figure and did not
move (`agreement_pp` 0.0568 at tt before and after).

With the delay bench's stimulus the model decides in about 0.72 tau on both edges, 0.123 us at tt against the
transistors' 0.744 us (the table is in the Model sweeps document, section Decision delay). The transistors'
rising delay is 0.40 us and their falling delay 0.74 us. The difference is the comparator's own settling (node C
and the hysteresis net H, see the Core layout note, section Failures met), which the model leaves out, so the
model's delay is not a stand-in for the transistors'. A comparator time constant measured on the compare block
would close most of the gap but needs a new model parameter. It has not been tried.
