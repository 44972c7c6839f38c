# Flip-flops that miscount at long time steps

The whole-circuit testbenches ran with ngspice's step capped at 2 ns, because longer steps had made the kit
flip-flops of the sequencer miscount. The cap was not enough. At tt and 1 uA the wake-up testbench counted 32
timer clocks between the release and BGOOD, where the sequencer counts 34 (2 for the synchroniser and 32 for
the count), so BGOOD came about 0.17 us early.

## What the runs show

`benches/clock_count.sp` runs the timer and the synthesised sequencer alone, with the timer starved by 1.03 uA
and the outputs loaded as in the testbenches, and prints `clock_edges`, the number of rising clock edges from
the release of bias_ok to BGOOD. The table gives the results of
`signoff sim signoff/soalume.toml clock_count --corner C --at tmax=T --at pace=P` (schematic, gear, reltol
1e-4).

| Largest step | tt | ss_cold | ff_hot |
|---|---|---|---|
| 20 ns | 28 | BGOOD never rises | BGOOD never rises |
| 3 ns | 30 | 44 | BGOOD never rises |
| 2 ns | 34 | 34 | 34 |
| 1 ns | 34 | 34 | 34 |
| 0.5 ns | 34 | 34 | 34 |
| 20 ns with the step pacer | 34 | 34 | 34 |

A 2 ns cap counts right here, but only by a small margin, and the whole circuit shows that it is not enough.

The whole circuit is more sensitive. Copies of the wake-up testbench at tt and 1 uA with a plain step cap
counted 32 edges at 2 ns and 34 at 1 ns and at 0.5 ns (BGOOD 3.198 us and 3.194 us after the release). At
ss_cold the 1 ns copy also counted 34, with a wake-up of 4.549 us. With the step pacer, every run of
`signoff sim signoff/soalume.toml wakeup` that finished counted 34 (eight of nine, see the wake-up stop note
for the ninth).

The clock itself is sound. In a run of the timer and sequencer alone at a 0.05 ns cap, its edges at tt are 0.76 ns rising and 0.54 ns falling (10 % to 90 %, period 91 ns),
well inside the 1.5 ns maximum transition that the kit's Liberty gives for the CLK pin of dfrtp_1, and every run
with steps of 1 ns or less counts 34.

A saved trace of a run capped at 3 ns shows how a count is lost. The master latch of `count[0]` flipped 40 ns
into the high phase of CLK, with CLK and D both steady: its storage node fell from 1.80 V to 0.32 V within one
0.18 ns step, at the moment a stage of the timer switched ahead of the next falling edge. The slave was open,
so the bit changed, and the counter went on from the wrong value. Other runs show the counter stepping on
falling clock edges as well as rising ones.

## Cause

The storage nodes of the kit flip-flops carry about a femtofarad, and the kit netlists give the devices no
junction area. Over a step of a nanosecond or more that capacitance is negligible against the transistors, so
each time point solves the latches as static bistable circuits. Our reading of the trace, which no run has shown
at the level of single Newton iterations, is this: when a stage of the ring switches inside the same step, the
Newton iterates swing the clock nets far from their final values, the master's pass gates
conduct in those iterates, and the solution can settle in the other state even though the converged clock is
steady. This is an artefact of the simulation, not a fault of the timer or the logic.

We tried and rejected these remedies at tt. On the timer and sequencer alone: a looser reltol of 1e-3 (BGOOD
never rises, even at a 1 ns cap), 2 fF to 10 fF of wire load on every net of the sequencer (11 to 30 edges at
3 ns and 20 ns), trapezoidal integration (42 edges at 2 ns) and backward Euler (`maxord=1`, right but with 3.5
times the time points). On the sequencer driven by a smooth 80 ns test clock in place of the timer: chgtol of
1e-16 (24 edges at 20 ns), and 1 fF on every internal node of every cell or junction areas on every cell device
(still wrong at 2 ns and 20 ns). These runs used copies of the decks outside the repository and are not kept.

## Where the count is lost

A second look, on the timer and sequencer alone at tt with a 130 nA starve current, a 20 ns cap and no pacer,
saved the synchroniser, the count and the flip-flops' inner nodes. In 8 us the first synchroniser stage, whose
D input is tied high, lost its 1 thirteen times. Each loss came in a hold phase (the master flipped with CLK
high, or the slave with CLK low), while the ring node `n1` was crossing the switching point of the clock buffer
and the buffer output `b1` had only begun to move. Each time the accepted step had just fallen from about 10 ns
to under 2 ns, so a longer step had been tried and rejected there. Four more flip-flops in the same deck,
clocked by ideal sources (one held in each phase, with D high and low), kept their states through the same run.
So the loss needs a flip-flop on the timer's clock and a step that spans the buffer's first movement. It does not
come from the flip-flops alone.

