# Wake-up run that stops at ss_cold and 5 uA

With the step paced at about 1 ns while the timer runs, the wake-up testbench at ss_cold and 5 uA mean stops
0.63 us after PD falls. ngspice reports a timestep too small (down to 2.5e-20 s) with trouble at node `pd`, and
the run gives no figure, so the row `wakeup_false_edges_range` is open.

The stop belongs to the circuit's behaviour at that moment, not to the pacer. The same deck with the pacer
removed and a plain cap of 0.5 ns stops at the same time (1.628 us), while caps of 2 ns (no pacer) and 1 ns
(no pacer) run through. The 2 ns runs of the first version therefore stepped over the event. The function
testbench at the same corner and light, whose wake-up differs only in its light pattern, runs through with the
pacer. Changing the pacer period to 10 ns, the largest step to a hundredth of the time unit, or the print step
to 1 ns did not move the stop.

In the last 10 ns before the stop, BIAS_OK, `osc_en` and the clock are steady at VDD, and the fastest moving
node in the bias block is `okp`, the VBP branch detector, rising from 1.03 V to 1.26 V towards the threshold
of its inverter, which switches the VBP start-up boost off. Our reading, not yet shown by a run, is that the
boost and its detector form a fast loop through small capacitances that ngspice cannot follow at fine steps.
The detectors and boosts are to be reworked for the start-up repairs of the design review (R12, R19), and this
case will be run again then. These runs used copies of the deck outside the repository.
