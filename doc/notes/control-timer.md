# Timer

The timer is a five-stage current-starved ring. ISTARVE is the drain of a pfet_01v8_lvt diode (W=4 L=1), and the core's TMR and the bias's IFLOOR pull its current. A half copy of that diode feeds an NMOS diode (nb), and a copy of nb feeds a PMOS diode (pb). Every ring stage is starved on both sides by W=0.42 L=0.7 devices on nb and pb, so each edge is a ramp at about a third of the input current. Stage 0 is a NAND with the latched enable, and CLK is taken from n1 through two inverters.

Starving only the NMOS side was tried first and failed (see control-failures.md), because the fast rising edges cut the slow falling ones short.

## Period clamp

An unstarved pair of inverters drives a kit poly resistor (res_high_po, W=0.35 L=45, about 42 kOhm) into a 0.2 pF MIM capacitor between n4 and the NAND. It adds about 15 ns per period whatever the current, which keeps the period near 25 ns at 7.5 uA while the starved part sets 80 ns at 1 uA. We tried a saturated NMOS limiter first, and its current moved by about five times over the corners.

## Enable and parking

EN goes through a latch that is open only while n0 is high, that is, while CLK is low. A stop that arrives in the high phase waits until the ring itself raises n0. Every parking control follows the latched enable. When parked, nb is pulled to VDD and pb to VSS (both diodes are cut from their rails first), so every starver is fully on and the NAND holds the ring static with n0, n2 and n4 high, n1 and n3 low and CLK low. The input diode and its copy are cut from VDD by their own switches, and ISTARVE is pulled to VSS, so the outside sinks see 0 V and carry nothing.

Because parking lets n1 finish its fall at full strength, the last high phase can end up to a quarter early when EN falls in the high phase. No new rising edge follows the fall of EN.

## Power-up

Below the threshold of the regular PMOS (about 1.05 V at ss_cold) the parking controls above cannot hold the ring, because each of them ends in a PMOS. Two additions keep the timer parked there. A default of two nfet_01v8 W=0.5 L=20 in series, with their gates on VDD, pulls the latch node towards parked. Below 1 V it beats the keeper's PMOS, whose threshold is higher, and at full supply it loses to that PMOS (now L=2 in place of L=8) and to the sequencer's and2_0. The last clock inverter is a NOR with enlb, so CLK is held low by an NMOS whatever the ring nodes do while parked. The NOR's series PMOS sits outside the ring and is sized so that the rise time of CLK stays as it was. The default draws about 1 uA while the timer runs. The note Timer power-up on a supply ramp has the runs.

## Results

From `benches/timer.sp` (each ring starved by a sink that turns off as ISTARVE reaches VSS, 40 fF on CLK, EN high from 1 us to 16 us).

| ISTARVE current | tt | ss_cold | ff_hot |
|---|---|---|---|
| 30 nA | 1529 ns | 2073 ns | 1141 ns |
| 130 nA | 460 ns | 567 ns | 420 ns |
| 1.03 uA | 90.6 ns | 112.2 ns | 92.0 ns |
| 5 uA | 33.7 ns | 47.5 ns | 31.2 ns |
| 7.5 uA | 27.3 ns | 40.9 ns | 24.1 ns |
| Supply current running at 1.03 uA (ISTARVE included) | 8.9 uA | 7.4 uA | 9.9 uA |
| Supply current with EN low | 0.11 nA | 0.095 nA | 0.48 nA |

CLK stays within 20 uV of VSS while parked at every corner and current.
