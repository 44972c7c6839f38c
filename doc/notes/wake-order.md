# Channels released before the bias

The first whole-circuit run stopped 0.2 us after PD fell, with ngspice reporting a timestep too small. PDA and
PDB then followed PD, so the channels left their clamps at once while VBP was still at VDD. The regulation
amplifiers had no bias current, so each common-gate GATE node floated, and the photocurrent dragged every pin
below VSS until the photodiode junctions conducted forward. The simulator could not resolve the floating gates,
and a real part would have started its channels from an undefined state.

The bias block now drives PDA and PDB from its own bias-good logic instead of from PD. The channels, the core and
the comparators stay clamped until every bias rail carries at least half its current, and only then does the
photocurrent move from the pin clamp to the common-gate device. The bias rails keep their own clamps on the PD
buffer. With IREF open, BIAS_OK stays low and the whole macro stays clamped. The analog section then ran through
wake-up at tt without the fault (a 3 us transient with PD falling at 1 us).