These changes to the same run did not help: 1 fF or 3 fF on every inner node of every kit cell (the count still
jumped about), `itl4` of 40 or 100 (the same 3,668 points and the same losses, so no step failed to converge),
and vntol 1e-9 with abstol 1e-15 (9 losses in place of 13). A tighter truncation control (`trtol=1`) counted
right with 7,222 points in 8 us. A looser one (`trtol=28`) with a pacer at half the period lost counts at six of
nine combinations of corner and starve current. What keeps the count is short steps while the clock buffer
switches. These runs used copies of the decks outside the repository.

## Fix

Every whole-circuit testbench that wakes the macro adds `benches/lib/pacer.sp`. Two bench capacitors driven in
quadrature keep the truncation-error control at steps of about 0.7 ns inside a window, and the step grows
again outside it. ngspice has one maximum step for a whole run, so this is the only way to shorten the steps
for part of it. The pacer reads the timer enable `osc_en` and the ring node `n1` through behavioural sources and
loads nothing of the macro. The window opens while `n1` lies within 0.2 V of 0.4 VDD, the switching point of
the clock buffer, and stays open for about 15 ns after, so the flip-flops and the gates behind them settle in
short steps too. It opens at full strength at once, because at 5 uA the ring node passes the window in about a
nanosecond. Once `ready` is set the timer is parked, the window stays shut and the step may grow to a fiftieth
of the time unit (20 ns at 1 uA, 200 ns at 100 nA).

The wake-up testbench prints `clock_edges` with every run, and the rows `wakeup_clock_count` and
`wakeup_clock_count_range` hold it to 34 at every corner and light level, so a lost count fails the run instead
of moving its figures. The start-up and dip testbenches use the same pacer but do not count.

## Why the first windowed pacer saved nothing

The first pacer drove its capacitors with a current proportional to `osc_en`, so the tolerance that ngspice
takes from their charge scaled with the drive, as did the error. Its step was the same at any drive above about
1e-5 of full, and a window that only dimmed it changed nothing. That is why an earlier window on the ring
nodes `n1` and `n4` (a Gaussian 10 % of VDD wide) saved only 12 % of the points at 130 nA. The capacitors now
carry a constant offset, so the tolerance stays put and the step grows as the window closes.

Some windows with the constant offset also lost counts. A window on `n1` and `n4` held by a plain RC (15 ns)
rose too slowly at 5 uA, where it is open for about a nanosecond at a time, and the wake-up at ff_hot and 5 uA counted 26 edges; the peak
hold fixed it. A hold of 5 ns with that slow rise counted 32 there, and a window on `n1` alone held for 30 ns
with the slow rise counted 33, so the window now opens at full strength within about 0.1 ns. A window of 0.15 V
held for 5 ns lost counts on the timer and sequencer alone at 130 nA.

## What the pacer costs

The first pacer held the step near 0.7 ns whenever `osc_en` was high, so a wake-up at 100 nA, where the timer
runs for 12 us to 19 us, took 23,000 to 30,000 time points. We had tried to spend fewer points with `clock_count`
at tt (`--at istarve=... --at tstop=25u --at tmax=20n --at pace=1 --at pacing=...`):

| Starving current | Pacer period | Edges | Points |
|---|---|---|---|
| 1.03 uA | 12 ns | 34 | |
| 1.03 uA | 24 ns | 31 | |
| 130 nA | 12 ns | 34 | 25,517 |
| 130 nA | 48 ns | 32 | |
| 130 nA | 96 ns | BGOOD never rises | |

So the step inside the window cannot grow with the clock period. With the first pacer a looser reltol of 1e-3
also failed (154 edges at 1.03 uA, no BGOOD at 130 nA).

The windowed pacer keeps that step and shortens the time it is held. Between windows the step is set by the
ring's own ramps, about 2 ns to 3 ns at 100 nA. The whole-circuit wake-ups below came from `signoff sim
signoff/soalume.toml wakeup`, before and after the change. Every one counted 34 edges, and the wake-up times
agree with the first pacer's within one clock period.

| Wake-up run | Points, first pacer | Points, windowed pacer | Wake-up, windowed |
|---|---|---|---|
| ss_cold, 100 nA | 30,151 | 13,998 | 19.14 us |
| tt, 100 nA | 23,212 | 13,229 | 14.14 us |
| tt, 1 uA | 8,643 | 8,641 | 3.92 us |

At 1 uA and above the ring switches every few tens of nanoseconds and the window is open most of the time, so
the pacer saves little there. The decks that wake the macro (wake-up, start-up, dip and supply) also set
ngspice's device bypass (`bypass=1`), which skips a device's evaluation while its terminal voltages stay within
the tolerances. A copy of the wake-up deck at tt and 1 uA, run by hand, gave 3.917 us and 34 edges with and
without it, in 30 % less run time, and the supply testbench gave 34.307 uA with it (34.31 uA without it in the
clean-clone CI run of commit f0d5144). The function and delay
testbenches do without it. In the function testbench the awake start reached a state with BGOOD low at three
of nine runs with bypass, and the decision delay at ff_hot came out 0.868 us with it against 0.872 us without,
a shift towards the limit's good side that a figure with a thin margin must not take.
