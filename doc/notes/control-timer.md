# Timer

The timer is a five-stage current-starved ring. ISTARVE is the drain of a pfet_01v8_lvt diode (W=4 L=1), and the core's TMR and the bias's IFLOOR pull its current. A half copy of that diode feeds an NMOS diode (nb), and a copy of nb feeds a PMOS diode (pb). Every ring stage is starved on both sides by W=0.42 L=0.7 devices on nb and pb, so each edge is a ramp at about a third of the input current. Stage 0 is a NAND with the latched enable, and CLK is taken from n1 through two inverters.

Starving only the NMOS side was tried first and failed (see control-failures.md), because the fast rising edges cut the slow falling ones short.

## Period clamp

An unstarved pair of inverters drives a kit poly resistor (res_high_po, W=0.35 L=45, about 42 kOhm) into a 0.2 pF MIM capacitor between n4 and the NAND. It adds about 15 ns per period whatever the current, which keeps the period near 25 ns at 7.5 uA while the starved part sets 80 ns at 1 uA. We tried a saturated NMOS limiter first, and its current moved by about five times over the corners.

## Enable and parking

EN goes through a latch that is open only while n0 is high, that is, while CLK is low. A stop that arrives in the high phase waits until the ring itself raises n0. Every parking control follows the latched enable. When parked, nb is pulled to VDD and pb to VSS (both diodes are cut from their rails first), so every starver is fully on and the NAND holds the ring static with n0, n2 and n4 high, n1 and n3 low and CLK low. The input diode and its copy are cut from VDD by their own switches, and ISTARVE is pulled to VSS, so the outside sinks see 0 V and carry nothing.

Because parking lets n1 finish its fall at full strength, the last high phase can end up to a quarter early when EN falls in the high phase. No new rising edge follows the fall of EN.

## Results

From `benches/timer.sp` (each ring starved by a sink that turns off as ISTARVE reaches VSS, 40 fF on CLK, EN high from 1 us to 16 us).

| ISTARVE current | tt | ss_cold | ff_hot |
|---|---|---|---|
| 30 nA | 1448 ns | 1951 ns | 1089 ns |
| 130 nA | 435 ns | 535 ns | 400 ns |
| 1.03 uA | 86.7 ns | 107 ns | 87.8 ns |
| 5 uA | 32.2 ns | 46.3 ns | 30.0 ns |
| 7.5 uA | 26.7 ns | 39.0 ns | 23.4 ns |
| Supply current running at 1.03 uA (ISTARVE included) | 8.1 uA | 6.6 uA | 9.2 uA |
| Supply current with EN low | 0.10 nA | 0.095 nA | 0.48 nA |

CLK stays within 20 uV of VSS while parked at every corner and current.
