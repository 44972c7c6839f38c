# Soalume datasheet

Soalume compares each of eight photodiode currents with the mean of all eight and outputs one bit a channel. The
bit is high where the channel carries more than the mean, so a uniform change of the light (LED ageing, dirt on
the disc) moves no bit. The macro is a SKY130 hard macro for the code-disc photodiodes of an optical encoder. It
runs from one supply, sleeps in power-down between samples and raises BGOOD when its outputs are valid after a
wake-up.

## Block diagram

```
          +---------------------- channel k (x8) -----------------------+
 IN[k] ---+-> RGC input --+-- copy 1 ----------------> node C[k] -> comparator --> cmp[k] --+
          |   two-output  +-- copy 2 --+                  ^   hysteresis (H)                |
          |   mirror                   |                  |                                 |
          +----------------------------|------------------|---------------------------------+
                                       v                  | MT[k] (threshold mirror)
                             SUM: averaging diode, 8 units wide at code 7, trim array
                             8 threshold mirrors, timer copy, hysteresis reference
 TRIM[3:0] ------------------------------^
 IREF, PD --> bias: rails, clamps, brown-out, wake latch --> BIAS_OK --+
                                                                       v
                              timer (ring starved by the mean) --> clk --> sequencer --> OUT[7:0], BGOOD
```

## Operation

Each input is a regulated-cascode stage that holds the photodiode cathode between 0.2 V and 0.5 V and passes the
photocurrent into a pfet_01v8_lvt mirror with two cascoded outputs. One copy goes to the channel's node C and the
other to the shared node SUM. The averaging diode on SUM is eight units wide at trim code 7, and each channel's
threshold mirror is one unit, so it sinks the mean of the eight currents from node C. Node C rises when the copy
exceeds the mean and falls when it does not. A starved inverter pair turns node C into a logic level, and a
switched copy of the mean (about 0.6 % of it) gives a small hysteresis.

The sequencer gates the comparator outputs with `ready`, so OUT stays low until BGOOD is high.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IN[7:0] | analog in | photodiode cathodes, anodes on VSS; pulled to VSS in power-down |
| IREF | analog in | 1 uA (0.8 uA to 1.2 uA) into the pin; high impedance in power-down |
| PD | logic in | power-down when high |
| TRIM[3:0] | logic in | static trim code, 7 nominal, TRIM[0] is the LSB |
| OUT[7:0] | logic out | channel above the mean; low in power-down and until BGOOD |
| BGOOD | logic out | outputs valid |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.62 V to 1.98 V |
| Temperature | -40 C to 105 C |
| Mean photocurrent | 100 nA to 5 uA; a single channel up to 7.5 uA |
| Photodiode capacitance | 2 pF a pin |
| IREF | 1 uA, 0.8 uA to 1.2 uA, into the pin |
| Contrast | 20 % about the mean for the specified bits; see Contrast and yield for less |
| Output load | 20 fF and one inverter a pin |
| Trim code | chosen once at 27 C and 1.8 V, static |

## Wake-up

When PD falls, the bias block reconnects IREF and charges its rails. A latch then sets BIAS_OK once a separate
VDD brown-out detector, the IREF check and the detectors of the three bias rails have all agreed for about
0.2 us. Each rail detector needs real current in its rail to read good, so a dead rail or a supply that is still
too low reads not-ok. BIAS_OK releases the clamps of the channels, the core and the comparators and enables the
timer, a current-starved ring whose current is a copy of the mean photocurrent plus a floor of about 25 nA. The
sequencer counts two synchroniser clocks and 26 more before it raises BGOOD and stops the timer. Because the timer
runs on the photocurrent, the count lasts longer at low light, where the channels settle more slowly (about
4 us at 1 uA, 15 us to 18 us at 100 nA).

PD high, a lost IREF or a supply below the brown-out trip (about 1.21 V falling and 1.31 V rising at tt, at most
1.44 V rising at any process, temperature and IREF) clears BIAS_OK, BGOOD and OUT at once and parks the timer
within 10 ns in any phase of its clock, and the macro wakes again by itself once the supply is back. The rail detectors
never clear the latch on their own, because the release of the channels kicks the cascode rails.

In power-down the pins, SUM and every node C are at VSS, the mirror and cascode gates at VDD, the timer is parked
with its clock low and IREF draws no current.

The wake-up time runs from PD's fall to the later of BGOOD's rise and the last output edge, with two channels
only 5 % from the mean. Every run below counted 28 timer clocks and had no false edge (`wakeup` testbench,
clean-clone CI run of commit 81e30a7, extracted core).

