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
 IN[k] -> rgcamp + input --+-- copy 1 ---------------------> node C[k] -> compare -> cmp[k] --+
 (x8)    (RGC, two-output  +-- copy 2 -> SUM -> core (8-unit diode + trim,                     |
          cascode mirror)                       8 threshold mirrors, timer copy)               |
                                            threshold[k] -> node C[k]                          v
 IREF, PD -> bias (rails, clamps, wake latch, BIAS_OK) -> timer (starved ring) -> clk -> sequencer -> OUT[7:0], BGOOD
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

Each figure comes from `signoff run signoff/soalume.toml` in the clean-clone CI run of commit d5fe9e2, on the
transistor-level schematic with estimated wire loads, unless the row says otherwise. No block is drawn yet, so no
figure is from an extracted layout.

| Row | Limit | Result | Where |
|---|---|---|---|
| Wrong bits, 20 % contrast codes, 1 uA mean | 0 | 0 | tt, ss_cold, ff_hot |
| Wrong bits, 100 nA and 5 uA mean | 0 | 0 | tt, ss_cold, ff_hot |
| Trip ratio error after trim, 1 uA | within +-1.5 % | -0.27 % to +0.49 % (code 7 chosen at every corner) | tt, ss_cold, ff_hot |
| Trip ratio mismatch sigma, untrimmed | 2.5 % (1 % stretch) | 1.60 %, 30 samples (stretch missed) | tt |
| Decision delay, 0.8 to 1.2 of 1 uA | 1 us | 0.64 us to 0.85 us | worst at ff_hot |
| Wake-up, PD low to BGOOD | 5 us | 4.55 us | ss_cold |
| False edges during wake-up, 1 uA | 0 | 0 (wake-up 3.66 us to 4.55 us) | tt, ss_cold, ff_hot |
| False edges during wake-up, 100 nA and 5 uA (own row) | 0 | 0 at 100 nA (wake-up 11.8 us to 19.0 us) and at 5 uA at tt and ff_hot (1.67 us to 1.79 us); at ss_cold and 5 uA the run stops with a timestep too small (open) | |
| Wrong bits after a 10 us supply ramp | 0 | 0 at ss_cold and ff_hot; at tt the run stops 5.17 us into the ramp (open) | |
| Supply current, 1 uA mean | 100 uA | 33.5 uA | tt |
| Power-down current, dark, IREF fed | 2 uA (0.5 uA stretch) | 0.106 uA | ff_hot |
| RGC phase margin, 1 nA to 7.5 uA | 45 deg | 74.3 deg at least (loop gain below 1 at 7.5 uA) | every corner |
| Model against transistors, trip ratio | 0.5 pp | 0.17 pp at most (model and schematic) | every corner |
| Trim range (own row) | -7 % and +7 % | -7.74 % to +8.15 % | tt |
| Trim step (own rows) | 1.0 % to 1.1 % | 0.92 % to 1.22 % (open) | tt |
| Hysteresis, full width (own row) | 0.5 % to 0.8 % | 0.69 % to 0.74 % | every corner |
| Sequencer testbench and reset test (RTL, Icarus) | 0 | 0 failures, 0 unknown outputs | |

Every wake-up run that finished counted 34 timer clocks from the release to BGOOD, as the sequencer should. The
whole-circuit testbenches hold ngspice's time step near 1 ns while the timer runs and let it grow once the timer
is parked, because longer steps make the kit flip-flops lose count in simulation
(`doc/notes/flip-flop-time-step.md`).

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

`.ci/run` installs the Python packages that the project imports, builds the sequencer netlist and the model,
runs `make test` and prints `signoff/pending`. The clean-clone run of commit d5fe9e2 on this 8-core machine took
2777 s (46 minutes) of wall time and ended in `SIGNOFF OPEN`. The aim of 30 minutes is not met yet.

The table gives each bench's minutes of one thread in that run, read from the times of its run folders (signoff
runs one ngspice thread a worker, eight workers on eight cores).

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| function | 9 | 81 | 15 (100 nA) |
| wakeup | 9 | 62 | 13 (100 nA) |
| startup | 3 | 42 | 27 (tt, stops with a timestep too small) |
| mismatch | 30 | 40 | 2 |
| trim | 3 | 21 | 7 |
| delay | 3 | 20 | 7 |
| model | 3 | 5 | 2 |
| supply | 1 | 5 | 5 |
| powerdown | 2 | 1 | 1 |
| stability | 15 | under 1 | under 1 |
| logic, reset | 2 | under 1 | under 1 |
| all | | 277 | |

The tt start-up run takes 26 to 29 minutes before it stops, close to its 30-minute limit, so on a busier
machine it would time out instead, which fails the same open row.
