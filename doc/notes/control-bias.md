# Bias

IREF enters through a switch into the diode-connected nfet_01v8 unit (W=2 L=4) whose gate is VBN, so in power-down the switch opens and the pin is high impedance. The switch is an NMOS (gate PDB) with a PMOS (gate PDA) beside it, because the NMOS alone starves IREF when the supply is near 1 V. Every other rail is built from copies of that 1 uA. A unit NMOS copy feeds the pfet_01v8 W=2 L=4 diode of VBP. Two NMOS copies (2 uA) feed two pfet_01v8_lvt diodes (W=0.84 L=5.5) that set VBPC. A PMOS copy of VBP feeds two stacked nfet_01v8 diodes (W=8 L=1 each), which replicate the core's cascode over its lower mirror, and the top of that stack is VBNC. IFLOOR is eight W=0.5 L=4 devices in series on VBN, about 1/32 of IREF.

PD passes through three inverters inside the bias, which drive the clamps of the bias itself. In power-down those clamps pull VBN, VBNC and the stack's middle node to VSS, and VBP and VBPC to VDD. The PDA and PDB outputs that clamp the channels, the core and the comparators follow the wake latch instead, as described below.

## Levels

VBPC follows the window the front end asked for (VDD − VBPC of 0.85 V to 1.1 V at tt, 0.95 V to 1.1 V at ss_cold and 0.8 V to 1.0 V at ff_hot). We picked the lvt diode size from a sweep of single diodes at 1 uA. W=0.84 L=5 gives 0.94 V, 1.08 V and 0.79 V, and W=0.84 L=6 gives 0.99 V, 1.12 V and 0.85 V, so L=5.5 sits between them. VBNC is the core's own stand-in (two W=8 L=1 diodes at 1 uA), so it lands within 15 mV of the core's nominal values.

## Detectors

Each rail has a small current race. A copy of the rail's own device at about a quarter of its current pulls a detector node towards good, and a reference at an eighth of IREF plus a default of about 30 nA pulls it towards not-ok. The node flips when the rail carries a little over half its current. The VBP branch (okp), the VBPC diodes (okpc) and the lower VBNC diode (oknc_b) each have one. The IREF check (okn) races a double copy of VBN against the default alone, so it passes early in the wake-up and does not look at VBP, which the channels' release kicks.

The defaults make every race fail safe. They come from a bias of their own that has no part in IREF: eight W=0.42 L=20 PMOS in series with their gates on VSS feed an NMOS diode (vdefn), and a half copy of it feeds a PMOS diode (vdefp). Whenever the supply is up the defaults conduct, so a race whose rail is dead, or whose two devices are both off, reads not-ok. In power-down the default bias is switched off below its stack and the detector nodes are clamped to their not-ok levels.

## Brown-out detector

A separate detector watches VDD. Its sense device is a pfet_01v8 (W=4 L=10) with its gate on VSS, racing half of IREF and a stack of eight nfet_01v8 (W=0.5 L=20) with their gates on VDD. The PMOS turns on near its threshold, so the trip follows the supply that the PMOS diodes of the bias need. Below the PMOS threshold the NMOS stack wins, with or without IREF. Once the supply is good a weak second sense path is switched in for hysteresis, and the node drives an inverter with an lvt PMOS, so that it still switches at 1.2 V at ss_cold.

## Wake latch and filter

BIAS_OK, PDA and PDB follow a set-reset latch. PD, a missing IREF (iref_bad) or a brown-out clears it, and the clear wins over the set. The rail detectors only set it, through a filter. While the three rails, IREF and the supply all read good, an eighth of IREF empties a small capacitor (8 fF of MIM plus the inverter gates), and any disagreement refills it at once, so the latch sets only after about 0.2 us of agreement. VBN has no boost, so that time does not move with the boosts.

The detectors do not clear the latch. When the channels are released, their cascode gates kick VBPC and VBNC, and a live detector used to clear BIAS_OK, re-clamp the channels and set again, over and over. With the latch that kick only retriggers the boosts. In a whole-circuit wake-up at tt the release dropped okpc and oknc for 80 ns to 130 ns, and BIAS_OK stayed high.