| Mean | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 nA | 15.4 us | 15.4 us | 18.0 us |
| 1 uA | 3.53 us | 4.07 us | 3.88 us |
| 5 uA | 1.83 us | 2.37 us | 1.77 us |

With ten mismatch samples at ss_cold and 1 uA the wake-up took 3.81 us to 4.15 us (4.39 us at the mean and
three sigma), and with IREF at 0.8 uA and 1.2 uA 4.16 us and 4.01 us (`signoff sim` on the circuits of commit
fd83d27, outside CI). The timer period spreads by 3.4 % (ss_cold) and 4.0 % (ff_hot) over mismatch. The plot
`doc/wakeup.png` was drawn before the count became 26 and was not redrawn. After a dip of the supply to 1.0 V
BGOOD returns 2.8 us to 3.3 us after the supply is back (CI run of commit 81e30a7).

## Trim procedure

The trim code moves the trip ratio (channel current over array mean at the output edge) by about 1 % a step,
from about +8 % at code 0 to about -8 % at code 15. Code 7 is nominal. The code is chosen once per part at 27 C
and 1.8 V and held over supply and temperature:

1. Power the part at 1.8 V and 27 C with IREF at 1 uA and wait for BGOOD.
2. Light seven channels at a steady mean near 1 uA. Ramp the eighth channel slowly (about 0.005 % of the mean per
   microsecond) from 3 % below the mean to 3 % above and back, and note its current at the rising and at the
   falling OUT edge.
3. Divide each by the mean of all eight. The code moves the centre of the two trips, so pick the code whose
   centre lies nearest 1.000 and check that both edges lie within +-1.5 % of 1.
4. Program the code on TRIM[3:0] and keep it there.

Our own trim search (`soalume/trim.py`) follows the same steps on the transistor netlists, with a DC sweep of
channel 0 up and back down in place of the slow ramp: one sweep a code at 27 C and 1.8 V, then the chosen code
again at the corner's own supply and temperature.

## Characteristics

<!-- characteristics: generated by python3 -m soalume.datasheet, edit the generator -->

