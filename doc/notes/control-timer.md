# Timer

The timer is a five-stage current-starved ring. ISTARVE is the drain of a pfet_01v8_lvt diode (W=2 L=4), and the core's TMR and the bias's IFLOOR pull its current. Three copies of that diode feed an NMOS diode of eight units (nb), and four NMOS units on nb feed a PMOS diode of four units (pb). Every ring stage is starved on both sides by one unit on nb and one on pb, so each edge is a ramp at 3/8 of the input current. Stage 0 is a NAND with the latched enable, and CLK is taken from n1 through two inverters.

| Port | Direction | Use |
|---|---|---|
| ISTARVE | in, current | the starve current, pulled out of the timer by the core's copy of the mean and the bias's floor |
| EN | in | run while high, from `osc_en` of the sequencer; a stop is taken at the end of the clock's high phase |
| BIAS_OK | in | low parks the timer at once, in any phase |
| CLK | out | the sequencer's clock, low while parked |

The devices that set the period are units of one geometry for each kind (lvt W=2 L=4, nfet W=1 L=2, pfet W=0.42 L=2), so that every mirror holds its ratio over the corners, and there are enough of them for the period to spread by under 4 % over mismatch. The note Timer matching and the wake-up count has the sizing, the budget and the runs behind it.

Starving only the NMOS side was tried first and failed (see control-failures.md), because the fast rising edges cut the slow falling ones short.

## Period clamp

A pair of unstarved inverters drives a kit poly resistor (res_high_po, W=0.35 L=45, about 42 kOhm) into a 0.2 pF MIM capacitor between n4 and the NAND. A 20 fF MIM capacitor on the node between the two slows the first inverter's edge, because a fast edge there made the sequencer's flip-flops lose counts in the whole-circuit wake-up at ff_hot and 100 nA (see the note Timer matching and the wake-up count). It lengthens the period at ss_cold and 1.03 uA from 107 ns to 115 ns. It adds about 15 ns per period whatever the current, which keeps the period near 26 ns at 7.5 uA at tt while the starved part sets about 100 ns at 1 uA. We tried a saturated NMOS limiter first, and its current moved by about five times over the corners.

## Enable and parking

EN goes through a latch that is open only while n0 is high, that is, while CLK is low. A stop that arrives in the high phase waits until the ring itself raises n0, so a normal stop by `ready` cuts no runt from CLK. Every parking control follows the latched enable. When parked, nb is pulled to VDD and pb to VSS (both diodes are cut from their rails first), so every starver is fully on and the NAND holds the ring static with n0, n2 and n4 high, n1 and n3 low and CLK low. The input diode and its copies are cut from VDD by their own switches, and ISTARVE is pulled to VSS, so the outside sinks see 0 V and carry nothing. The NMOS diode's source node is pulled up to VDD as well, because it otherwise charges through the eight diode units after each stop.

Because parking lets n1 finish its fall at full strength, the last high phase can end up to a quarter early when EN falls in the high phase. No new rising edge follows the fall of EN.

PD, a lost IREF and a brown-out all clear BIAS_OK and cut the starve current together. Waiting for the ring's own edge then does not work, because the ring crawls on stored charge: in the old timer CLK stayed high for about 2 us after PD and a 444 uA spike followed when the ring flipped. So an inverter on BIAS_OK drives an NMOS (W=0.84 L=0.15) that clears the latch node at once and beats the keeper and the pass gate. CLK then falls within about 5 ns. The sequencer is cleared by the same BIAS_OK, so the short clock pulse that this can leave counts nothing.

## Power-up

Below the threshold of the regular PMOS (about 1.05 V at ss_cold) the parking controls above cannot hold the ring, because each of them ends in a PMOS. Two additions keep the timer parked there. A default of two nfet_01v8 W=0.5 L=20 in series, with their gates on VDD, pulls the latch node towards parked. Below 1 V it beats the keeper's PMOS, whose threshold is higher, and at full supply it loses to that PMOS (now L=2 in place of L=8) and to the sequencer's and2_0. The last clock inverter is a NOR with enlb, so CLK is held low by an NMOS whatever the ring nodes do while parked. The NOR's series PMOS sits outside the ring and is sized so that the rise time of CLK stays as it was. The default draws about 1 uA while the timer runs. The note Timer power-up on a supply ramp has the runs. They were made with the old mirror sizes and the ramp has not been rerun with the present timer.

