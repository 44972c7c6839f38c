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

## Rail detectors read good with both devices off

On a supply ramp with PD low the wake latch set at about 1.07 V at tt, with VBNC at 10 mV. The VBNC race had
both its devices off, and its node drifted to the good side. Every race now has a default device that pulls
towards not-ok whenever the supply is up, fed from a bias of its own (eight W=0.42 L=20 PMOS in series into an
NMOS diode, about 30 nA a default). A copy must beat its reference plus the default, so an unpowered rail can
never read good.

## A default made from the supply cannot beat the brown-out sense

The first brown-out detector took its pull-down default from that same bias. The bias is a PMOS stack with its
gate on VSS, exactly like the sense device, so the two currents kept a fixed ratio of about 1 to 19 and the default
never won. At 0.94 V the brown-out node sat at half the supply. Its pull-down is now a stack of NMOS with their
gates on VDD, which win below the PMOS threshold because the NMOS threshold is lower.

## Narrow long NMOS stacks stop the operating point at ss_cold

Stacks of nfet_01v8 W=0.42 L=20 gave a singular matrix and a NaN operating point at ss_cold whenever a device
had its source above VSS. Single devices of that size and stacks at W=0.5 solve normally. Every long NMOS in
the bias is now W=0.5.

## Brown-out clear was slow at ss_cold

In a dip at ss_cold the brown-out node fell at about 1.25 V, but the latch cleared only at 1.05 V. The inverter
after the node had a regular PMOS, which at -40 °C and 1.2 V has less than 0.3 V of overdrive. That PMOS is now
pfet_01v8_lvt (W=0.42 L=2), and its NMOS is long (L=8) so that the inverter trips high. With a shorter NMOS the
detector read good for about 0.1 us at 1.0 V on a ramp at tt, before IREF had settled.

## IREF switch starved the reference near 1 V

On a ramp at ff_hot the brown-out detector released at about 1.05 V, well below its threshold from a DC sweep.
VBN was low because the NMOS switch in the IREF path has only VDD minus the pin voltage on its gate, about 0.5 V
at that supply, so IREF collapsed and took the detector's reference with it. A PMOS on PDA now parallels the
switch, so IREF keeps flowing down to 1 V.

## BIAS_OK followed the supply up below 1 V

In the first whole-circuit ramp BIAS_OK stood above half the supply from 0.3 V up to 0.9 V at tt and 1.07 V at
ss_cold, and the timer enable toggled. BIAS_OK was an inverter on PDA, whose load is every clamp gate of the
channels and the core (about 0.5 pF). Below the regular PMOS threshold PDA could not follow the supply, so it
read low and BIAS_OK high. BIAS_OK is now buffered from the latch node itself, which carries only two gates.

## An lvt pull-up on PDA stalled the ramp

We also tried an lvt PMOS (W=1 L=1) beside the PDA driver, so that the clamps would follow the supply from
about 0.6 V. In the bias testbench it worked, but the whole-circuit ramp at tt then spent more than four
minutes near 0.55 V, where every clamp of the macro turned on in subthreshold, and the run timed out. Without
it the same ramp passed that region in seconds. The pull-up was removed, so below the regular PMOS threshold
the clamps are not held, while BIAS_OK and the latch are.

## Brown-out node stalls near its trip on a slow ramp

On a 1 ms ramp at tt the wake latch set, cleared 0.12 us after the release and set again. On a slow ramp the
brown-out node rises only to about 0.55 of the supply when its inverter trips, and the release of the channels
pulled it back by 40 mV. The hysteresis path is too weak to lift the node clear of the trip. A Schmitt trigger
in place of the inverter is the intended fix and has not been tried. The note Start-up on a supply ramp has the
run.

## Start-up ramp at ss_cold crawls near 1 V

The 10 us start-up run at ss_cold timed out at 12 minutes twice with the reworked bias and the extracted core.
It spends minutes between 0.97 V and 1.13 V, where CLK rose to the supply while `osc_en` was low. The same run
with BIAS_OK taken from PDA passes that stretch in seconds, so the buffered BIAS_OK, which keeps the sequencer in
reset there, exposes the timer's power-up state. It is not mended, see the note Start-up on a supply ramp.
