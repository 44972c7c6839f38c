# Timer power-up on a supply ramp

The startup row timed out at ss_cold. The whole-circuit run spent more than 8 minutes with the supply between
0.97 V and 1.13 V, where the timer clock rose to the supply while `osc_en` was low (see the note Start-up on a
supply ramp). The timer now powers up parked and stays parked while EN is low, and the row passes at ss_cold.

## Cause

We ran the timer alone on the same ramp, 0 V to 1.62 V in 10 us at ss_cold, with EN driven by an and2_0 whose
inputs are low, as the sequencer does in reset. These were copies of a deck outside the repository. Up to about
1.1 V the latch node `enl` sat between 0.5 V and 0.58 V, neither parked nor enabled, and the ring nodes n0 and n1
sat near half the supply. At 6.4 us (1.04 V) CLK followed the supply, and it only fell at 7.1 us (1.15 V), when
the parking controls took over.

Two things let this happen. The enable latch had nothing that chose its state on a ramp, and its inverter trips
low, so a latch node at a third of the supply already reads as enabled. And every parking control ends in a
PMOS (nb pulled to VDD, n0 pulled high by the NAND), which at ss_cold does not conduct below about 1.05 V. So
even with the latch clear, n1 stayed near half the supply there and the clock buffer passed it to CLK.

## Fix

The latch node now has a default towards parked, two nfet_01v8 W=0.5 L=20 in series with their gates on VDD.
Below 1 V the NMOS threshold is the lower one, so the default beats the keeper's PMOS. At full supply it has to
lose to that PMOS while the latch holds EN high in the clock's high phase, so the keeper's PMOS is now L=2 in
place of L=8. The keeper's NMOS stays L=8, because the and2_0 must still overcome it (see the control failures
note).

A single W=0.5 L=20 default was too strong. With the old L=8 keeper it pulled EN down to 1.26 V and the latch
node to 0.28 V in the high phase at ss_cold, and the period at 1.03 uA fell from 112 ns to 22 ns. A stack of
four with an L=2 keeper ran correctly, but on the ramp at tt it lost to the keeper up to about 0.95 V, and CLK
rose to 0.97 V with ISTARVE open.

The last clock inverter is now a NOR with enlb. An NMOS on enlb holds CLK low, and a PMOS switch on enlb in
series with the buffer's PMOS cuts its pull-up, so CLK is low while parked whatever n1 does. We first parked n1
itself with an NMOS, which moved the period at ss_cold by 1.5 %, because the drain sits on a ring node. The NOR
is outside the ring. Its PMOS pair is W=3 and W=9, both L=0.5, which keeps the rise time of CLK at 40 fF at
0.97 ns at tt and 1.37 ns at ss_cold (0.99 ns and 1.42 ns before).

## Runs

The timer alone on the 10 us ramp, EN from an and2_0 with its inputs low, three copies with ISTARVE open, with a
30 nA sink and with a 1 uA sink, in copies of a deck outside the repository. The figure is the highest CLK level
of the three during the ramp.

| Timer | tt | ss_cold | ff_hot |
|---|---|---|---|
| Before | 0.92 V at 5.0 us | 1.17 V at 7.1 us | 0.04 V |
| Now | 0.06 V | 0.03 V | 0.01 V |

In copies of the timer bench with EN from an and2_0 in place of an ideal source, the periods at 130 nA, 1.03 uA
and 7.5 uA stayed within 0.4 % of the old timer's at all three corners, and the latch node stayed above 1.47 V
in the high phase at ss_cold.

`signoff sim signoff/soalume.toml timer --corner tt,ss_cold,ff_hot`, with EN from an ideal source as before.

| ISTARVE current | tt | ss_cold | ff_hot |
|---|---|---|---|
| 30 nA | 1529 ns | 2073 ns | 1141 ns |
| 130 nA | 460 ns | 567 ns | 420 ns |
| 1.03 uA | 90.6 ns | 112.2 ns | 92.0 ns |
| 5 uA | 33.7 ns | 47.5 ns | 31.2 ns |
| 7.5 uA | 27.3 ns | 40.9 ns | 24.1 ns |
| Supply current running at 1.03 uA (ISTARVE included) | 8.9 uA | 7.4 uA | 9.9 uA |
| Supply current with EN low | 0.11 nA | 0.095 nA | 0.48 nA |
| Highest CLK while parked, any current | 2.0 uV | 1.5 uV | 2.0 uV |

The same bench with the old timer at tt gave the same periods to within 0.1 % (90.64 ns at 1.03 uA). The
running supply current is about 1 uA higher at tt (8.88 uA against 7.88 uA at 1.03 uA, 1.55 uA against
0.61 uA at 30 nA), which is the default's current while the latch holds EN high. A longer stack would save
most of it, and has not been tried. The old timer was not run at ss_cold or ff_hot in this bench. The three corners took
19.7 CPU minutes together.

`signoff sim signoff/soalume.toml clock_count --corner tt,ss_cold,ff_hot` counted 34 clock edges at
each corner, with no late edge (ready after 2.99 us at tt, 3.70 us at ss_cold and 3.03 us at ff_hot). The three corners took 3.4 CPU minutes together.

Whole circuit, `signoff sim signoff/soalume.toml startup`, 10 us ramp, 1 uA mean. The CPU minutes include
signoff's own work, and both runs shared the machine with two other simulations.

| Corner | osc_en first high | BGOOD | Errors | CPU minutes |
|---|---|---|---|---|
| ss_cold | 9.66 us at 1.565 V | 13.57 us | 0 | 5.0 |
| tt | 8.05 us at 1.449 V | 11.30 us | 0 | 4.6 |

At ss_cold the run took 87 time points between 6 us and 7 us, where it had spent more than 8 minutes before.

## Not run

The startup row at ff_hot, the 1 ms ramp and the other whole-circuit benches (wake-up, power-down, supply dip)
were not run with this timer.

## With the matched timer

The timer's mirrors were later rebuilt from units (the note Timer matching and the wake-up count), and a kill on
BIAS_OK was added. The latch node gained the kill's pull-down, and the default and the clock NOR are unchanged. `signoff sim signoff/soalume.toml
startup --corner ss_cold` with that timer gave 0 errors in 8 checks, on the schematic, with the bias as it stood
in the working tree at the time (1.8 minutes). The ramp of the timer alone and the other corners were not rerun.
