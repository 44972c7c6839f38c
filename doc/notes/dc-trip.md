# Trip points from DC sweeps

The mismatch testbench, the trim search and check, and the transistor trip of the model bench find channel 0's
trip from one DC sweep. Channel 0's light runs from the low end of its window to the high end and back in
one `dc` analysis (a triangle of a swept bench voltage), so each point starts from the solution of the point
before. The comparator's hysteresis is a static fold, and a sweep that follows its branch sees the rising
trip on the way up and the falling trip on the way down. A slow transient ramp measures the same fold, but
with a lag that grows with the ramp rate, and at four to six times the cost.

The timer is parked during the sweeps (EN low), as the sequencer parks it once BGOOD is set. The wake latch
in `soalume_bias` is set in a DC solution because every detector reads ok, and every sweep point checks that
BIAS_OK is high. A run whose operating point fell back to a transient fails, because that leaves latches
undecided.

## Why the first DC testbench failed

The first trip testbench of the core swept channel 0 up and down and found no hysteresis. The cause is the
HSPICE compatibility mode (`ngbehavior=hsa`) that signoff's start-up file sets for the kit. In that
mode ngspice starts every DC point from a fresh operating point, not from the previous point. That costs about
as many Newton iterations as a full operating point (28 a point against 3 in a DC sweep of `soalume_bias`
alone) and lands the comparator on either branch.

The fix is in the control section of every DC trip deck. Once the netlist is read, the deck writes an empty
command script, sets `ngbehavior=a` and sources the script, which makes ngspice read its compatibility flags
again. The sweep then follows its branch, and a whole sweep of 2001 points takes 10 s to 14 s at tt. The models
have already been read in HSPICE mode, so the devices do not change.

A DC sweep run after a transient in the same ngspice session held channel 0's output low up to a ratio of
1.069, far above its trip. Every DC trip deck therefore runs its sweeps in a session of their own, and the
model bench keeps the front end's transient in a separate deck.

## DC against transient

All three runs are at tt on the schematic, code 7, without mismatch, 1 uA mean.

| Run | Rising trip | Falling trip | trip_pct | Hysteresis | ngspice analysis time |
|---|---|---|---|---|---|
| DC sweep of the mismatch testbench, ±8 %, 2001 points | 1.00441 | 0.99839 | 0.140 % | 0.602 % | 14 s |
| previous mismatch testbench, transient ramp ±8 %, 1 ms each way | 1.00603 | 0.99706 | 0.155 % | 0.897 % | 60 s |
| slow transient ramp ±2 %, 4 ms each way, 1 us largest step | 1.00461 | 0.99827 | 0.144 % | 0.634 % | 58 s |

The three runs come from copies of the mismatch testbench without mismatch, each run with `signoff sim` at tt
on one snapshot of the schematics outside the project. The DC check of the trim bench at tt (`signoff sim
signoff/soalume.toml trim --corner tt`, ±2.5 % at code 7) reads the same 0.60 % wide loop, with its edges at
1.00440 and 0.99841.

The centre agrees within 0.015 pp with the fast ramp and within 0.004 pp with the slow one. The hysteresis of
the ramps is wider by their lag, 0.30 pp at the mismatch testbench's old rate and 0.03 pp at a rate sixteen
times slower, so the DC sweep gives the limit that slower ramps approach. The trip testbench note
found the same trend (0.66 % at 1.2 ms ramps over ±3 % and 0.62 % at 4.8 ms).

The same holds with mismatch. The first four samples of the mismatch row were run twice on one snapshot of
the schematics outside the project, with the previous transient testbench and with the DC sweep, each with
`signoff sim signoff/soalume.toml mismatch --corner tt --samples 4`. The seeds and so the draws are the same.

| Sample | trip_pct, transient | trip_pct, DC | Hysteresis, transient | Hysteresis, DC |
|---|---|---|---|---|
| 1 | 0.995 % | 0.985 % | 0.877 % | 0.586 % |
| 2 | 1.298 % | 1.279 % | 0.907 % | 0.614 % |
| 3 | -0.152 % | -0.168 % | 0.947 % | 0.658 % |
| 4 | 2.316 % | 2.302 % | 0.880 % | 0.570 % |

The DC trip lies 0.010 pp to 0.019 pp below the ramp's in every sample, far below the spread between samples.
The whole row with the DC sweep (`signoff sim signoff/soalume.toml mismatch --corner tt`, 30 samples,
schematic) reads a sigma of 1.18 %. Its draws are not those of the datasheet's earlier 1.60 %, because the
schematics have gained devices since, which moves every draw.

Note that the trim bench's `hysteresis_pct` row (0.5 % to 0.8 %) was judged on the ramp's wider reading
before and is now judged on the static width.

## Comparator offset testbench

The model bench reads the comparator's offset from a DC sweep of the current into node C. With H on a 1 GOhm
resistor the offset held that resistor's current. Loading H with the core's hysteresis copy, as in the
channel, left node C between two ideal current sources. Below the threshold node C then had no defined
voltage, and at ss_cold the sweep jumped onto the unstable middle branch of the hysteresis loop, where the
output sat near 0.45 V. Node C is now sunk by the channel's own threshold cascode fed by the core's mirror,
and a 0 V source senses that threshold current. When node C snaps, the threshold current steps with it, so
each trip is divided by the threshold current at the last point before the edge. The offset then reads
-0.005 % at tt, within the sweep's 0.01 % resolution of zero, and the model agrees with the transistors
within 0.06 pp at all three corners.
