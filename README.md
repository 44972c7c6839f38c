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

Each figure comes from `signoff run signoff/soalume.toml` on a clean clone of commit 5deeca7 (whose circuits
and testbenches this version keeps), on the transistor-level schematic with estimated wire loads, unless the row
says otherwise. No block is drawn yet, so no figure is from an extracted layout.

| Row | Limit | Result | Where |
|---|---|---|---|
| Wrong bits, 20 % contrast codes, 1 uA mean | 0 | 0 | tt, ss_cold, ff_hot |
| Wrong bits, 5 uA mean | 0 | 0 | tt, ss_cold, ff_hot |
| Wrong bits, 100 nA mean | 0 | not measured, the runs exceed signoff's 30-minute limit (open) | |
| Trip ratio error after trim, 1 uA | within +-1.5 % | -0.27 % to +0.49 % (code 7 chosen at every corner) | tt, ss_cold, ff_hot |
| Trip ratio mismatch sigma, untrimmed | 2.5 % (1 % stretch) | 1.60 %, 30 samples | tt |
| Decision delay, 0.8 to 1.2 of 1 uA | 1 us | 0.64 us to 0.85 us | worst at ff_hot |
| Wake-up, PD low to BGOOD | 5 us | 4.54 us | ss_cold |
| False edges during wake-up, 1 uA and 5 uA | 0 | 0 | tt, ss_cold, ff_hot |
| False edges during wake-up, 100 nA (own row) | 0 | 0 (wake-up 11.9 us to 19.0 us), from separate signoff sim runs of this commit | tt, ss_cold, ff_hot |
| Wrong bits after a 10 us supply ramp | 0 | not measured: the runs exceed the 30-minute limit at tt and ff_hot and stop at ss_cold (open) | |
| Supply current, 1 uA mean | 100 uA | 33.5 uA | tt |
| Power-down current, dark, IREF fed | 2 uA (0.5 uA stretch) | 0.106 uA | ff_hot |
| RGC phase margin, 1 nA to 7.5 uA | 45 deg | 74.3 deg at least (loop gain below 1 at 7.5 uA) | every corner |
| Model against transistors, trip ratio | 0.5 pp | 0.17 pp at most (model and schematic) | every corner |
| Trim range (own row) | -7 % and +7 % | -7.74 % to +8.15 % | tt |
| Trim step (own rows) | 1.0 % to 1.1 % | 0.92 % to 1.22 % (open) | tt |
| Hysteresis, full width (own row) | 0.5 % to 0.8 % | 0.69 % to 0.74 % | every corner |
| Sequencer testbench and reset test (RTL, Icarus) | 0 | 0 failures, 0 unknown outputs | |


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
| `benches/` | ngspice testbench decks, and `benches/lib/` with the photodiode, reference, loads, drivers and the time-step pacer |
| `rtl/` | the wake-up sequencer, its testbenches and the synthesis script |
| `soalume/` | measurement code, the trim search, the model comparison and the netlister for the sequencer |
| `model/` | the Verilog-A model |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | datasheet, design review and design notes |

## Continuous integration

`.ci/run` installs the Python packages that the project imports, builds the sequencer netlist and the model,
runs `make test` and prints `signoff/pending`. A whole run on a clean clone has not yet been timed from start to end
on this machine: the runs of commit 5deeca7 had taken about 45 minutes on 8 cores when the last whole-circuit
testbenches were still running, so the 30-minute aim is not met yet.
