# Bias

IREF enters through an NMOS switch (gate PDB) into the diode-connected nfet_01v8 unit (W=2 L=4) whose gate is VBN, so in power-down the switch opens and the pin is high impedance. Every other rail is built from copies of that 1 uA. A unit NMOS copy feeds the pfet_01v8 W=2 L=4 diode of VBP. Two NMOS copies (2 uA) feed two pfet_01v8_lvt diodes (W=0.84 L=5.5) that set VBPC. A PMOS copy of VBP feeds two stacked nfet_01v8 diodes (W=8 L=1 each), which replicate the core's cascode over its lower mirror, and the top of that stack is VBNC. IFLOOR is eight W=0.5 L=4 devices in series on VBN, about 1/32 of IREF.

PD passes through three inverters: PD to an internal node, then PDA, then PDB from PDA. In power-down the clamps pull VBN, VBNC and the stack's middle node to VSS, and VBP and VBPC to VDD.

## Levels

VBPC follows the window the front end asked for (VDD − VBPC of 0.85 V to 1.1 V at tt, 0.95 V to 1.1 V at ss_cold and 0.8 V to 1.0 V at ff_hot). We picked the lvt diode size from a sweep of single diodes at 1 uA. W=0.84 L=5 gives 0.94 V, 1.08 V and 0.79 V, and W=0.84 L=6 gives 0.99 V, 1.12 V and 0.85 V, so L=5.5 sits between them. VBNC is the core's own stand-in (two W=8 L=1 diodes at 1 uA), so it lands within 15 mV of the core's nominal values.

## bias_ok

Each branch has a small current race. A copy of the branch at about a quarter of its current pulls a detector node one way, and a reference at an eighth of IREF pulls it the other way, so the node flips when the branch carries more than about half of its current. The VBP branch (okp), the VBPC diodes (okpc) and the lower VBNC diode (oknc_b) each have one. A fourth race (okn) checks that VBN sinks well above what VBP implies, which is true only while IREF flows. BIAS_OK is the AND of the three branch detectors, the IREF check and PDB, through a NAND with L=1 devices (slow inputs) and an inverter.

In power-down the detector nodes are clamped to their not-ok levels. With IREF open, nothing flows in either half of a race, and the off clamps hold the not-ok level because the long detector devices leak far less than the short clamps.

## Start-up boosts

At wake-up VBP and VBPC start at VDD and VBNC at VSS, and 1 uA slews the consumer gates too slowly. While a rail's detector still reads not-ok, a switched device pulls that rail towards its level (about 10 uA to 20 uA at tt). The boosts are enabled only when the IREF check passes and PD is low, so an open IREF or power-down never turns them on.

## Results

From `benches/bias.sp` (loads of 0.6 pF on VBN, 1 pF on VBP, 1.5 pF on VBPC and 0.7 pF on VBNC, IREF of 1 uA from VDD through a source that stops at VDD, IFLOOR into 0.7 V below VDD).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VBN | 0.672 V | 0.725 V | 0.619 V |
| VBP | 0.564 V | 0.294 V | 0.855 V |
| VDD − VBPC | 0.971 V | 1.099 V | 0.827 V |
| VBNC | 1.216 V | 1.360 V | 1.058 V |
| IREF pin | 0.674 V | 0.730 V | 0.620 V |
| IFLOOR | 25.8 nA | 22.2 nA | 29.2 nA |
| Supply current, awake (IREF not included) | 4.57 uA | 4.41 uA | 4.67 uA |
| PD falling to BIAS_OK high | 0.73 us | 0.86 us | 0.63 us |
| Power-down supply current, IREF fed | 0.044 nA | 0.035 nA | 0.61 nA |
| Power-down supply current, IREF open | 0.044 nA | 0.035 nA | 0.61 nA |
| BIAS_OK peak with IREF open, PD low | 79 uV | 9 uV | 39 uV |

BIAS_OK stays high from 1.5 us after wake-up to the end of the awake window at every corner. In power-down the IREF pin rises to VDD and takes no current.

The wake-up time is above the 0.5 us that the plan gives bias_ok. Most of it is IREF alone charging VBN (0.4 us into 0.6 pF), so it depends on how large the comparator gates on VBN really are.