From the clean-clone CI run of commit 81e30a7. Every transistor-level figure simulates the averaging core from its extracted layout and every other block from its schematic. The model row compares the Verilog-A model with those netlists, and the logic rows are the RTL in Icarus and the routed sequencer.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Wrong or glitching bits over 20 % contrast codes at 1 uA mean, typical | at most 0 | bits | 0 |  |  | met on the schematic |
| Wrong or glitching bits over 20 % contrast codes at 1 uA mean | at most 0 | bits | 0 | 0 | 0 | met on the schematic |
| Wrong or glitching bits over 20 % contrast codes at 100 nA and 5 uA mean | at most 0 | bits | 0 (imean=100n), 0 (imean=5u) | 0 (imean=100n), 0 (imean=5u) | 0 (imean=100n), 0 (imean=5u) | met on the schematic |
| Systematic trip ratio error after trim at 1 uA mean, code chosen per process at 27 C and 1.8 V | at least -1.5, at most 1.5 | % | -0.159 to 0.44 | -0.184 to 0.384 | -0.212 to 0.408 | met on the schematic |
| Per-channel trip ratio mismatch sigma, untrimmed, 1 uA mean | at most 2.5 | % | 1.39 |  |  | met on the schematic |
| Per-channel trip ratio mismatch sigma, untrimmed, stretch | at most 1 | % | 1.39 |  |  | missed on the schematic (stretch) |
| Decision delay, one channel stepping from 0.8 to 1.2 times a 1 uA mean and back | at most 1 | us | 0.743 | 0.671 | 0.893 | met on the schematic |
| Wake-up from PD low to valid outputs at 1 uA mean | at most 5 | us |  | 4.07 |  | met on the schematic |
| Output edges during wake-up other than the final valid levels, 1 uA mean | at most 0 | edges | 0 | 0 | 0 | met on the schematic |
| Supply current at 1 uA mean | at most 100 | uA | 34.6 |  |  | met on the schematic |
| Power-down supply current, photodiodes dark | at most 2 | uA |  |  | 0.107 | met on the schematic |
| Power-down supply current, photodiodes dark, stretch | at most 0.5 | uA |  |  | 0.107 | met on the schematic (stretch) |
| Phase margin of the regulated-cascode input loop with 2 pF on the pin | at least 45 | deg | 74.9 to 180 | 74.3 to 180 | 75.3 to 180 | met on the schematic |
| Wrong or glitching bits after a 10 us supply ramp with PD low, 1 uA mean | at most 0 | bits | 0 | 0 | 0 | met on the schematic |
| Verilog-A model against transistors on trip ratio, parameters from the same corner | at most 0.5 | pp | 0.0568 | 0.0568 | 0.048 | met on the schematic |
| Failed checks of the sequencer's self-checking bench | at most 0 | checks | 0 |  |  | met |
| Sequencer outputs unknown after reset in Icarus | at most 0 | outputs | 0 |  |  | met |
| Worst setup slack of the routed sequencer, slow and fast | at least 0 | ns | 0.755 |  |  | met |
| Worst hold slack of the routed sequencer, slow and fast | at least 0 | ns | 0.141 |  |  | met |
| Routing and DRC violations of the routed sequencer | at most 0 | markers | 0 |  |  | met |
| Smallest trim step over the 16 codes, transistors; a negative step is a non-monotonic code | at least 1 | % | 0.919 |  |  | missed on the schematic |
| Largest trim step over the 16 codes, transistors | at most 1.1 | % | 1.22 |  |  | missed on the schematic |
| Lowest trip ratio error reachable by trim | at most -7 | % | -7.73 |  |  | met on the schematic |
| Highest trip ratio error reachable by trim | at least 7 | % | 8.16 |  |  | met on the schematic |
| Full width of the comparator hysteresis, channel 0, code 7, 1 uA mean | at least 0.5, at most 0.8 | % | 0.599 | 0.569 | 0.621 | met on the schematic |
| Wrong or spurious output edges during wake-up at the ends of the light range | at most 0 | edges | 0 (imean=100n), 0 (imean=5u) | 0 (imean=100n), 0 (imean=5u) | 0 (imean=100n), 0 (imean=5u) | met on the schematic |
| Timer clock edges from BIAS_OK to BGOOD in the wake-up, 2 for the synchroniser and 26 counted, 1 uA mean | at least 28, at most 28 | edges | 28 | 28 | 28 | met on the schematic |
| Timer clock edges from BIAS_OK to BGOOD in the wake-up at the ends of the light range | at least 28, at most 28 | edges | 28 (imean=100n), 28 (imean=5u) | 28 (imean=100n), 28 (imean=5u) | 28 (imean=100n), 28 (imean=5u) | met on the schematic |
| Timer clock, enable, bias-good and comparator outputs away from VSS in power-down with IREF open | at most 50 | mV |  |  | 6.13e-06 to 0.000178 | met on the schematic |
| Hysteresis of channel 0 in every mismatch sample, three times the rms noise at node C, code 7, 1 uA mean | at least 0.35 | % | 0.559 to 0.652 |  |  | met on the schematic |
| Hysteresis of channel 0 in every mismatch sample at the extreme corners, code 7, 1 uA mean | at least 0.35 | % |  | 0.52 to 0.622 | 0.589 to 0.664 | met on the schematic |
| Per-channel trip ratio mismatch sigma at the extreme corners, untrimmed, 1 uA mean | at most 2.5 | % |  | 1.17 | 0.78 | met on the schematic |
| Spread of the timer period over mismatch, timer alone at 1.03 uA, four clocks after start-up | at most 0.05 |  |  | 0.0342 | 0.0398 | met on the schematic |
| CLK low after PD rises in a high phase of CLK during the wake-up count, 100 nA mean | at most 100 | ns | 4.33 | 6.61 | 3.15 | met on the schematic |
| Largest supply current from 0.5 us after PD rises in a wake-up cut short in a high phase of CLK, 100 nA mean, dark after PD | at most 2 | uA | 0.113 | 0.0927 | 0.233 | met on the schematic |
| VDD dips to 1.0 V and back with PD low and the light on: BGOOD falls during the dip, returns after it, and the bits are right | at most 0 | errors | 0 | 0 | 0 | met on the schematic |

<!-- end of characteristics -->

The extreme-corner mismatch sigma in this run (1.17 % at ss_cold, 0.78 % at ff_hot, ten samples each) reads
below the 1.91 % and 1.29 % that the same testbench gave over ten samples each in the hysteresis over mismatch
note (circuit of commit d9335bb). The difference was not run down, and the higher figures are the ones to design
with.

The drawn core is judged on its own in `signoff/soalume_core.toml`: the threshold mirror ratio at code 7 and
1 uA on the extracted netlist is 0.9974 to 0.9981 (1 +- 0.65 % allowed), with no DRC error in Magic's full
rules or the kit's KLayout deck and an LVS match, in the same CI run. The routed sequencer has 0.882 ns of
setup slack at the slow corner (ss, -40 C, 1.60 V) and 0.152 ns of hold slack at the fast one (ff, -40 C,
1.95 V) with a 10 ns clock and a 5 % derate, and no routing or DRC violation (sequencer flow note). Four
planted faults, two in circuits, one in the core's layout and one in the RTL, are each caught by their row or
check.

