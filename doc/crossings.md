# Crossings of the operating range

The signed-off corners are tt, ss_cold (slow, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (fast,
1.98 V, 105 C, low). Each block's shortest testbench was also run once, outside CI, at the crossings that the
range allows: slow and fast transistors at -40 C and 105 C, each at 1.62 V and 1.98 V with the passives at their
usual side, and the passives crossed against the transistors (fast with high resistors and capacitors at 105 C
and 1.98 V, slow with low ones at -40 C and 1.62 V). The corners are in `benches/crossings.toml` and the runs
are repeated with `make crossings`. Every figure below comes from the schematic netlists, run with `signoff sim
benches/crossings.toml BENCH --corner ...` while the blocks were being finished, so each table names its commit.
The comparator, core trip, timer, sequencer and front-end runs used commit 797475d, the stability runs commit
a0e7a6a, the mismatch runs commit a0e7a6a and the bias runs commit 0b26fa7. The later changes were not rerun
here: the hysteresis copies moving into the channels (0b26fa7), the bias rework (0b26fa7, for every block but
the bias), the timer's power-up default (3e4f5f6) and the delayed pin clamp of the input stage (f0d5144),
which acts only at the release from power-down.

| Crossing | Timer period, 1.03 uA / 7.5 uA (ns) | Core trip, up / down | Hysteresis (%) | Comparator threshold (V) | Pin voltage, 100 nA to 7.5 uA (V) | RGC phase margin, worst (deg) |
|---|---|---|---|---|---|---|
| tt | 91 / 27.3 | 1.0052 / 0.9986 | 0.66 | 0.949 | 0.334 to 0.378 | 74.9 |
| ss_m40_1v62 | 112 / 40.9 | 1.0058 / 0.9991 | 0.67 | 0.844 | 0.428 to 0.466 | 74.3 |
| ss_m40_1v98 | 105 / 31.5 | 1.0066 / 1.0000 | 0.65 | 1.044 | 0.431 to 0.466 | 72.0 |
| ss_105_1v62 | 104 / 33.6 | 1.0044 / 0.9981 | 0.64 | 0.889 | 0.275 to 0.329 | 78.9 |
| ss_105_1v98 | 119 / 31.3 | 1.0049 / 0.9981 | 0.68 | 1.059 | 0.277 to 0.329 | 77.6 |
| ff_m40_1v62 | 69 / 26.2 | 1.0048 / 0.9983 | 0.65 | 0.810 | 0.380 to 0.418 | 72.0 |
| ff_m40_1v98 | 71 / 22.4 | 1.0055 / 0.9988 | 0.68 | 1.010 | 0.382 to 0.419 | 70.0 |
| ff_105_1v62 | 77 / 23.6 | 1.0043 / 0.9980 | 0.64 | 0.850 | 0.225 to 0.280 | 76.6 |
| ff_105_1v98 | 92 / 24.1 | 1.0047 / 0.9978 | 0.69 | 0.989 | 0.227 to 0.281 | 75.3 |
| ff_105_1v98_rchigh | 102 / 27.7 | 1.0047 / 0.9978 | 0.69 | 0.989 | 0.227 to 0.281 | 75.3 |
| ss_m40_1v62_rclow | 103 / 33.8 | 1.0058 / 0.9991 | 0.67 | 0.844 | 0.428 to 0.466 | 74.3 |

The sequencer's testbench (the synthesised netlist with a test clock) set BGOOD after the 34th clock and gave
the right outputs and clears at every crossing. The passives move only the timer among these blocks, because
it is the one with a kit resistor and capacitor (the RC delay); fast transistors with high passives give the
longest period at 7.5 uA of the fast crossings, 27.7 ns, and no crossing comes near the 10 ns that the logic is
closed at. The front end keeps its pin between 0.2 V and 0.5 V and copies 1 and 2 agree within 0.2 % from
100 nA to 7.5 uA everywhere.

## Bias block

The bias testbench (`benches/bias.sp`) wakes the block from PD, runs a 10 us supply ramp with PD low, a dip to
1.0 V and a slow triangle for the brown-out trips.

| Crossing | PD to BIAS_OK (us) | Supply current (uA) | Brown-out trip, rising / falling (V) | BIAS_OK on the ramp at VDD (V) | BIAS_OK cleared in the dip at VDD (V) |
|---|---|---|---|---|---|
| tt | 0.88 | 5.34 | 1.41 / 1.26 | 1.44 | 1.06 |
| ss_m40_1v62 | 1.04 | 5.03 | 1.51 / 1.37 | 1.55 | 1.18 |
| ss_m40_1v98 | 0.95 | 5.65 | 1.53 / 1.36 | 1.57 | 1.10 |
| ss_105_1v62 | 1.04 | 4.94 | 1.27 / 1.13 | 1.31 | 1.00 |
| ss_105_1v98 | 0.96 | 5.31 | 1.29 / 1.12 | 1.32 | 1.00 |
| ff_m40_1v62 | 0.84 | 5.31 | 1.51 / 1.39 | 1.54 | 1.25 |
| ff_m40_1v98 | 0.78 | 6.03 | 1.52 / 1.37 | 1.55 | 1.20 |
| ff_105_1v62 | 0.85 | 5.17 | 1.27 / 1.14 | 1.30 | 1.00 |
| ff_105_1v98 | 0.78 | 5.61 | 1.29 / 1.13 | 1.31 | 1.00 |
| ff_105_1v98_rchigh | 0.82 | 5.61 | 1.29 / 1.13 | 1.31 | 1.00 |
| ss_m40_1v62_rclow | 1.00 | 5.03 | 1.51 / 1.37 | 1.55 | 1.18 |

Every crossing wakes, holds BIAS_OK low on the ramp until the brown-out detector passes, and clears it in the dip.
Two margins are thin. At 105 C BIAS_OK clears only once the supply has reached the bottom of the dip, 1.0 V,
although the falling brown-out trip from the slow triangle is 1.12 V to 1.14 V there. The cause was not run
down. At -40 C the rising trip is 1.51 V to 1.57 V, 0.05 V to 0.11 V below the
lowest supply of 1.62 V.

These bias figures are from the brown-out detector with its sense device at W=1. It is now W=2 L=10, and the
configuration `signoff/soalume_brownout.toml` holds its trips at tt, ss, ff, sf and fs, -40 C and 105 C, both
ends of IREF and with mismatch (brown-out note). The table above was not rerun.

## Mismatch at the extreme corners

The 30-sample mismatch testbench was first run once at ss_cold and once at ff_hot (`signoff sim
signoff/soalume.toml mismatch --corner ss_cold,ff_hot --samples 30`, schematic, DC trip), on a tree that no
commit holds, so its draws cannot be rebuilt.

| Corner | Trip ratio sigma | Limit | Hysteresis over the samples |
|---|---|---|---|
| ss_cold | 1.69 % | 2.5 % | 0.51 % to 0.62 % |
| ff_hot | 1.14 % | 2.5 % | 0.32 % to 0.65 % |

The same command on commit d9335bb, with the testbench's single sweep, gave 1.79 % and 0.507 % to 0.643 % at
ss_cold and 1.21 % and 0.576 % to 0.660 % at ff_hot. The 0.32 % sample was a DC sweep that left its branch of
the loop before the fold, not a circuit effect (hysteresis over mismatch note). The mismatch testbench now
sweeps twice, and the rows `hysteresis_samples`, `hysteresis_samples_corners` and `mismatch_sigma_corners`
judge every sample at the three corners in CI.
