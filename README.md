# Soalume

Soalume is an eight-channel photocurrent binarizer, a SKY130 hard macro that sits behind the code-disc
photodiodes of an industrial optical encoder. Each output bit is high where its photodiode current exceeds the
mean of all eight, so the threshold follows LED ageing and dirt on the disc. The macro runs from one supply of
1.62 V to 1.98 V over -40 C to 105 C, sleeps in power-down between samples and signals with BGOOD when its
outputs are valid after a wake-up.

The threshold is the global-average auto-zero of the continuous-time CNN chip of Espejo, Domínguez-Castro,
Carmona and Rodríguez-Vázquez ("A Continuous-Time Cellular Neural Network Chip for Direction-Selectable
Connected Component Detection with Optical Image Acquisition", section IV.B, "Auto-zero Strategy"). Every
photocurrent is copied twice. Copy 1 goes to the channel's own comparison node C. Copy 2 is summed on the node
SUM, whose diode-connected NMOS is eight units wide, so a one-unit threshold mirror on SUM sinks exactly the mean
from each node C. A 4-bit trim on the averaging diode sets the trip ratio in steps of about 1 %.

```
 IN[k] -> rgcamp + input --+-- copy 1 -------------------------------> node C[k] -> compare -> cmp[k] --+
 (x8)    (RGC, two-output  +-- copy 2 -> SUM -> core (8-unit diode + trim,   ^                             |
          cascode mirror)                 8 threshold mirrors, timer copy,   |                             |
                                          HREF diode) -- MT[k], HREF --> threshold cell                    v
 IREF, PD -> bias (rails, clamps, brown-out, wake latch, BIAS_OK) -> timer (starved ring) -> clk -> sequencer -> OUT[7:0], BGOOD
 TRIM[3:0] -> core trim array
```
## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IN[7:0] | analog in | photodiode cathodes, held between 0.2 V and 0.5 V; the macro sources the photocurrent |
| IREF | analog in | 1 uA (0.8 uA to 1.2 uA) into the pin; high impedance in power-down |
| PD | logic in | power-down when high |
| TRIM[3:0] | logic in | static trim code, 7 nominal |
| OUT[7:0] | logic out | high where the channel exceeds the array mean; low in power-down and until BGOOD |
| BGOOD | logic out | bias present and wake-up count done |

## Results

Each figure comes from `signoff run signoff/soalume.toml` in the clean-clone CI run of commit 74a1483, unless the
row says otherwise. The averaging core is simulated from its extracted layout (capacitance only) in every run,
and every other block from its schematic with estimated wire loads, so `trip_error`, `decision_delay` and the
whole-circuit rows are on the extracted core.

| Row | Limit | Result | Where |
|---|---|---|---|
| Wrong bits, 20 % contrast codes, 1 uA mean | 0 | 0 | tt, ss_cold, ff_hot |
| Wrong bits, 100 nA and 5 uA mean | 0 | 0 at 100 nA on every corner and at 5 uA at tt and ff_hot; at ss_cold and 5 uA the run stops with a timestep too small 20 ns after the channels' release (open) | tt, ss_cold, ff_hot |
| Trip ratio error after trim, 1 uA | within +-1.5 % | -0.21 % to +0.44 % (code 7 chosen at every corner) | tt, ss_cold, ff_hot |
| Trip ratio mismatch sigma, untrimmed | 2.5 % (1 % stretch) | 1.41 %, 30 samples (stretch missed) | tt |
| Decision delay, 0.8 to 1.2 of 1 uA | 1 us | 0.67 us (ss_cold), 0.74 us (tt), 0.87 us (ff_hot) | worst at ff_hot |
| Wake-up, PD low to valid outputs | 5 us | 4.74 us | ss_cold |
| False edges during wake-up, 1 uA | 0 | 0 (wake-up 3.81 us to 4.74 us) | tt, ss_cold, ff_hot |
| False edges during wake-up, 100 nA and 5 uA (own row) | 0 | 0 at 100 nA (wake-up 11.9 us to 19.1 us) and at 5 uA at ff_hot (1.81 us); at tt and ss_cold and 5 uA the run stops at the channels' release (open) | |
| Wrong bits after a 10 us supply ramp, PD low | 0 | 0 | tt, ss_cold, ff_hot |
| Supply dip to 1.0 V and back (own row) | 0 | 0; BGOOD back 3.15 us to 4.21 us after the supply | tt, ss_cold, ff_hot |
| Supply current, 1 uA mean, after BGOOD | 100 uA | 34.3 uA | tt |
| Power-down current, dark, IREF fed | 2 uA (0.5 uA stretch) | 0.106 uA | ff_hot |
| RGC phase margin, 1 nA to 7.5 uA | 45 deg | 74.3 deg at least (peak loop gain below 0 dB at 7.5 uA) | every corner |
| Model against transistors, trip ratio | 0.5 pp | 0.057 pp at most (model and transistors) | every corner |
| Trim range (own row) | -7 % and +7 % | -7.73 % to +8.16 % | tt |
| Trim step (own rows) | 1.0 % to 1.1 % | 0.92 % to 1.22 % (open after three attempts, see the trim step note) | tt |
| Hysteresis, full width (own row) | 0.5 % to 0.8 % | 0.57 % to 0.62 % | every corner |
| Threshold mirror ratio of the drawn core, code 7, 1 uA (`soalume_core.toml`) | 1 +- 0.65 % | 0.9974 to 0.9981, extracted | every corner |
| Sequencer testbench and reset test (RTL, Icarus) | 0 | 0 failures, 0 unknown outputs | |

The core configuration `signoff/soalume_core.toml` also passes DRC in Magic's full rules and in the kit's KLayout
deck and matches its schematic in LVS. Three planted faults are caught in the same run: the photocurrent mirror
drawn at twice its length (by `decision_delay`), the regulation amplifier's clamp with its gate on the wrong net
(by `rgc_phase_margin`) and one threshold finger of the core joined to SUM (by LVS).

The trip error over the light range is not a row. With code 7 at every corner (`signoff sim signoff/soalume.toml
trim --at imean=100n,5u --at code=7` on commit 0b26fa7, extracted core), it is -0.32 % to +0.48 % at 5 uA mean and
+0.91 % to +1.85 % at 100 nA, where the ss_cold figure is outside the 1.5 % that the specification asks at 1 uA.
The cascode bias VBNC is a replica set for 1 uA, which moves the trip at low light.

Every wake-up run that finished counted 34 timer clocks from the release to BGOOD, as the sequencer should. The
whole-circuit testbenches hold ngspice's time step near 1 ns while the timer runs and let it grow once the timer
is parked, because longer steps make the kit flip-flops lose count in simulation (flip-flop time-step note). The
blocks were also run at the crossings of the operating range (`doc/crossings.md`).

The datasheet (`doc/datasheet.md`) gives the trim procedure and the operating details. The design review table is
`doc/design_review.rst`, and each design failure met so far is a short note under `doc/notes/`.

## Getting started

Two commands set everything up on a fresh machine of this kind and run it:

    make setup demo     # the whole circuit at the typical corner, printing the bits for each code
    make setup test     # pytest, then signoff run on every configuration in signoff/

The tools that the project needs are on the machine's PATH: ngspice, Yosys (with `read_slang` built in), Icarus
Verilog, OpenVAF and `signoff`, the project's sign-off command. `signoff` judges every specification row over
the corners and mismatch, and only a last line of `SIGNOFF PASS` is signed off. Until then the run ends in
`SIGNOFF OPEN`, with every open item listed in `signoff/pending`, which CI prints. The kit is SKY130 from
`$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf cell a file, plus the channel, analog and top levels |
| `benches/` | ngspice testbench decks, `benches/lib/` with the photodiode, reference, loads, drivers and the time-step pacer, and `benches/crossings.toml` for the range crossings |
| `layout/` | the klayout.db script that draws the averaging core, and the script that plots it |
| `rtl/` | the wake-up sequencer, its testbenches and the synthesis script |
| `soalume/` | measurement code, the trim search, the model comparison and the netlister for the sequencer |
| `model/` | the Verilog-A model |
| `signoff/` | the sign-off configurations (`soalume.toml` for the macro, `soalume_core.toml` for the drawn core), the locked limits and the list of open items |
| `tests/` | pytest tests with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, the crossings page and design notes |

## Continuous integration

`.ci/run` installs the Python packages that the project imports, builds the sequencer netlist, the model and the
core's GDS, runs `make test` and prints `signoff/pending`. The clean-clone run of commit 74a1483 on this 8-core
machine took 1203 s (20 minutes) of wall time and about 136 minutes of one-thread run time (the `user` time of
the whole run). `signoff/soalume.toml` ended in `SIGNOFF OPEN` and `signoff/soalume_core.toml` in `SIGNOFF PASS`.

The table gives each bench's minutes of one thread in that run, read from the times of its run folders (signoff
runs one ngspice thread a worker, eight workers on eight cores).

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| function | 9 | 40.4 | 5.7 |
| wakeup | 9 | 35.6 | 7.4 (ss_cold, 100 nA) |
| dip | 3 | 18.5 | 6.7 |
| startup | 3 | 12.5 | 4.5 |
| mismatch | 30 | 11.0 | 0.5 |
| trim | 3 | 8.8 | 3.1 |
| supply | 1 | 5.3 | 5.3 |
| model | 3 | 2.2 | 0.8 |
| delay | 3 | 1.1 | 0.4 |
| powerdown | 2 | 0.9 | 0.5 |
| stability | 15 | 0.3 | under 0.1 |
| logic, reset | 2 | under 0.1 | under 0.1 |
| planted faults (stability and delay again) | 18 | 1.5 | under 0.2 |
| all | | 138 | |

The core configuration takes under a minute. Run times move with the machine's load: in the clean-clone run of
the commit before, 3e4f5f6, with the same circuits and figures, the ss_cold wake-up at 100 nA took 10.7 minutes
and the ss_cold dip 9.3. The wake-up at 100 nA lasts 19 us there, and the flip-flops need a step near 1 ns for
all of it, so it is the run with the least margin.
