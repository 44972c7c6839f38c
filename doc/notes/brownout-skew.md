# Brown-out detector over skew, IREF and mismatch

The brown-out detector compares a lone pfet_01v8 (XBO1, gate on VSS) with a share of IREF and a stack of
NMOS with their gates on VDD, so its trip follows the threshold of one long PMOS plus the overdrive that the
share of IREF needs. With XBO1 at W=1 L=10 against a quarter of IREF and slow PMOS at -40 C, IREF at 1.2 uA put
the rising trip at 1.56 V on a slow ramp, above the 1.52 V that leaves room for the lowest supply of 1.62 V.
XBO1 is now W=4 L=10 against half of IREF (XBON W=2 L=8), which halves the current density and takes about
0.1 V of overdrive off every trip, and the doubled current clears BIAS_OK sooner in a fast dip. The hysteresis
path is doubled with it. The worst rising trip is 1.431 V, and twelve mismatch samples there give 1.444 V at
the mean and three sigma. The configuration `signoff/soalume_brownout.toml` holds the rows. A replacement that follows the headroom of the bias branches
was built first and measured (below), but it failed three checks and was not adopted.

Note that in the kit's sf section the NMOS is fast and the PMOS slow, and fs is the other way round. At 27 C
and 1 uA a diode-connected nfet_01v8 (W=2 L=4) has a VGS of 0.671 V at tt, 0.637 V at sf and 0.705 V at fs,
and a pfet_01v8 diode of the same size a VSG of 1.240 V, 1.287 V and 1.194 V. The detector is highest at sf
because of its slow PMOS.

## Testbench

`benches/brownout.sp` holds the bias, eight channels and the core. The channels and the core are held awake
by the testbench rather than by the wake latch, so that their bits can be read below the falling trip. Four
channels sit 20 % above and four 20 % below a 1 uA mean, behind the bench photodiode model, and IREF comes
from the bench mirror on the same supply. The supply ramps from the corner's supply (1.62 V at every corner
of the configuration) down to 0.8 V in 30 us and back. `soalume.brownout` then reads:

| Figure | Meaning |
|---|---|
| rising_v, falling_v | supply at which bod_b clears and sets |
| hysteresis_mv | rising less falling trip |
| lowest_good_v | highest supply on the way down at which any bit is wrong (0.8 V if none is) |
| rails_lost_v | highest supply on the way down at which the VBP or VBPC detector reads below half current, or VBNC has sagged 50 mV below its level at the top |
| bits_margin_mv, rails_margin_mv | falling trip less each of the two above |

VBNC biases cascode gates, so its level is judged as a voltage. Its own detector reads not-ok while VBNC is
only about 15 mV low, because the VBNC branch loses current steeply once XSPN runs out of headroom.

A DC sweep of the supply was tried first. It lost convergence at the detector's fold and fell back to a
transient operating point at ff, -40 C (sweeping down from 1.62 V) and at fs, -40 C (sweeping up from 1.0 V),
so the ramp is a transient. The detector lags the ramp, which raises the measured rising trip and lowers the
falling one, so both errors are on the safe side. On the DC sweeps that did converge, the detector's own
hysteresis was 16 mV to 25 mV, and the rising trip at sf, -40 C was 1.501 V, 1.522 V and 1.543 V at 0.8 uA,
1 uA and 1.2 uA, about 20 mV below the ramp's figures in the table.

## Results

`signoff sim signoff/soalume_brownout.toml brownout --samples 0` at all ten corners, schematic, IREF at both
ends, with XBO1 at W=4 L=10 against half of IREF. No bit went wrong above the bottom of the ramp except at fs,
105 C (0.811 V and 0.813 V), so the bit margins are lower bounds.

| Corner | Rising trip, 0.8 / 1.2 uA (V) | Falling trip, 0.8 / 1.2 uA (V) | Hysteresis (mV) | Bits margin (mV) | Rails margin (mV) |
|---|---|---|---|---|---|
| tt, -40 C | 1.352 / 1.385 | 1.314 / 1.348 | 39 / 37 | 514 / 548 | -17 / -29 |
| tt, 105 C | 1.149 / 1.194 | 1.102 / 1.150 | 47 / 44 | 302 / 350 | -53 / -74 |
| ss, -40 C | 1.360 / 1.393 | 1.319 / 1.354 | 41 / 39 | 519 / 554 | -5 / -50 |
| ss, 105 C | 1.159 / 1.203 | 1.110 / 1.158 | 49 / 46 | 310 / 358 | -70 / -93 |
| ff, -40 C | 1.345 / 1.377 | 1.308 / 1.342 | 37 / 35 | 508 / 542 | 8 / -8 |
| ff, 105 C | 1.140 / 1.185 | 1.093 / 1.141 | 47 / 43 | 293 / 341 | -37 / -55 |
| sf, -40 C | 1.399 / 1.431 | 1.359 / 1.393 | 40 / 38 | 559 / 593 | 41 / 29 |
| sf, 105 C | 1.194 / 1.239 | 1.145 / 1.193 | 49 / 46 | 345 / 393 | -19 / -36 |
| fs, -40 C | 1.307 / 1.341 | 1.269 / 1.304 | 39 / 37 | 469 / 504 | -73 / -77 |
| fs, 105 C | 1.106 / 1.151 | 1.060 / 1.109 | 46 / 43 | 249 / 296 | -122 / -144 |

