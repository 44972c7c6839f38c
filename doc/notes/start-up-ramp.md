# Start-up on a supply ramp

On a ramp with PD low nothing may wake before the supply can bias the macro. The wake latch in the bias is held
clear by the brown-out detector until the supply reaches about 1.4 V (1.5 V at ss_cold, 1.3 V at ff_hot on a
10 us ramp), and every rail detector reads not-ok until its rail carries current, so the latch can only set
after the brown-out detector, IREF and all three rails agree for about 0.2 us. From there the wake-up is the
ordinary one, and BGOOD follows the 34 clock edges of the count (28 since the count became 26, timer matching note).

Below the threshold of the regular PMOS (about 0.9 V at tt and 1.05 V at ss_cold) the macro cannot hold any node
firmly. BIAS_OK and the latch are cleared as soon as the devices conduct, because the brown-out node is pulled
low by NMOS with their gates on VDD. PDA, which carries every clamp gate of the macro, only follows the supply
above the PMOS threshold, so the channels are not clamped below it, but nothing is biased there either.

## Runs

Whole circuit, `signoff sim signoff/soalume.toml startup`, schematic of every cell except the core, which is
simulated from its extraction, IREF from the bench mirror on the ramping supply, 1 uA mean.

| Ramp | Corner | BIAS_OK first high | BGOOD | Errors | CPU minutes |
|---|---|---|---|---|---|
| 10 us | tt | 8.05 us at 1.449 V | 11.30 us | 0 | 6.2 |
| 10 us | ff_hot | 6.65 us at 1.316 V | 9.61 us | 0 | 5.4 |
| 10 us | ss_cold | not reached | timed out after 12 minutes (timer powering up enabled) | no figure | 11.9 |
| 10 us | ss_cold, timer parked at power-up | | 13.57 us | 0 | 5.0 |
| 1 ms | tt | 741.2 us at 1.334 V | 745.2 us at 1.341 V | 0 | 4.7 |

On the 10 us ramp at tt BIAS_OK sat above half the supply while the supply was between 0.3 V and 0.55 V, at
0.28 V at most, where no device conducts. In the 1 ms run BIAS_OK stayed below half the supply for the whole
ramp (at most 0.15 V while the supply was below 0.6 V) and BGOOD below 0.05 V until the count ended. The run
took 9,109 time points, most of them in the count. For tt the 1 ms ramp answers the question that the plan asks
of it: nothing woke before the supply was good, and the bits were right after BGOOD, although the latch set
twice (below). It was not run at the other corners.

## What the 1 ms ramp showed

On the slow ramp the latch set once too often. The brown-out detector passed at 1.334 V, the latch set 0.24 us
later, and 0.12 us after the release it cleared again and set for good 0.5 us later (741.2 us, 741.4 us and
741.9 us). BGOOD was not affected, because the count had not started.

The cause is the brown-out node itself. On a slow ramp the sense device and its pull-down cross so gradually
that the node sits at about 0.55 of the supply when its inverter first trips, and the weak hysteresis path does
not lift it further. The release of the channels pulled the node down by about 40 mV, which was enough to trip
the inverter back. The next step is a Schmitt trigger in place of that inverter, so that the node must fall by
a clear margin before the latch clears. It was not tried, and the 10 us ramps and the dip runs do not show the
effect, because there the supply moves on before the kick arrives.

## ss_cold on the 10 us ramp

The ss_cold run did not finish within its 12 minutes, in two attempts. A copy of the deck with a stop every
microsecond passed the first 6 us in about 35 s and then spent more than 8 minutes between 6 us and 7 us, where
the supply is 0.97 V to 1.13 V. A short copy that saved the timer clock showed CLK rising to the supply at about
6.3 us while `osc_en` stayed low and the latch was clear.

Two more copies isolate the change that does it. With BIAS_OK taken from PDA again, and everything else as now,
the same stretch took about 20 s, and so it did with the first version of the bias. Both show BIAS_OK above half
the supply below about 1.07 V, which lets the sequencer out of reset and toggles `osc_en` there. With BIAS_OK
buffered from the latch the sequencer stays in reset, `osc_en` never rises, and the timer keeps whatever its
enable latch held at power-up. Our reading is that it comes up enabled, and that its ring, starved of a floor
current that does not exist yet, crawls until the supply lets it park. We kept the buffered BIAS_OK, because a
BIAS_OK that reads high below 1 V can start the count on a slow ramp. The timer now powers up parked and holds
its clock low while parked (timer power-up note), and with that the ss_cold run finishes with no wrong bit
(BGOOD at 13.57 us, 5.0 CPU minutes, and 87 time points between 6 us and 7 us).

The pacer of the startup testbench follows `osc_en` only while it is a valid high above 1 V. Before that change
the leakage levels of `osc_en` below 1 V kept the pacer half on through the ramp, and the first 6 us at ss_cold
took about three times longer.
