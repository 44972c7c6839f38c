# Hysteresis over mismatch

The hysteresis of a channel is a switched copy of the mean. The core divides the mean by 192 in three steps:
one finger on SUM sinks a sixth of the mean from a diode of four pfet_01v8_lvt fingers, one more such finger
(XP5) sources a quarter of that into the eight-finger diode HREF, and each channel's threshold cell holds one
finger on HREF (XH). The comparator closes its switch onto node C while OUT is low, so the rising trip carries
the extra mean/192 and the falling trip does not. Without mismatch the mismatch testbench reads a loop of
0.60 % at tt, 0.57 % at ss_cold and 0.63 % at ff_hot.

## The lost half of a loop

The crossings record (Crossings of the operating range, section Mismatch at the extreme corners) lists one
ff_hot sample with 0.32 %. We could not rebuild that run. The mismatch testbench at the present tree, at the
commit that the record names (a0e7a6a) and at the next one that changed the channel (0b26fa7) gave the
figures below, none of which matches the record. The record's run therefore came from a tree that no commit
holds, and its draws are lost.

| Tree | Corner | Samples | Trip ratio sigma | Hysteresis over the samples |
|---|---|---|---|---|
| Record | ff_hot | 30 | 1.14 % | 0.32 % to 0.65 % |
| a0e7a6a | ff_hot | 30 | 1.31 % | 0.573 % to 0.669 % |
| 0b26fa7 | ff_hot | 30 | 1.18 % | 0.590 % to 0.673 % |
| present tree, before the change below | ff_hot | 30 | 1.21 % | 0.576 % to 0.660 % |
| a0e7a6a | ff_hot | 60 | 1.29 % | 0.446 % to 0.669 % |

The 60-sample run of a0e7a6a held one outlier of the same kind, sample 52 with 0.446 %, while the next lowest
sample read 0.573 %. Its falling edge came at a ratio of 1.0129 with node C still at 1.387 V, far above the
comparator's switching level of about 1.0 V. Node C had been falling by 7 mV a point, and the next point lay on
the lower branch. The log holds no gmin stepping or other sign of a failed point, so Newton converged from the
upper branch to the lower one although the upper branch goes on. The same deck with a 0 V source in series with
one gate of the comparator (XMP1, a change of matrix and nothing else) read 0.627 %, and its upper branch went on
to node C at 1.04 V, 13 points later. Sweeps of the same sample with steps of 0.5, 0.7, 1.3 and 2 mV read 0.634 %,
0.623 %, 0.626 % and 0.613 %. The loss is a property of one sweep's points, not of the circuit.

Such a jump shortens the loop and moves its centre, because a sweep can leave its branch before the fold but
never after it. The same happened at the present tree. In the second sweep added below, tt sample 19 read
0.322 % and tt sample 27 read 0.419 %, while the first sweep of the same runs read 0.575 % and 0.600 %.

## What was ruled out

We also looked for a circuit mechanism. Each device of channel 0's comparator and threshold cell got a gate
source of plus and minus five times its threshold sigma in the ff_hot testbench without mismatch. None moved the
loop by more than one sweep step (0.014 pp) except XH, which moved it by +0.028 pp and -0.042 pp for ±3 mV. The
hysteresis switch at ±142 mV, the power-down clamp on node C and the node C follower did not move it at all.
Gate sources of up to ±0.4 V on the lvt input device XMN2, which shift the comparator's switching level across
most of node C's range, narrowed the loop by 0.043 pp at most. Leakage at 105 C is common to both edges,
because node C sits at the same level at both folds. Gmin stepping after failed points does not lose the
branch either. With the iteration limit cut from 200 to 20 every one of the 30 ff_hot samples read the same
loop as before.

## Where the spread comes from

The same samples are the narrowest at every corner (17, 15, 19 and 28), so the spread comes from the divider
that all eight channels share. In sample 17 at ss_cold XP5 drew -4.07 mV against -0.10 mV for the average of
its diode, about two of its sigma of 1.93 mV. A gate source that cancels XP5's draw takes that sample from
0.507 % to 0.550 %, against 0.574 % without mismatch. The spread of the loop is 3.6 % to 5.4 % of its width, a
little below the 7 % estimated for the switched current, and the narrowest sample of 30 at each corner lies
at least 0.15 pp above 0.35 %. The divider sits in the drawn core, so a larger XP5 would be a change of the core
layout, which this margin does not call for.

## Change

The circuit is unchanged. The mismatch testbench now sweeps the loop twice, the second time on points half a step
away from the first, and writes both sweeps to one file. The trip measurement takes the latest rising and the
earliest falling edge of the sweeps in the file. A file with one sweep reads as before, so the trim and model
testbenches, which use the same measurement, are not affected. The second sweep doubles the cost of a run,
from about 14 s to about 28 s.

Hysteresis in every sample of at least 0.35 %, three times the rms noise at node C, is a row of the project's
own with 30 samples at tt and 10 samples at ss_cold and ff_hot. The trip ratio sigma at ss_cold and ff_hot over
10 samples is held to the specification's 2.5 %.

## Results

Mismatch testbench with two sweeps, schematic except for the extracted core, code 7, 1 uA mean,
`signoff sim signoff/soalume.toml mismatch --corner C --samples N` on the commit d9335bb circuit.

| Corner | Samples | Trip ratio sigma | Hysteresis, narrowest sample | Hysteresis, widest sample |
|---|---|---|---|---|
| tt | 30 | 1.43 % | 0.562 % (sample 17) | 0.657 % |
| ss_cold | 10 | 1.91 % | 0.541 % (sample 7) | 0.625 % |
| ff_hot | 10 | 1.29 % | 0.605 % (sample 7) | 0.659 % |

The 50 runs took 22.7 CPU minutes. With one sweep the same circuit read 1.43 %, 1.79 % and 1.21 % over
30 samples at tt, ss_cold and ff_hot, and its narrowest samples were 0.549 %, 0.507 % and 0.576 %. The
trim testbench's hysteresis row and the decision delay were not rerun, because no device changed.
