# Comparator threshold and hysteresis switch

The first cut of the comparator was a current-starved inverter with 0.5 uA on each side. When both input devices are
on, the output is decided by whichever starving source is stronger, so the threshold was either near the NMOS VGS
(0.6 V) or near VDD minus the PMOS VSG (1.1 V), depending on how the two currents happened to match. At 0.6 V node C
was still close to the edge where the threshold mirror's cascode leaves saturation.

We made the PMOS side deliberately the weaker one (0.25 uA) and lifted the NMOS side with a diode under an lvt input.
The threshold is now 0.95 V at tt, 0.84 V at ss_cold and 0.99 V at ff_hot, between the two saturation edges of node
C at every corner.

That inverter's output only falls to the diode's voltage, about 0.3 V to 0.5 V, while the PMOS input still leaks. An
NMOS hysteresis switch driven from that node stayed half on at ff_hot, and the hysteresis fell to 0.17 %. We drove
the switch from OUT instead, with a PMOS, and made the PMOS input long so that it turns fully off. A pfet_01v8 switch
then failed at ss_cold (0.20 %), because at 1.62 V and -40 C node C at the trip leaves it only 0.84 V of gate drive.
The switch is now a pfet_01v8_lvt, and the hysteresis is 0.61 % to 0.64 % at the three corners.
