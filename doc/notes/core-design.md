# Core and comparator

The core turns the copy-2 currents on SUM into eight copies of their mean. SUM is held by a diode-connected
nfet_01v8 that is eight units wide at code 7, and every threshold mirror T0 to T7 is one unit on the same gate, so
each sinks the mean from its own node C. The comparator watches node C, where copy 1 of the channel meets that sink,
and drives OUT high when copy 1 wins. While OUT is low it also hangs a small extra sink (H) on node C, which gives the
hysteresis.

## Core

Every matched device is one finger, nfet_01v8 W=4 L=8, and a unit is six fingers (W=24 L=8 in all, 192 um²). We left
the W=4 L=16 unit because its VGS at 5 uA is 0.95 V at every corner, which leaves the copy-2 PMOS cascode only 0.67 V
at 1.62 V. The wider unit sits at 0.70 V at ss_cold and 5 uA. It pays with a gm/I of about 21 V⁻¹ at 1 uA instead
of 10.6, so we tripled the area to keep the mismatch at its share.

| Unit look-up (benches/core_unit.sp) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VGS at 100 nA | 0.452 V | 0.536 V | 0.359 V |
| VGS at 1 uA | 0.553 V | 0.619 V | 0.483 V |
| VGS at 5 uA | 0.642 V | 0.695 V | 0.589 V |
| gm/I at 1 uA | 21.0 V⁻¹ | 24.9 V⁻¹ | 17.4 V⁻¹ |
| W=4 L=16 VGS at 5 uA, for comparison | 0.947 V | 0.949 V | 0.946 V |

The averaging diode is seven units, a fixed part of two fingers and one stack, and the trim. A stack is two fingers
in series with their gates on SUM and acts as about half a finger. The composition rule is not exact in the kit
model (a stack of three gave 0.31 of a finger), so the fixed part was sized from simulation of the whole core. The
trim bits are 1, 2, 4 and 8 stacks, each group behind an nfet_01v8 switch (W=1 L=0.5, gate TRIMn) on its drain side.
A switch there drops no gate voltage, and the segment stays saturated whatever the switch resistance. No trim device
is narrower than 4 um.

Each threshold mirror is one unit with an nfet_01v8 cascode (W=8 L=1, gate VBNC). TMR is one more such pair. A
follower from VDD (W=0.42 L=2, gate VBNC) sits on each T output. It keeps node C from falling far below the
cascode's source, so the mirror never enters triode and node C recovers quickly (see core-node-c-recovery.md). At
the trip its gate-source voltage is well below threshold.

The hysteresis copies come from a divided reference. One finger on SUM sinks mean/6 from a diode of four
pfet_01v8_lvt fingers (W=4 L=8), a fifth such finger sources mean/24 into a diode of eight fingers (HREF), and each H
output is one finger on HREF, so H = mean/192. A stack of unit fingers that divides by 192 directly would need about
30 fingers a channel.

In power-down SUM and HREF are pulled to VSS and the PMOS diode to VDD. The PMOS clamp needs the inverse of PDA,
which the core makes itself with a minimum inverter because its port list has no PDB.

## Comparator

The first inverter is starved on the PMOS side only (pfet_01v8 W=1 L=8 on VBP, about 0.25 uA). Its NMOS side is an
nfet_01v8_lvt input on top of a diode-connected nfet_01v8 (W=1 L=1), so the output falls once node C is one lvt VGS
plus one diode VGS high. That places the threshold between the two saturation edges of node C at every corner. A
plain starved inverter with equal starving currents has no defined threshold (see core-comparator-threshold.md). The
PMOS input is long (W=0.84 L=1) so that it is off when node C sits high, which lets NB reach VSS.

The output inverter is starved at both sides (W=1 L=8 on VBP and VBN, about 0.25 uA each). The comparator therefore
never draws more than about 0.5 uA, even with NB at mid-rail. By our estimate OUT still slews in about 30 ns into
one sky130_fd_sc_hd gate.

The hysteresis switch is a pfet_01v8_lvt (W=0.42 L=0.35) from node C to H with its gate on OUT. In power-down, node
C is pulled to VSS, NB to VDD and OUT to VSS.

## Bias that the core needs

The threshold mirror copies the diode exactly only when its drain sits at the diode's voltage. The mirror drain is at
VBNC minus the cascode's VGS, and the finger's output conductance moves the copy by about 5 % per volt. With VBNC
fixed at 0.9 V the trip ratio moved by -1.6 % at ss_cold and +1.0 % at ff_hot against tt (see
core-mirror-drain-voltage.md). We therefore ask the bias for a VBNC that tracks two stacked nfet_01v8 diodes (W=8
L=1 each) at 1 uA, which the testbenches stand in for.

