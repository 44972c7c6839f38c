# Threshold mirror drain voltage

With VBNC from a fixed 0.9 V stand-in and a unit of four fingers, the code-7 trip ratio was 0.995 at tt but moved by
-1.6 % at ss_cold and +1.0 % at ff_hot. The threshold mirrors had their drains at VBNC minus the cascode's VGS
(0.29 V to 0.42 V) while the diode's drain is SUM (0.51 V to 0.63 V). The W=4 L=8 finger still changes its current
by about 5 % per volt of drain voltage, and the gap between the two drains changed with the corner.

We now take VBNC from two stacked nfet_01v8 diodes (W=8 L=1) at 1 uA, the upper one of the same size as the cascode.
The mirror drain then sits one such diode's VGS above VSS, close to SUM, and at 1 uA the code-7 trip ratio is
1.0019, 1.0024 and 1.0012 at tt, ss_cold and ff_hot. The bias block must provide this level, which is about 1.22 V
at tt. With the present six-finger unit and VBNC held at exactly 0.9 V, the trip ratio is 0.983 at tt and 0.994 at
ff_hot, and at ss_cold channel 0 does not trip within ±3 % of the mean at all.

A related surprise was the series stack of fingers. The kit model makes a stack of three 0.31 of a finger instead of
0.33, so the fixed part of the diode was sized from a simulation of the whole core and not from the composition
rule.
