# Front-end design failures

## Copies out of saturation at high current

The first cascodes (pfet_01v8_lvt W=10 L=1) needed about 0.65 V of gate-source voltage at 6 uA, which left the copies XM1 and XM2 with 0.25 V across them at VBPC = VDD − 0.9 V. The copy gain fell to 0.96 at 6 uA and 0.93 at 7.5 uA (tt). We widened the cascodes to W=40 L=0.5 and asked for VBPC = VDD − 1.0 V. At ss_cold the 0.9 V drop also left an output compliance of only 0.75 V at 6 uA against SUM at 0.97 V, so the ratio drifted by 0.28 %. With 1.0 V it is 1.23 V.

## Amplifier bias 30 % high

XB was first a pfet_01v8 W=1 L=4 copying the W=2 L=4 unit on VBP, which should give 0.5 uA. It gave 0.65 uA, because the 1 um device falls in a different width bin. XB is now W=2 L=8 and carries 0.47 uA to 0.48 uA.

## Pin below 0.2 V at ff_hot

With XA at W=16 and the upper clamp XR at W=4.5, the pin fell to 0.197 V at 7.5 uA and ff_hot. The clamp took so much of the bias at high current that XA was starved and the pin dropped 70 mV across the range. XA went to W=14 (with XZ equal to it) and XR to W=2. The pin is now 0.227 V there, and the phase margin stayed above 74°.

## Slow false current with the trapezoidal rule

In the wake-up bench the copy current drifted by up to 5 % over 40 us after wake-up while every node voltage was steady. The current came from the VBPC source into the cascode gates and decayed over tens of microseconds, which no device can do at constant voltages. A single cascode stepped alone did not show it, and the drift disappeared with `method=gear`. The transient benches of the front end now use Gear integration.

## Fixed wake-up kick made turn-on slower

A MIM capacitor (0.2 pF to 0.65 pF) from a local inverter of PDB onto the mirror gate was tried as a wake-up kick. Every size made wake-up slower (at ss_cold and 100 nA, 2.5 us without it, 3.0 us to 4.0 us with it). At wake-up XCG already recharges the pin from the mirror gate, and with 2 pF that charge pulls the gate past its final level. Any fixed extra charge only adds overshoot. The kick was replaced by a pull-down that stops once a small copy of the mirror conducts, which leaves the 2 pF case nearly unchanged and still helps a smaller photodiode.

## Power-down leakage through the cascodes

With the cascode sources (D1, D2) clamped to VDD in power-down, each lvt cascode held its full VDD − V(C) with zero gate drive and leaked about 0.35 uA at ff_hot, 0.7 uA a channel. The clamps now pull D1 and D2 to VSS, which turns the cascodes hard off and leaves about 10 nA a channel at ff_hot, mainly from XM1 and XM2.

## Header switch on the mirror sources

To cut the remaining 10 nA we tried a pfet_01v8 header (W=20 L=0.15, gate PDA) on the common source node of XM0, XM1, XM2 and XS. The ratio and gains did not change, but the header itself leaked, and the channel still drew 7.8 nA at ff_hot in power-down. It was taken out again. A longer, narrower header, or a stack of two, is the next thing to try.