| VBNC | tt | ss_cold | ff_hot |
|---|---|---|---|
| Nominal, two stacked W=8 L=1 diodes at 1 uA | 1.22 V | 1.36 V | 1.06 V |
| Code-7 trip ratio at the nominal VBNC | 1.0019 | 1.0024 | 1.0012 |
| Code-7 trip ratio at -0.15 V | 0.9934 | 0.9920 | 0.9940 |
| Code-7 trip ratio at +0.15 V | 1.0102 | 1.0112 | 1.0081 |

VBNC should stay within ±0.04 V of the nominal for a shift below ±0.25 %. The circuit still decides correctly at
±0.15 V, but at a fixed 0.9 V channel 0 at ss_cold did not trip within ±3 % of the mean. VBNC drives nine W=8 L=1
cascode gates and eight W=0.42 L=2 follower gates, about 79 um² of gate in all. The nominal level is higher than
the 0.9 V first planned. VBN and VBP are used only to starve the comparator (W=1 L=8 mirrors of the W=2 L=4 diodes).

## Results

All runs use the testbenches in `benches/` with the stand-in bias and stand-in copy mirrors (pfet_01v8_lvt W=8 L=4
with W=16 L=0.5 cascodes). The trip ratio is channel 0's current over the mean of all eight at each OUT0 edge. It
comes from ramps of ±3 % around the expected trip, 1.2 ms each way unless 4.8 ms is stated.

Trip ratio over the 16 codes at tt and 1 uA mean (benches/core_trip.sp, `--at code=N`):

| Code | Rising | Falling | Mean | From code 7 | Step from the code below |
|---|---|---|---|---|---|
| 0 | 1.0858 | 1.0788 | 1.0823 | +8.02 % | |
| 1 | 1.0736 | 1.0666 | 1.0701 | +6.81 % | 1.14 % |
| 2 | 1.0616 | 1.0547 | 1.0581 | +5.61 % | 1.13 % |
| 3 | 1.0498 | 1.0430 | 1.0464 | +4.44 % | 1.12 % |
| 4 | 1.0383 | 1.0316 | 1.0349 | +3.30 % | 1.11 % |
| 5 | 1.0271 | 1.0204 | 1.0237 | +2.18 % | 1.10 % |
| 6 | 1.0160 | 1.0094 | 1.0127 | +1.08 % | 1.09 % |
| 7 | 1.0052 | 0.9986 | 1.0019 | 0 | 1.08 % |
| 8 | 0.9946 | 0.9881 | 0.9913 | -1.05 % | 1.07 % |
| 9 | 0.9842 | 0.9778 | 0.9810 | -2.09 % | 1.06 % |
| 10 | 0.9740 | 0.9677 | 0.9708 | -3.10 % | 1.05 % |
| 11 | 0.9641 | 0.9577 | 0.9609 | -4.09 % | 1.04 % |
| 12 | 0.9543 | 0.9480 | 0.9511 | -5.07 % | 1.03 % |
| 13 | 0.9446 | 0.9384 | 0.9415 | -6.03 % | 1.02 % |
| 14 | 0.9352 | 0.9291 | 0.9321 | -6.96 % | 1.01 % |
| 15 | 0.9260 | 0.9199 | 0.9229 | -7.88 % | 1.00 % |

The step is the ratio of neighbouring codes. It runs from 1.00 % to 1.14 % and never reverses. Because the trim adds
width to the diode, the ratio goes as one over the width, and a binary array cannot make the steps more even than
about 14 % from end to end. Codes 0 to 4 step by 0.01 % to 0.04 % more than 1.1 %.

Code 7 at 1 uA mean and the three corners, with 4.8 ms ramps:

| Corner | Rising | Falling | Mean | Hysteresis | Noise to 1 MHz | Hysteresis over noise |
|---|---|---|---|---|---|---|
| tt | 1.0050 | 0.9988 | 1.0019 | 0.62 % | 0.99 nA | 6.2 |
| ss_cold | 1.0055 | 0.9994 | 1.0024 | 0.61 % | 0.92 nA | 6.6 |
| ff_hot | 1.0044 | 0.9980 | 1.0012 | 0.64 % | 1.04 nA | 6.2 |

