# Wake-up cut short by PD

PD, a lost IREF and a brown-out all clear BIAS_OK, and BIAS_OK now drives an input of the timer that clears its
enable latch at once, in any phase of the clock (timer matching note). The sequencer is held cleared while
BIAS_OK is low, so the short last clock pulse does nothing.

## Testbench

`benches/abort.sp` wakes the macro at 100 nA and raises PD a few clocks into the count while CLK is high, then
turns the light off. A behavioural latch arms about 1.5 us after BIAS_OK rises and fires at the first moment
CLK is above 80 % of the supply. The post (`soalume.bench abort`) fails unless PD rose once in a high phase
after at least two counted clocks and BGOOD never rose, and prints the time from PD to CLK low and the largest
supply current from 0.5 us after PD to the end of the run.

The first version armed through a soft threshold (20 mV wide on an RC node moving at about 0.5 V/us). At ff_hot
CLK then stayed high while the arming crept up, PD rose over 100 ns, the macro took it as high at 0.84 V, and
the timer parked before PD reached half the supply, so the post read a low phase and gave no figure (clean-clone
CI run of commit fd83d27). A threshold of 1 mV makes PD rise within a few ns at every corner.

## Results

Clean-clone CI run of commit 81e30a7, schematic with the extracted core: CLK low 4.33 ns (tt), 6.61 ns
(ss_cold) and 3.15 ns (ff_hot) after PD, and the largest supply current from 0.5 us after PD 0.113 uA,
0.093 uA and 0.233 uA. The park time rests on a few small devices (the kill inverter and its pull-down), so it
was also run with ten mismatch samples at ss_cold, where it is longest (`signoff sim` with a scratch row of
`samples = 10` on `abort.park_ns`, on commit 076328a, outside CI): 5.46 ns to 6.77 ns.
