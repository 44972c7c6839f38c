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

Every figure below comes from the transistor-level schematic netlists with estimated wire loads (no block is
drawn yet), simulated by `signoff run signoff/soalume.toml` in CI. RESULTS_TABLE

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
| `benches/` | ngspice testbench decks, and `benches/lib/` with the photodiode, reference, loads and drivers |
| `rtl/` | the wake-up sequencer, its testbenches and the synthesis script |
| `soalume/` | measurement code, the trim search, the model comparison and the netlister for the sequencer |
| `model/` | the Verilog-A model |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | datasheet, design review and design notes |

## Continuous integration

`.ci/run` installs the Python packages that the project imports, builds the sequencer netlist and the model,
runs `make test` and prints `signoff/pending`. CI_TIME