## Results

`signoff sim signoff/soalume.toml timer --corner C` on the schematic, one run at each corner. These runs were made before the 20 fF capacitor was added to the RC driver, which lengthens every period by about 8 ns at ss_cold (115.0 ns against 107.0 ns at 1.03 uA and 51.1 ns against 45.5 ns at 5.03 uA in the period bench). This bench was not rerun with it. Each ring is starved by a sink that turns off as ISTARVE reaches VSS, drives 40 fF and has EN high from 1 us to 16 us. The bench takes the period from the 2nd to the 4th rising edge, which still includes part of the start from parked (the first period after the start is about 40 ns at any current).

| ISTARVE current | tt | ss_cold | ff_hot |
|---|---|---|---|
| 30 nA | 2232 ns | 2142 ns | 2576 ns |
| 130 nA | 566 ns | 561 ns | 671 ns |
| 1.03 uA | 93.7 ns | 106.3 ns | 107.2 ns |
| 5 uA | 32.9 ns | 45.6 ns | 32.1 ns |
| 7.5 uA | 26.7 ns | 40.8 ns | 24.5 ns |
| Supply current running at 1.03 uA (ISTARVE included) | 11.9 uA | 11.2 uA | 12.0 uA |
| Supply current with EN low | 0.17 nA | 0.16 nA | 1.39 nA |
| Highest CLK while parked, any current | 24 nV | 1.2 nV | 12 nV |

The steady period, once the start has passed, is longer at low current and at ff_hot. From a copy of the bench that prints the first six rising edges after the start (timer alone, schematic, also before the capacitor):

| ISTARVE current | tt | ss_cold | ff_hot |
|---|---|---|---|
| 30 nA | 3.02 us | 2.25 us | 4.03 us |
| 130 nA | 0.70 us | 0.57 us | 0.96 us |
| 1.03 uA | 101 ns | 107 ns | 127 ns |

The old timer gave 1.53 us, 2.07 us and 1.14 us at 30 nA and 91 ns, 112 ns and 92 ns at 1.03 uA in the same copy. Its diodes were L=1 and its starvers L=0.7, and a probe of the starver current at half the supply showed why it ran fast at low current and at ff_hot: the NMOS starver carried 0.35 to 1.10 times the input and the PMOS starver 0.53 to 1.96 times, over the corners and from 1 uA down to 30 nA. The present starvers carry 0.37 to 0.49 times the input over the same range. The count now follows the charge more closely, and at ff_hot it is longer than at the other corners, where the channels settle fastest.

The ring is starved on both sides, so the supply current while running is about 10.5 uA above ISTARVE at 1.03 uA, most of it in the copies at three times the input. It flows only during the wake-up count.

The kill was checked in the same bench. A sixth timer at 130 nA loses BIAS_OK, and EN with it, 100 ns into the first high phase of CLK after 6 us. The supply current is averaged over windows, because the current through an ideal source rings from step to step.

| After BIAS_OK falls | tt | ss_cold | ff_hot |
|---|---|---|---|
| CLK below half the supply | 3.4 ns | 5.3 ns | 2.6 ns |
| Supply current, 0 to 50 ns | 15.6 uA | 13.0 uA | 18.7 uA |
| Supply current, 50 ns to 100 ns | 32 nA | 122 nA | 13 nA |
| Supply current, 100 ns to 200 ns | 4.7 nA | 4.3 nA | 4.4 nA |
| Supply current, parked (18 us to 20 us) | 0.10 nA | 0.08 nA | 1.35 nA |

A copy of the bench that saved the inner nodes showed the ring static and ISTARVE below 10 mV within about 20 ns. The rest is the parked nodes settling. The first 50 ns carry about 0.8 pC.

The three timer runs took about 10.5, 10 and 9 minutes (tt, ss_cold, ff_hot), sharing the machine with other simulations.

The figures of the old timer (mirrors of W=4, W=2 and W=0.84 at L=1, starvers W=0.42 L=0.7, no kill) are in the note Timer power-up on a supply ramp. They are not repeated here because that timer is gone.
