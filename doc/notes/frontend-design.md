# Channel front end

Each channel takes its photocurrent through a regulated-cascode input. The common-gate device XCG (nfet_01v8_lvt) sits between the pin and the diode of the photocurrent mirror, and the amplifier `soalume_rgcamp` senses the pin and drives the gate of XCG. The mirror diode XM0 is copied twice by XM1 and XM2, each behind a pfet_01v8_lvt cascode biased from VBPC. Copy 1 leaves on C1 towards node C, and copy 2 leaves on C2 towards SUM. The diode is not cascoded, so both copies see the same conditions and their shared gain error drops out of the C1/C2 ratio.

The amplifier is a common-source stage (XA, gate on PIN) fed by about 0.5 uA from VBP. Its load is the current source in parallel with a stack of two diode-connected devices (XR over XZ). At low photocurrent the gate of XCG is low, the stack carries almost nothing, and the loop gain is about 30. As the photocurrent rises, the gate rises with the gate-source voltage of XCG and the stack takes a growing share of the bias. The gain falls to about 3 at 1 uA and below 1 at 7.5 uA, where the input is a plain common-gate stage. Because the stack has two gate-source drops and XCG plus XA have two as well, the stack current grows roughly as the square root of the photocurrent. That keeps the amplifier pole ahead of the pin pole at low current and keeps the gain small where the two poles meet. There is no compensation capacitor.

## Ports

| Cell | Port | Use |
|---|---|---|
| soalume_rgcamp | PIN | amplifier input, the photodiode cathode |
| soalume_rgcamp | GATE | amplifier output, gate of XCG |
| soalume_rgcamp | VBP | bias, gate of a pfet_01v8 W=2 L=4 unit carrying 1 uA |
| soalume_input | PIN, GATE | as above |
| soalume_input | C1, C2 | cascode drains, copy 1 and copy 2 |
| soalume_input | VBPC | cascode gate, VDD − 1.0 V wanted (see below) |
| soalume_input | PDA, PDB | power-down, high and low when asleep |

## Devices

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| XCG | nfet_01v8_lvt | 10/0.5 | common-gate input, W/L = 20 |
| XM0, XM1, XM2 | pfet_01v8_lvt | 25/7.2 | mirror diode and copies, 180 um², gm/I = 12.9 V⁻¹ at 1 uA (tt) |
| XK1, XK2 | pfet_01v8_lvt | 40/0.5 | output cascodes |
| XB | pfet_01v8 | 2/8 | amplifier bias from VBP, 0.47 to 0.48 uA |
| XA | nfet_01v8_lvt | 14/0.5 | amplifier input |
| XR | nfet_01v8_lvt | 2/0.5 | upper clamp diode |
| XZ | nfet_01v8_lvt | 14/0.5 | lower clamp diode, equal to XA |
| XPP, XPG | nfet_01v8 | 0.42/1, 0.42/0.5 | PIN and GATE to VSS in power-down |
| XPM | pfet_01v8 | 0.42/4 | mirror gate to VDD in power-down |
| XP1, XP2 | nfet_01v8 | 0.42/4 | cascode sources to VSS in power-down |
| XS | pfet_01v8_lvt | 5/7.2 | wake-up sense copy |
| XSC, NOR, XKD | nfet_01v8, pfet_01v8 | 0.42 wide | wake-up pull-down on the mirror gate |

## Bias needed from soalume_bias

The cascodes want VBPC = VDD − 1.0 V, a little lower than the 0.9 V first planned, because at ss_cold and 6 uA the copies leave saturation with 0.9 V. We swept the drop in `frontend_dc` and accepted a corner when the C1/C2 ratio held within ±0.5 % and each output stayed within 0.5 % of its low-voltage value up to the highest voltage its node reaches (SUM at 8 × the current, node C near VDD/2).

| Corner | Usable VDD − VBPC |
|---|---|
| tt | 0.85 V to 1.1 V |
| ss_cold | 0.95 V to 1.1 V |
| ff_hot | 0.8 V to 1.0 V |

A fixed VDD − 1.0 V meets all three. A drop that grows towards ss_cold and shrinks towards ff_hot, as a pfet_01v8_lvt diode at a few uA would give, has more margin.

## Results

All figures are from the schematic with the stand-in bias sources in the benches (VBP from a diode-connected pfet_01v8 W=2 L=4 at 1 uA, VBPC = VDD − 1.0 V). The bench photodiode (`benches/lib/photodiode.sp`) is a kit pw2nd junction of 1722 um² and 166 um perimeter. At 0.3 V reverse bias it gives 2.00 pF at tt, 2.21 pF at ss_cold and 1.75 pF at ff_hot, and it leaks 3.6 nA at ff_hot.

Phase margin of the loop broken at the amplifier output (`stability`), in degrees, with the low-frequency loop gain in brackets:

| iph | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 nA | 93.9 (30.0 dB) | 93.6 (30.8 dB) | 90.3 (26.1 dB) |
| 10 nA | 85.6 (25.4 dB) | 84.8 (25.8 dB) | 85.2 (23.8 dB) |
| 100 nA | 74.9 (18.5 dB) | 74.4 (18.8 dB) | 75.2 (17.9 dB) |
| 1 uA | 78.5 (9.2 dB) | 79.1 (9.4 dB) | 78.1 (9.0 dB) |
| 7.5 uA | 180 (−2.5 dB) | 180 (−3.1 dB) | 180 (−2.4 dB) |

At 7.5 uA the loop gain never reaches 0 dB, so the bench reports 180°. With the stand-in reference current moved to 0.8 uA and 1.2 uA (copies of the deck at 100 nA and 1 uA, ss_cold and ff_hot) the margin stayed between 73.7° and 81.7°.

Pin voltage in volts (`frontend_dc`, the 1 nA column from the operating point of `stability`):

| iph | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 nA | 0.386 | 0.471 | 0.289 |
| 100 nA | 0.378 | 0.465 | 0.281 |
| 1 uA | 0.365 | 0.455 | 0.265 |
| 6 uA | 0.339 | 0.432 | 0.233 |
| 7.5 uA | 0.334 | 0.428 | 0.227 |

Copy gains against the whole pin current (photodiode leakage included), with C1 into VDD/2 and C2 into the eight-unit SUM diode fed with seven more copies:

| iph | tt C1, C2, ratio | ss_cold C1, C2, ratio | ff_hot C1, C2, ratio |
|---|---|---|---|
| 100 nA | 1.0135, 1.0142, −0.07 % | 0.9877, 0.9882, −0.05 % | 1.0395, 1.0406, −0.11 % |
| 1 uA | 1.0005, 1.0007, −0.03 % | 0.9866, 0.9868, −0.01 % | 1.0120, 1.0123, −0.04 % |
| 6 uA | 0.9952, 0.9951, +0.01 % | 0.9833, 0.9826, +0.08 % | 1.0023, 1.0023, 0.00 % |
| 7.5 uA | 0.9944, 0.9941, +0.02 % | 0.9808, 0.9794, +0.15 % | 1.0013, 1.0013, +0.01 % |

The output compliance is the C1 voltage at which copy 1 has fallen 0.5 % below its value at 0.24 V. It is at least 1.04 V over 100 nA to 7.5 uA at every corner (1.08 V tt, 1.09 V ss_cold, 1.04 V ff_hot, all at 100 nA, where the node voltages are lowest). At 6 uA it is 1.37 V, 1.23 V and 1.44 V, against SUM at 0.98 V, 0.97 V and 0.99 V.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Amplifier current | 0.476 uA | 0.479 uA | 0.472 uA |
| Wake-up to C2 within 2 %, 1 uA | 0.93 us | 0.77 us | 1.06 us |
| Wake-up to C2 within 2 %, 100 nA | 3.36 us | 2.72 us | 3.93 us |
| Power-down supply current of one channel | 0.05 nA | 0.02 nA | 10.7 nA |

## Wake-up

In power-down the pin is at VSS, the gate of XCG at VSS and the mirror gate (MIR) at VDD. When PDA falls, the amplifier lifts the gate of XCG within about 0.2 us, and XCG recharges the pin to its working level from MIR. With the full 2 pF that charge alone pulls MIR a little past its final level, and the copy then settles with the mirror time constant (about 1.5 us at 100 nA, ss_cold).

The wake-up pull-down covers a smaller photodiode. KICK is the NOR of PDA and SENSE, and SENSE is reset to VSS in power-down. After wake-up XKD (11 uA to 15 uA over the corners) drains MIR until the small copy XS conducts and charges SENSE, and then KICK falls and stays low while the mirror conducts. In a copy of the deck with the photodiode area cut to a quarter (0.5 pF), wake-up at 100 nA and ss_cold took 2.6 us with the pull-down and 6.5 us without it. With 2 pF the pull-down costs about 0.2 us, because it adds to the overshoot of MIR. A fixed kick from a MIM capacitor was tried first and is described in frontend-failures.md.

## Not checked yet

Mismatch, noise, supply steps and extraction have not been simulated. The bias rails are ideal stand-ins, and in the wake-up bench the other seven channels feed SUM ideally. The copy gain still moves with current at ff_hot (1.04 at 100 nA, 1.00 at 6 uA), because the mirror diode works at a lower drain voltage than the copies and the long pfet_01v8_lvt has a noticeable output conductance in weak inversion. The ratio is unaffected, but channels at different currents see slightly different gains. In power-down XM1, XM2, XCG and XS leak about 10 nA a channel at ff_hot, which is most of the analog power-down allowance for eight channels. A header switch on the mirror sources was tried (see frontend-failures.md) and only brought this to 7.8 nA.