BIAS_OK is buffered from the latch node, not from PDA. PDA carries every clamp gate of the macro (about 0.5 pF), and below the regular PMOS threshold (about 0.9 V at tt) it cannot follow a rising supply. The clamps are therefore not held on a ramp below that supply, but nothing in the macro is biased there either.

## Start-up boosts

At wake-up VBP and VBPC start at VDD and VBNC at VSS, and 1 uA slews the consumer gates too slowly. While a rail's detector reads not-ok, a switched device pulls that rail towards its level (about 10 uA to 20 uA at tt). The boosts are armed while IREF and the supply are good and PD is low, whatever the latch holds, so that the kick of the release recovers in about 0.1 us. An open IREF or a brown-out never turns them on.

## Results

From `benches/bias.sp`, schematic, one run at each corner. The loads are 0.6 pF on VBN, 1 pF on VBP, 1.5 pF on VBPC and 0.7 pF on VBNC, and IREF is 1 uA from VDD through a source that stops at VDD, IFLOOR into 0.7 V below VDD. Two more copies of the cell see a 10 us supply ramp with PD low (0.5 pF on PDA, from 0 V) and a dip from the corner's supply to 1.0 V and back (0.5 us edges, 1 us at 1.0 V), and a fourth a slow supply triangle for the brown-out thresholds (1.8 V to 0.9 V and back over 12 us).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VBN | 0.672 V | 0.725 V | 0.619 V |
| VBP | 0.564 V | 0.294 V | 0.855 V |
| VDD − VBPC | 0.971 V | 1.099 V | 0.827 V |
| VBNC | 1.216 V | 1.360 V | 1.058 V |
| IFLOOR | 25.8 nA | 22.2 nA | 29.2 nA |
| Supply current, awake (IREF not included) | 5.67 uA | 5.39 uA | 5.91 uA |
| PD falling to BIAS_OK high | 0.90 us | 1.05 us | 0.80 us |
| Power-down supply current, IREF fed | 0.087 nA | 0.070 nA | 1.13 nA |
| BIAS_OK peak with IREF open, PD low | 0.90 uV | 1.9 uV | 0.92 uV |
| Brown-out trip, supply rising | 1.31 V | 1.41 V | 1.20 V |
| Brown-out trip, supply falling | 1.21 V | 1.31 V | 1.08 V |
| Supply at BIAS_OK high on the 10 us ramp | 1.38 V | 1.49 V | 1.25 V |
| Supply at BIAS_OK low in the dip | 1.00 V | 1.13 V | 1.00 V |

The awake supply current is about 1.1 uA above the first version. The brown-out detector takes most of it, because its NMOS stack carries up to 0.47 uA at ff_hot. The filter and the slower detectors add 0.15 us to the wake-up at tt and 0.18 us at ss_cold.

The sense device is W=4 L=10 against half of IREF, twice the width and current of the first version, so its trips sit about 0.1 V lower and it clears about 50 ns sooner in a fast dip. At tt and ff_hot the dip reaches 1.0 V before BIAS_OK falls, and BIAS_OK falls during the 1 us at the bottom. The falling trip at ff_hot on the slow triangle is 1.08 V, so a dip that stops above about 1.05 V may not clear BGOOD there. At ss_cold the rising trip leaves 0.21 V to the corner's supply of 1.62 V, and the brown-out note gives the trips at the skewed corners and both ends of IREF, where the highest is 1.44 V.

After a wake-up and a return to power-down, the bias draws 15 nA to 20 nA for some microseconds while the default stack recharges to VDD. At ff_hot it is back to 1.1 nA 20 us after PD rises. The power-down testbench starts in power-down and does not see it.

Below about 0.6 V at tt and 0.85 V at ss_cold every device is off, and BIAS_OK and PDA sit at leakage levels (BIAS_OK up to 0.29 V at tt and 0.45 V at ss_cold on the ramp). The latch clears as soon as the devices conduct.
