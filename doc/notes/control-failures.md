# Control block failures

## Start-up boost made a false bias_ok

The first boosts ran whenever a detector read not-ok. With IREF open, the VBP boost pulled VBP down, the VBP copy then beat its reference (which was zero), and BIAS_OK rose. We added the IREF check (okn), which compares VBN against a small share of VBP, and the boosts now run only while it passes.

## Charge kick on VBN looked like a reference

To shorten the 0.4 us that IREF needs to charge VBN, a 0.27 pF capacitor charged to VDD in power-down was shared onto VBN at wake-up. With IREF open the shared charge left VBN at about 0.44 V, where every mirror conducts tens of nA, and the ratio detectors all read ok. The kick was removed. A kick that is charged from the IREF pin itself would only act when a reference is present, and is the next thing to try.

## lvt leakers swamped the IREF check at ff_hot

The detector nodes first had lvt off-state leakers to set their levels with IREF open. At ff_hot a pfet_01v8_lvt leaker (W=0.42 L=0.35) leaked about as much as the 250 nA pull-down of the IREF check, so okn stayed near 1.2 V and BIAS_OK never rose. The leakers were removed. The power-down clamps, which are regular-threshold devices, hold the not-ok level on their own.

## Short PMOS leaked 0.46 uA in power-down

The PD inverters and the bias_ok output used pfet_01v8 at L=0.15, which leaks about 90 nA per um at ff_hot. The bias drew 456 nA in power-down, mostly through the W=4 PMOS of the PDB inverter. Every PMOS that holds the full supply in power-down, in the bias and the timer, is now L=0.5 or longer, and the bias draws 0.61 nA in power-down at ff_hot.

## Narrow PMOS references were twice too strong

The bias_ok references first used pfet_01v8 at W=0.5. A simulated W=0.5 L=8 device on VBP carries 218 nA to 233 nA where 125 nA was intended, while NMOS devices of that width stay within about 12 %. At ss_cold the VBNC detector's reference therefore matched its copy, the node sat mid-rail, the VBNC boost kept switching and BIAS_OK dropped out twice in 8 us. The PMOS references are now 1 um wide and sized from simulated currents. A version with W=2 devices and long L was accurate but put about 1.4 pF more gate on VBN and slowed bias_ok to 1.2 us.

## VBPC and VBNC levels moved to the consumers' requests

The first VBPC (two lvt W=2 L=8 diodes) gave VDD − 0.88 V at tt and VDD − 0.73 V at ff_hot, below the window the front end found. The first VBNC (one nfet_01v8 W=0.75 L=6 diode) gave 0.87 V against the core's 1.22 V. VBPC now uses W=0.84 L=5.5 diodes and VBNC is the core's two-diode stand-in.

## Starving one side only gave partial swings

The first ring starved only the NMOS side. The rising edges were fast, so each node was already driven back up before its slow fall reached VSS, and at 30 nA node n1 swung only between 0.7 V and 1.8 V. CLK never fell. Both sides are now starved, so each node ramps for several stage delays before it turns.

## A current limiter did not track the corners

The shortest period was first set by an NMOS in saturation between the copy and nb. Its current moved by about five times from ss_cold to ff_hot. At ss_cold it already limited at 1 uA (86 ns at 1.03 uA to 7.5 uA alike), and at ff_hot it did not limit at all (15 ns at 7.5 uA). A fixed RC delay in the ring now adds about 15 ns per period instead.

## Parking path through the timer's PMOS

With one supply switch for the input diode and its copy, the parked state drew 17 uA. The path ran from the pull-up on nb through the copy (gate at 0 V) to the shared source node, and on through the input diode into the ISTARVE clamp. An NMOS switch on the copy's drain broke the path but starved the copy at ss_cold, where it had under 0.8 V of gate drive. The copy now has its own PMOS supply switch.

## Timer never started at ss_cold in the whole circuit

With the sequencer's and2_0 driving EN, the timer did not start at ss_cold. The minimum pass gate of the enable
latch could not overcome the latch keeper (nfet_01v8 W=0.42 L=2 with its gate at VDD), so the latch node stopped at
0.59 V and the sequencer's output at 1.38 V. The timer testbench had missed it because it drove EN from an ideal
source. The pass gates are now W=1 and the keepers L=8. The same 2.6 us whole-circuit run at ss_cold then ran the
ring at about 114 ns a period.