Twelve mismatch samples at sf, -40 C and 1.2 uA (`signoff sim ... --corner sf_cold --at iref=1.2u --samples
12`) gave rising trips of 1.424 V to 1.439 V (sigma 3.9 mV), 1.444 V at the mean and three sigma. The skew and
IREF set the trip and mismatch adds little, because XBO1 is 40 um2 and races a mirrored current.

The falling trip lies at least 249 mV above the highest supply at which a bit goes wrong, so BGOOD falls long
before a bit does on a slow sag. It lies below the rail criterion at most corners, by up to 144 mV at fs,
105 C, where VBNC has sagged by 50 mV while the bits are still right. That criterion is our own (a 50 mV sag of
a cascode bias), and the configuration prints it as a stretch row.

## The sense device at W=2, tried

XBO1 at W=2 L=10 against the old quarter of IREF met the rising trip as well (1.448 V at sf, -40 C and 1.2 uA,
1.460 V at the mean and three sigma of twelve samples), but the whole-circuit dip at ss_cold (`signoff sim
signoff/soalume.toml dip --corner ss_cold`) counted 2 errors. BIAS_OK cleared only at 1.07 V in the 0.5 us fall
of the supply, against 1.29 V on the slow triangle, because a quarter of IREF empties the sense node slowly.
At 1.05 V and -40 C the logic is slow, and OUT3 fell 7 ns after BGOOD, where the row allows 5 ns. With twice
the current BIAS_OK clears at 1.13 V in the bias testbench's dip, and the whole-circuit dip at ss_cold has no
error.

## The detector at W=1 L=10, before

Same testbench and corners, with the old sense device.


`signoff sim signoff/soalume_brownout.toml brownout --samples 0` at all ten corners, schematic, IREF at both
ends. No bit went wrong above the bottom of the ramp except at fs, 105 C (0.810 V and 0.811 V), so the bit
margins are lower bounds.

| Corner | Rising trip, 0.8 / 1.2 uA (V) | Falling trip, 0.8 / 1.2 uA (V) | Bits margin (mV) | Rails margin (mV) |
|---|---|---|---|---|
| tt, -40 C | 1.448 / 1.489 | 1.385 / 1.427 | 585 / 627 | 55 / 49 |
| tt, 105 C | 1.197 / 1.259 | 1.128 / 1.192 | 328 / 392 | -27 / -31 |
| ss, -40 C | 1.449 / 1.491 | 1.381 / 1.425 | 581 / 625 | 20 / 18 |
| ss, 105 C | 1.196 / 1.258 | 1.126 / 1.190 | 326 / 390 | -54 / -61 |
| ff, -40 C | 1.448 / 1.489 | 1.388 / 1.429 | 588 / 629 | 87 / 80 |
| ff, 105 C | 1.197 / 1.258 | 1.129 / 1.193 | 329 / 393 | -1 / -3 |
| sf, -40 C | 1.519 / 1.559 | 1.457 / 1.499 | 657 / 699 | 139 / 135 |
| sf, 105 C | 1.261 / 1.323 | 1.193 / 1.256 | 393 / 456 | 29 / 29 |
| fs, -40 C | 1.376 / 1.418 | 1.311 / 1.356 | 511 / 555 | -31 / -25 |
| fs, 105 C | 1.134 / 1.196 | 1.067 / 1.133 | 257 / 321 | -115 / -119 |

