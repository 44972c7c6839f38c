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

## Fix

Every whole-circuit testbench keeps the step at about 1 ns while the timer runs and lets it grow once the
timer is parked. ngspice has one maximum step for a whole run, so the decks add `benches/lib/pacer.sp`: two
bench capacitors driven in quadrature from the timer enable `osc_en`, which keep the truncation-error control
at steps of about 1 ns exactly while `osc_en` is high. The pacer reads `osc_en` through a behavioural source
and loads nothing of the macro. Once `ready` is set the step may grow to a fiftieth of the time unit (20 ns at
1 uA, 200 ns at 100 nA). The wake-up testbench prints `clock_edges` with every run, so a lost count shows in the
results.

## What the pacer costs

The pacer sets the cost of every wake-up: about one time point a nanosecond while the timer runs, so a wake-up
of 15 us at 100 nA is about 15,000 points before the macro can take long steps. We tried to spend fewer points
there, with `clock_count` at tt (`--at istarve=... --at tstop=25u --at tmax=20n --at pace=1 --at pacing=...`).

| Starving current | Pacer period | Edges | Points |
|---|---|---|---|
| 1.03 uA | 12 ns | 34 | |
| 1.03 uA | 24 ns | 31 | |
| 130 nA | 12 ns | 34 | 25,517 |
| 130 nA | 48 ns | 32 | |
| 130 nA | 96 ns | BGOOD never rises | |

So the pacer period cannot grow with the clock period: the flip-flops need short steps around the timer's
switching whatever the current. Pacing only while a ring node is between the rails (a Gaussian window on the
ring nodes n1 and n4, 10 % of VDD wide) still counted 34 at 130 nA but saved only 12 % of the points (22,575),
because at low current the starved ring nodes are in transit most of the period. A narrower window (5 %)
failed. With the pacer, a looser reltol of 1e-3 also fails (154 edges at 1.03 uA, no BGOOD at 130 nA). These
runs used a working copy of the clock_count deck with the window added, which is not kept.