The trim step rows stay open. A trim that adds width to the averaging diode moves the ratio as one over the
width, so the steps shrink from 1.22 % at code 0 to 0.92 % at code 15 (trim step note). Half the largest
step, 0.61 %, is what the systematic budget allows for the choice of code.

## Trip error over the light range

The trip error is specified at 1 uA mean. With code 7 at every corner, `signoff sim signoff/soalume.toml trim
--corner tt,ss_cold,ff_hot --at imean=100n,5u --at code=7` on commit e3384f9 (extracted core) gives the rising
and falling trip of channel 0 as below, in % from a ratio of 1.

| Mean | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 nA | +1.04 to +1.70 | +1.24 to +1.85 | +0.91 to +1.65 |
| 1 uA (characteristics table) | -0.16 to +0.44 | -0.18 to +0.38 | -0.21 to +0.41 |
| 5 uA | -0.14 to +0.42 | -0.32 to +0.23 | -0.10 to +0.48 |

At 100 nA the trip sits about 1.3 % higher, and the rising trip leaves the 1.5 % band at every corner. The
cascode bias VBNC of the threshold mirrors is a replica set for 1 uA, so at low light the mirror drains sit at a
different voltage from the averaging diode's. An encoder that runs its LED near 100 nA a channel should trim at
that light level, or allow about 2 % of contrast for the offset.

## Contrast and yield

The contrast that a given yield needs follows from the mismatch sigma. A channel that sits a fraction c from
the mean reads wrong with a probability of about Q((c - e)/s), where s is the trip ratio sigma and e the
systematic error left after trim plus half the hysteresis. The CI run gives s = 1.43 % (30 samples at tt,
untrimmed), and e is 0.74 % at 1 uA as measured (0.44 % trip error and 0.30 % half hysteresis) or 1.8 % at the
limits of the specification. The spread is largest at the slow corner at -40 C, where the hysteresis over
mismatch note measured s = 1.91 % with the same testbench, and that s is the one to use at -40 C.

| Wrong bits per channel | c - e | Contrast with e = 0.74 % | Contrast with e = 1.8 % |
|---|---|---|---|
| 1e-3 | 3.09 s = 4.4 % | 5.2 % | 6.2 % |
| 1e-6 | 4.75 s = 6.8 % | 7.5 % | 8.6 % |
| 1e-9 | 6.00 s = 8.6 % | 9.3 % | 10.4 % |

So the specified 20 % contrast leaves about 13 sigma. A code with seven lit channels is the hard case, because
the lit channels can sit at most 8/7 of the mean (when the eighth is dark), so their contrast is at most
14 %. Near 100 nA, add the extra trip offset of the light range table to e.

## Model

`model/soalume.va` is a continuous-time Verilog-A model for OpenVAF with eight pins in, eight bits out and the
trim code as a parameter. Each channel's photocurrent passes a first-order lag (the mirror's time constant) and
is copied with gains gain1 and gain2. The threshold is the sum of copy 2 times the averaging ratio over eight,
where the ratio follows the code as one over the diode's width, and each output compares copy 1 against it with
the hysteresis and offset as shares of the threshold. The model bench takes every parameter from block runs at
the same corner and checks the model's trip ratio against the transistors (0.5 pp allowed).

The full trim-code sweep and the contrast sweep run on the model at every corner (`make model-sweeps`), and their
tables are in the model sweeps document with the run that made them. In short, the model steps 1.22 % at code 0
and 0.91 % at code 15, like the transistors, and every contrast case from 2 % to 20 % reads right at every corner
from either starting state. At 1 % with one channel lit, the seven dark channels sit only 0.14 % below the mean,
inside the hysteresis, and keep a high starting bit (7 wrong bits from that start). Seven lit channels at 20 %
cannot be built, because the dark channel would need a negative current.

The model's decision delay is about 0.72 of the mirror's time constant (0.12 us at tt against the transistors'
0.74 us), because the comparator's own settling on node C is not in the model. Use the transistors' figure for
timing.

## Curves

Each curve is drawn by `make plots` from the transistor-level runs that the plots page lists with their
figures (`doc/plots.md`, generated). Every run simulates the core from its extracted layout and every other
block from its schematic.

![Trip ratio against trim code, tt](trim.png)

![Decision delay against mean current, three corners](delay.png)

![Wake-up at tt and 1 uA](wakeup.png)

![Supply and power-down current against temperature, tt and 1.8 V](current.png)

The drawn core (`make core-png`) and the routed sequencer (`make sequencer-png`):

![Drawn averaging core](soalume_core.png)

![Routed sequencer](soalume_sequencer.png)