The rising trip misses 1.52 V at sf, -40 C and 1.2 uA before any mismatch. Twelve mismatch samples there
(`signoff run signoff/soalume_brownout.toml`, which runs the twenty corner runs and the samples in about five
minutes of one thread) gave 1.549 V to 1.569 V, and the mean and three sigma 1.577 V, so the spread is small
and the skew sets the trip. That run ended in SIGNOFF FAIL on the two rising-trip rows. The falling trip lies at least
257 mV above the lowest supply at which the bits are right, at every corner, so BGOOD falls long before a bit
goes wrong on a slow sag. It lies below the rail criterion at fs and at 105 C, by up to 119 mV at fs, 105 C,
where VBNC sags by 50 mV before the PMOS threshold is reached. Neither sag disturbed a bit in these runs.
The configuration prints the rails margin as a stretch row.

## A replica-chain detector, tried

The replacement passed an eighth of IREF through replicas of the branches that need the most supply: XBRN
(NMOS on VBN) into a PMOS diode at the density of VBP's, a PMOS copy of it at XSPN's density into two NMOS
diodes at half the density of VBNC's, and a copy of the lower diode into a second PMOS diode. Three copies of
that diode raced a quarter of IREF and a small default on node brk, with a quarter copy more switched in for
hysteresis. Because that default needs a conducting PMOS, brk switched a PMOS that pulled bod up against the
old stack, which still held not-ok below the PMOS threshold. In power-down the chain's PMOS sources were cut
and their gates clamped to VSS, so that the diodes settled from full current at wake-up.

On the same testbench (ten corners, both ends of IREF) its rising trip was 1.080 V to 1.472 V, highest at
fs, -40 C and 1.2 uA, and it followed the NMOS thresholds at fs and the PMOS threshold at sf. Its bit margins
were 225 mV or more and its hysteresis 42 mV to 60 mV. Three things stopped it:

- Mismatch. Twelve samples at fs, -40 C and 1.2 uA (`--samples 12`) gave rising trips of 1.416 V to 1.546 V
  (mean 1.467 V, sigma 37 mV), and one sample read not-ok at 1.62 V, so that part would never wake. With the
  second diode and its copies at W=0.84 L=3.4 in place of W=0.42 L=1.7 the spread shrank to 1.419 V to
  1.516 V (sigma 27 mV), but the same sample still read not-ok at 1.62 V.
- Wake-up. The chain waits for VBN and then settles, and the boosts stay disarmed meanwhile. In the bias
  testbench PD falling to BIAS_OK high took 1.02 us at tt, 1.28 us at ss_cold and 0.88 us at ff_hot,
  against 0.88 us, 1.04 us and 0.78 us, which the wake-up at ss_cold cannot spare.
- The dip. The chain follows a fast fall of the supply slowly. In the bias testbench BIAS_OK fell only at
  1.0 V to 1.02 V in the dip, and in the whole-circuit dip at ss_cold (`signoff sim signoff/soalume.toml dip
  --corner ss_cold`) BGOOD fell at 1.0 V, where the logic is slow, and one output fell 16 ns after it, which
  the dip row counts as two errors. The whole-circuit 10 us ramp at ss_cold had no wrong bit (BIAS_OK at
  9.41 us and 1.525 V, BGOOD at 12.45 us).

Its rails margin was also worse than the old detector's at 105 C (about -100 mV at every process), because
its trip fell faster with temperature than the supply at which VBNC sags. The full-density NMOS replica moved
the cold trips up by 60 mV to 90 mV (1.545 V at fs, -40 C) for only 40 mV at 105 C. The next attempt should
keep a sense that follows the supply at once, as XBO1 does, for the dip and the wake-up, and use the replicas
only to pull the trip down where the PMOS is slow, with larger devices in the race.

## Failures on the way

- Three copies drawn as one W=3 device carried 1.2 times the current of the W=1 diode, not 3 times, because
  the two widths fall in different bins. Copies must be separate instances of the diode's width.
- The stack with its gate on VDD carried 0.12 uA at 0.13 V on the race node at tt, -40 C and 1.62 V (about
  1.1 MOhm), more than the race's margin, and held the node at not-ok at every corner.
- Replicas drawn at L=16 put about 0.8 pF of gate on the second diode. On the rising ramp at fs, -40 C the
  detector set and cleared three times, and at wake-up the chain took 2 us.
- A default of half the default bias held brk at not-ok for about 1 us after power-down at ss_cold, because
  vdefn overshoots while the default stack empties.
- A default of two nfet_01v8 W=0.42 L=20 in series gave a NaN operating point in the bias testbench at
  ss_cold. W=0.5, as in the stack, solved.
- Four copies in place of three cut the wake-up cost at ss_cold from 0.24 us to 0.16 us but moved every trip
  down by 50 mV to 60 mV and left the falling trip about 100 mV below the VBP detector's mark at sf, -40 C.
