# Benches that start awake

The clean-clone CI run of commit f0d5144 passed with 1698 s of wall time and 184 CPU minutes, against 1203 s
and 136 minutes for the same benches on commit 74a1483 four hours earlier. The delay, trim and mismatch runs
took about as long as before, but every whole-circuit transient took 20 % to 60 % longer. Runs of the same
deck on both commits side by side, on a quiet machine, took the same time (dip at tt 642 s and 657 s, the
wake-up at tt and 1 uA 5.2 and 5.3 minutes), so the machine had slowed and the new input-stage devices cost
nothing. Either way the run sat at both limits, so CI had to get cheaper.

## Where the time goes

A histogram of the time points of the function runs shows that about 85 % of them fall in the wake-up
(8,300 of 9,741 at tt and 1 uA, 8,500 of 10,315 at 100 nA), where the timer's count needs nanosecond steps
(flip-flop time-step note). The codes after BGOOD take the rest. The dip run spends half its points in the
first wake-up, and the supply run most of its own. Every run also pays about 39 s to read and expand the
netlist before the first time point, whatever its length.

## Fix

The function and dip testbenches now start from the state after wake-up, with PD low from the start (the
supply testbench did too for a while, see the last section). `benches/lib/awake.sp` gives node sets for the latches, namely the wake latch in the bias block, the
timer's enable latch and the slave latches of the sequencer's flip-flops (ready, both synchroniser stages
and the cleared count). A node set only seeds the first Newton iterations, so the operating point is still
a DC solution of the whole macro, with the light of the first code on. The measurement then requires BGOOD
high at the first sample and every output already at its bit (`bit_errors` and `dip_errors` with `awake`),
so a node set that misses, for example after a register is renamed by synthesis, fails the run instead of
passing it.

The wake-up itself, with its bits, stays with the wake-up testbench (9 runs, every corner at 100 nA, 1 uA
and 5 uA), the start-up testbench (supply ramp) and the dip testbench (the wake-up after the dip). The
function runs below 1 uA no longer wake at 1 uA and dim (function at low light note), because they start
at their own light level.

| Run | Time points before | Time points now | Result now |
|---|---|---|---|
| function, tt, 1 uA | 9,741 | 1,540 | no wrong bit, 56 checks |
| function, tt, 100 nA | 10,315 | 1,899 | no wrong bit, 56 checks |
| function, tt, 5 uA | | 1,624 | no wrong bit, 56 checks |
| dip, tt | 17,651 | 9,162 | no error, BGOOD back 3.28 us after the supply |
| dip, ss_cold | | 10,309 | no error, BGOOD back 4.21 us |
| supply, tt | | | 34.33 uA (34.31 uA after a wake-up in the CI run of f0d5144) |

Each came from `signoff sim` on the working tree before commit. The function runs at ss_cold and ff_hot and
all three light levels gave no wrong bit either, and the dip at ff_hot had no error (BGOOD back 3.16 us).

## A node set that broke the low-light runs

In the clean-clone CI run of commit f61e748 the dip at ss_cold took 16 CPU minutes against 7 at tt, because its
operating point needed ngspice's whole fallback chain (gmin stepping, source stepping, then a transient
operating point). Commit cf8fbc9 added node sets for the bias block's detectors (brown-out, IREF check,
agreement filter), which let the dip at every corner converge by gmin stepping in a short run. Its clean-clone
CI run showed what they did elsewhere before it was stopped: at 100 nA the function run at ff_hot started with
BGOOD low, and the one at tt gave 13 wrong bits over 13,629 time points, because the macro went through a
wake-up of its own. The node sets guessed detector levels that do not hold at every light level, which the
check at the start of each run caught. They were reverted (a9a9c62). Seeding only the latches, as before, is
what the benches use, and the slow operating point of the dip at ss_cold stays a cost to cut.

## Supply current at 105 C

The supply testbench started awake as well from commit 9b8c788, and at tt it gave 34.33 uA, against 34.31 uA
after a real wake-up (clean-clone CI runs of f61e748 and f0d5144). The datasheet's plot over temperature then
showed what that start can hide: at tt and 105 C the awake run gave 159.7 uA in `make plots` and 59.5 uA in a
copy of the same deck with more nodes saved, against 34.45 uA after a real wake-up. The timer was parked and
the bias rails at their levels, so some other node of the macro sat at a DC solution that a wake-up never
reaches, with current through it, and nothing in the run's checks looks at current. The supply testbench wakes
the macro again (as in commit 8076158). The function and dip testbenches keep the awake start, because every
bit is checked from the first sample, but a current figure must not come from it.

## The dip wakes first again

The dip testbench at ss_cold spent about two of its minutes on the operating point alone: from the awake start
ngspice's gmin stepping and source stepping both failed, and only its transient fallback converged. With the
windowed pacer and device bypass (flip-flop time-step note) a wake-up at 1 uA costs far less than that fallback,
so the dip testbench now starts in power-down, as in use, and wakes at 1 us before the dip at 7 us. Its
operating point is then the power-down one, which converges directly, and the state before the dip is one that
a wake-up reaches. The measurement counts one BGOOD rise before the dip, as it did before the awake start. In
`signoff sim` on the working tree before commit, eight runs at a time, the three corners gave no error, with
BGOOD back 3.28 us (tt), 4.21 us (ss_cold) and 3.16 us (ff_hot) after the supply, in 17,179 to 18,462 time
points and 200 s to 223 s each. The function testbench keeps the awake start.

## The function testbench wakes first too

With the matched timer and the BIAS_OK kill (timer matching note), the function testbench's awake start at
ss_cold and 100 nA landed in a state with the timer running and BGOOD low, in the clean-clone CI run of commit
fd83d27. Its first Newton attempt failed, and dynamic gmin stepping pulled every node away from the node sets
into the DC point of a running ring (every ring node near 0.68 V, CLK high), where the sequencer's slave latches
follow their masters. Node sets for the parked ring as well (n0 to n4, the RC nodes, the clock buffer, CLK and
EN low) gave the same state. That run took 18.5 CPU minutes, because it then woke without the step pacer. The
function testbench now starts in power-down, with PD falling at 1 us and the step pacer, and BGOOD rises within
its first code at every light level. The node sets of the awake start and the awake mode of the bit check went
with it, so no testbench starts from a state that a wake-up has not reached.