The noise is the rms current into node C0 held at 0.9 V near the trip (benches/core_noise.sp), integrated from 1 Hz
to 1 MHz, which is about the noise bandwidth of the real copy mirror (τ ≈ 0.27 us). The stand-in copies are faster
than that mirror, and integrated to 10 MHz the same run gives 2.9 nA at tt, which would leave a factor of 2.1. With
1.2 ms ramps the hysteresis reads about 0.66 %, because the ramp moves on while node C slews.

Code 7 at the ends of the current range:

| Mean | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 nA | 1.0144 | 1.0164 | 1.0134 |
| 5 uA | 1.0033 | 1.0080 | 1.0023 |

The stand-in VBNC is set for 1 uA, so at 100 nA the mirror drain sits about 0.25 V above SUM by our estimate, and
the trip without the hysteresis rises by about 1.1 %. The hysteresis at 100 nA reads 0.86 % to 0.97 % with these ramps, which are too fast for that current.

The mismatch share of the core was taken from 30 samples at tt (`--samples 30` on benches/core_noise.sp). Every node
C was held at 0.9 V and each threshold mirror's current was compared with the measured current into SUM. The 240
ratios have a sigma of 0.53 %. The estimate from A_VT = 3.4 mV·um is 21.0 V⁻¹ × 3.4 mV / √192 × √(1 + 1/8) = 0.55 %.
With the PMOS mirror's 1.5 % the total is 1.59 %.

| Other figures | tt | ss_cold | ff_hot |
|---|---|---|---|
| SUM at 1 uA, code 7 | 0.553 V | 0.618 V | 0.483 V |
| SUM at 5 uA, code 7 | 0.641 V | 0.689 V | 0.589 V |
| Comparator threshold on node C (benches/core_cmp.sp) | 0.95 V | 0.84 V | 0.99 V |
| Node C over the 1 uA ramps | 0.58 V to 1.55 V | 0.63 V to 1.42 V | 0.52 V to 1.68 V |
| Comparator current, mean over ±2 us at the trip | 0.03 uA | 0.06 uA | 0.28 uA |
| Comparator current, peak at the trip | 0.08 uA | 0.12 uA | 0.43 uA (0.52 uA at 100 nA) |
| Node C capacitance from our own cells, 10 MHz (benches/core_cap.sp) | 16.8 fF | 10.5 fF | 18.4 fF |

Node C stays between 0.41 V and 1.71 V in every trip run, at 100 nA to 5 uA and with VBNC ±0.15 V. At ss_cold
core_cap holds node C above the comparator threshold, so the hysteresis switch is open there. The copy-1 cascode of
the input block adds its own drain capacitance, and the stand-in W=16 cascode brings the total at tt to 24 fF.

benches/core_delay.sp wakes the circuit at 5 us, steps channel 0 from 0.8 to 1.2 times the mean and back, applies
codes with 1, 4 and 7 of 8 channels at 1.2 and the others at 0.8, and ends in power-down. The delays include the
stand-in copy mirrors.

| Mean | Corner | Delay, rising | Delay, falling | Wrong bits after wake-up and in the codes |
|---|---|---|---|---|
| 100 nA | tt | 0.80 us | 1.67 us | 0 |
| 100 nA | ss_cold | 0.85 us | 1.50 us | 0 |
| 100 nA | ff_hot | 0.90 us | 2.36 us | 0 |
| 1 uA | tt | 0.14 us | 0.19 us | 0 |
| 1 uA | ss_cold | 0.14 us | 0.23 us | 0 |
| 1 uA | ff_hot | 0.14 us | 0.30 us | 0 |
| 5 uA | tt | 0.06 us | 0.06 us | 0 |
| 5 uA | ss_cold | 0.08 us | 0.08 us | 0 |
| 5 uA | ff_hot | 0.07 us | 0.07 us | 0 |

Every output was low in power-down, with SUM and node C below 8 mV. The stand-in copies keep sourcing current in
power-down, so SUM sits a few mV above VSS against its clamp. The falling delay is longer because node C starts from
its high level, where the stand-in copy-1 cascode is in triode. At 100 nA the stand-in mirror's own settling takes
most of the time.

## Not yet done

The core has not been drawn, so node C and SUM carry no wiring capacitance. The real input block and bias block
have not been run with these cells. The corners were run with code 7 and not with a code chosen per process. The
trip at 100 nA could be brought back to 1 uA's by deriving the cascode bias from the mean itself, but such a bias
would settle far too slowly at wake-up.
