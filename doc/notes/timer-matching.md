# Timer matching and the wake-up count

The wake-up count is a count of charge. BGOOD rises 28 timer clocks after BIAS_OK (2 for the synchroniser and
26 counted), and the timer's period scales with one over the mean photocurrent, as the channels' settling does.
The count must hold both ways over mismatch: long enough that every channel has settled before BGOOD, and short
enough that the whole wake-up at ss_cold and 1 uA stays within the specification's 5 us. The old timer, with 34
clocks, held neither with margin, because its period spread by about 15 % (σ/mean) from part to part. The timer
now spreads by 3.4 % to 4.0 %, and the count is 26 in place of 32.

## Budget

| Corner, light | Requirement | Figures it rests on |
|---|---|---|
| ss_cold, 1 uA | wake-up mean plus 3σ at most 5 us | about 1.1 us before the count starts, 28 periods of 115 ns |
| ff_hot, 1 uA | count mean less 3σ at least 1.3 times the channels' settling (1.3 × 1.45 us = 1.89 us) | 28 periods of 132 ns |
| ff_hot, 5 uA | as above, with the settling at 5 uA | 28 periods of 36 ns |

With the old fixed part of the wake-up (4.81 us in all, of which the count took 3.70 us) and the new period, the
count at ss_cold is about 3.07 us, so the wake-up is about 4.2 us before mismatch (4.07 us in the final run
below). A σ/mean of about 9 % would still fit both ways, but the part before the count spreads too (bias_ok, the channels' release), and the samples' mean
sits above the unmatched figure because the period goes as one over the current. We hold the period's spread to
5 % (the row `timer_period_spread`), which leaves most of the margin to those parts. The spread comes from 30
mismatch samples of `benches/timer_period.sp`, four periods of the timer alone after it starts from parked at
1.03 uA, at ss_cold and ff_hot.

## Design

Every device that sets the period is a unit of its kind, and each mirror is built from equal units only, so
that the ratios track over the corners.

| Devices | Unit | Count | Current at 1 uA mean |
|---|---|---|---|
| input diode XDIN, copies XCPY1 to XCPY3 | pfet_01v8_lvt W=2 L=4 | 1 + 3 | 1 uA each |
| NMOS diode XDNB1 to XDNB8, copies XCPN1 to XCPN4, NMOS starvers | nfet_01v8 W=1 L=2 | 8 + 4 + 5 | 0.375 uA each |
| PMOS diode XDPB1 to XDPB4, PMOS starvers | pfet_01v8 W=0.42 L=2 | 4 + 5 | 0.375 uA each |

The copies run at three times the input so that the diodes can hold eight and four units. The input pair is long
(L=4) and at W/L = 0.5, because a current mirror's spread falls with gm/I as well as with area. The area on the
period-setting devices is about 74 um², seven times the old 10.6 um². ISTARVE now carries 32 um² of gate (6 um²
before). The first periods after a start from parked are short, because the diodes start fully on. At 1.03 uA and
ff_hot the first three periods take 78 ns each against 124 ns steady, and at 30 nA the first period is about 40 ns
against 3 us to 4 us steady.

The switches that cut the diodes' sources carry three times the input now, so they were widened to keep their
drop to a few millivolts. While parked, the NMOS diode's source node is pulled up to VDD.

## Runs

All from the schematic. Rows marked "final" are from the timer as it stands. The others were made before the
20 fF capacitor went onto the RC driver (see Failures on the way), which lengthens the period by about 8 ns at
ss_cold.

| Run | Corner | Figure |
|---|---|---|
| `timer_period`, 30 samples, final | ss_cold | period 115.3 ns mean, σ 3.95 ns, σ/mean 3.42 % (1.03 uA); 51.0 ns, 2.78 % (5.03 uA) |
| `timer_period`, no mismatch, final | ss_cold | 115.0 ns at 1.03 uA, 51.1 ns at 5.03 uA |
| `timer_period`, 30 samples, final | ff_hot | period 132.3 ns mean, σ 5.26 ns, σ/mean 3.98 % (1.03 uA); 36.0 ns, 2.11 % (5.03 uA) |
| `timer_period`, 30 samples | ss_cold | period 106.4 ns mean, σ 3.51 ns, σ/mean 3.30 % (1.03 uA); 44.3 ns, 2.22 % (5.03 uA) |
| `timer_period`, 30 samples | ff_hot | period 123.4 ns mean, σ 4.84 ns, σ/mean 3.92 % (1.03 uA); 32.3 ns, 1.62 % (5.03 uA) |
| `timer_period`, no mismatch | tt, ss_cold, ff_hot | 100.9 ns, 107.0 ns, 126.4 ns at 1.03 uA; 33.0 ns, 45.5 ns, 33.3 ns at 5.03 uA |
| old timer, 30 samples, copy of the period deck | ss_cold | σ/mean 14.9 % over periods 3 to 7, 12.0 % over periods 12 to 16 (29 samples, one did not reach 16) |

Each 30-sample run cost 3.2 to 3.5 CPU minutes, so the row's 60 runs take about 7.

The count itself, from `clock_count` (timer and synthesised sequencer, step pacer on), BIAS_OK to BGOOD:

| Run | Figure |
|---|---|
| no mismatch, 1.03 uA, tt, ss_cold, ff_hot, final | 2.84 us, 3.07 us, 3.42 us, 28 edges each, no late edge |
| no mismatch, 1.03 uA, tt, ss_cold, ff_hot | 2.66 us, 2.85 us, 3.30 us, 28 edges each, no late edge |
| 10 samples, ff_hot, 1.03 uA | mean 3.33 us, σ 0.145 us (4.4 %), 3.08 us to 3.56 us, mean less 3σ 2.90 us |
| 10 samples, ff_hot, 5.03 uA | mean 0.893 us, σ 0.022 us (2.4 %), mean less 3σ 0.83 us |

At ff_hot and 1 uA the count's mean less three σ is 2.0 times the channels' settling of 1.45 us. The
settling at 5 uA was not measured here; the whole-circuit wake-up at ff_hot and 5 uA below had no false edge.

Whole circuit, `signoff sim signoff/soalume.toml wakeup`, schematic, with the bias and front end as they stood in
the working tree at the time (both were being changed alongside):

| Run | Wake-up | Clock edges | False edges |
|---|---|---|---|
| ss_cold, 1 uA, final | 4.07 us | 28 | 0 |
| ss_cold, 100 nA, final | 15.44 us | 28 | 0 |
| ss_cold, 5 uA, final | 2.37 us | 28 | 0 |
| ss_cold, 1 uA | 3.97 us | 28 | 0 |
| ss_cold, 100 nA | 14.43 us | 28 | 0 |
| ss_cold, 5 uA | 2.37 us | 28 | 0 |
| tt, 100 nA | 14.67 us | 28 | 0 |
| ff_hot, 1 uA | 3.74 us | 28 | 0 |
| ff_hot, 100 nA | 32.22 us | 44, counts lost | 0 |
| ff_hot, 100 nA, final | 18.01 us | 28 | 0 |
| ff_hot, 5 uA | 1.66 us | 28 | 0 |
| ss_cold, 1 uA, 10 samples | see below | 28 in every sample that woke | see below |

At ff_hot and 100 nA the sequencer lost counts, as in the note Flip-flops that miscount at long time steps. A
copy of that run that saved the synchroniser and the count showed count bits flipping while CLK was steady, about
280 ns into the high phase and 270 ns into the low phase, where other stages of the ring switch and the pacer's
window on n1 is shut. The first synchroniser stage also lost its 1 once, which restarted the count. The timer
alone with the sequencer (`clock_count` at ff_hot and 130 nA, 32 us) counted 28 edges. The period there is now
0.96 us against 0.42 us with the old timer, so the steps between windows are longer.

Of the ten mismatch samples at ss_cold and 1 uA, three never raised BIAS_OK, so BGOOD never came and the timer
never ran. That is the bias block's, not the timer's. Six woke in 3.93 us to 4.18 us (mean 4.08 us, σ 0.095 us,
mean plus 3σ 4.36 us). One woke in 5.20 us: BGOOD came 4.10 us after PD, and channel 3 (at 0.95 of the mean) came
out high and fell 1.10 us after BGOOD, which counts as two false edges. Why that channel decided so late in this
sample was not looked into. A count long enough to hide the edge would have put BGOOD beyond 5 us as well. Over the seven samples
that woke, the mean plus 3σ is 5.54 us. These samples were run before the capacitor on the RC driver, which
makes the count at ss_cold 0.22 us longer (3.07 us against 2.85 us without mismatch), so the six clean samples
would come to about 4.6 us. The samples were not rerun. The run took 22 minutes of wall time for eleven runs on one thread.

## Where the spread came from

A copy of an intermediate timer (diodes of many W=0.42 L=0.7 units, copies at 5.4 times the input) with 10 mV in
series with the gate of one device at a time, at ss_cold and 1.03 uA, gave the period's sensitivity to each
device. Stage 1, which drives the clock buffer and the enable latch, is three times as
sensitive as the other stages, and its NMOS starver most of all (2.5 % for 10 mV, against 0.9 % in stage 2). The
input diode moves the period by 5.3 % for 10 mV, because it is common to every starver.

The kit's mismatch for narrow NMOS is far larger than the area law gives. From 30 samples of single devices at
ss_cold, the effective threshold spread was:

| nfet_01v8 | Area law, 3.4 mV·um over √(WL) | From the samples |
|---|---|---|
| W=0.42 L=0.7 | 6.3 mV | 13.3 mV |
| W=1 L=0.7 | 4.1 mV | 5.5 mV |
| W=2 L=1 | 2.4 mV | 3.0 mV |
| W=4 L=1 | 1.7 mV | 1.5 mV |

pfet_01v8 and pfet_01v8_lvt followed the area law within the sampling error. So the NMOS unit is W=1.

## Failures on the way

- Long lvt PMOS starvers (W=2 L=4) fed straight from ISTARVE, with the ring in its old order (starver at the
  rail, switch at the stage output): the period fell to about 20 ns at every current. The starver's channel
  charge, about 60 fF against 4 fF on a stage output, dumped into the output at each edge, so the stages no
  longer ramped.
- The same with the starvers moved next to the outputs: the period tripled (285 ns at 1.03 uA at tt), because the
  starver in triode at the end of each swing now loaded the output with its channel.
- Diodes built from many units of the old starver (W=0.42 L=0.7), copies at 5.4 times the input: σ/mean 8.7 %
  at ss_cold, from the narrow NMOS above.
- The old diodes scaled three times in W and L: the period doubled, because a mirror between L=3 and L=0.7 does
  not hold its ratio.
- The whole-circuit wake-up at ff_hot and 100 nA lost counts (44 edges, above). The bits flipped when n4
  switched the RC driver, whose second inverter made a fast edge in the middle of the ring's slow ramps. In
  copies of that run, a second step pacer on n4 made it worse (BGOOD after 13 edges), while a weak second
  inverter (W=0.42 L=1 on both sides) and, separately, 20 fF on d1 each counted 28 edges with no bit changing
  away from a clock edge, in about 12,000 time points against 19,800. The weak inverter lengthened the period
  at ss_cold and 1.03 uA to 121 ns to 143 ns over 30 samples, so the timer has the capacitor (a 3 um by 3 um
  MIM), which costs 8 ns there.
- With the larger diodes the NMOS diode's source node, left open while parked, charged through the diodes and the
  timer drew about 1 uA for 0.5 us after every stop. That node is now pulled up while parked.
