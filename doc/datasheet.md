# Soalume datasheet

Soalume compares each of eight photodiode currents with the mean of all eight and outputs one bit a channel. The
bit is high where the channel carries more than the mean, so a uniform change of the light (LED ageing, dirt on
the disc) moves no bit. The macro sits on SKY130 and runs from one supply.

## Operation

Each input is a regulated-cascode stage that holds the photodiode cathode between 0.2 V and 0.5 V and passes the
photocurrent into a pfet_01v8_lvt mirror with two cascoded outputs. One copy goes to the channel's node C and the
other to the shared node SUM. The averaging diode on SUM is eight units wide at trim code 7, and each channel's
threshold mirror is one unit, so it sinks the mean of the eight currents from node C. Node C rises when the copy
exceeds the mean and falls when it does not. A starved inverter pair turns node C into a logic level, and a
switched copy of the mean (about 0.6 % of it) gives a small hysteresis.

The sequencer gates the comparator outputs with `ready`, so OUT stays low until BGOOD is high.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IN[7:0] | analog in | photodiode cathodes, anodes on VSS; pulled to VSS in power-down |
| IREF | analog in | 1 uA (0.8 uA to 1.2 uA) into the pin; high impedance in power-down |
| PD | logic in | power-down when high |
| TRIM[3:0] | logic in | static trim code, 7 nominal, TRIM[0] is the LSB |
| OUT[7:0] | logic out | channel above the mean; low in power-down and until BGOOD |
| BGOOD | logic out | outputs valid |

## Wake-up

When PD falls, the bias block reconnects IREF and charges its rails. Once every rail carries at least half its
current, a latch sets BIAS_OK and releases the clamps of the channels, the core and the comparators. BIAS_OK also
enables the timer, a current-starved ring whose current is a copy of the mean photocurrent plus a floor of about
25 nA, and the sequencer counts two synchroniser clocks and 32 more before it raises BGOOD and stops the timer.
Because the timer runs on the photocurrent, the count lasts longer at low light, where the channels settle more
slowly. PD high, or IREF lost, clears BGOOD and OUT at once.

In power-down the pins, SUM and every node C are at VSS, the mirror and cascode gates at VDD, the timer is parked
with its clock low and IREF draws no current.

## Trim procedure

The trim code moves the trip ratio (channel current over array mean at the output edge) by about 1 % a step,
from about +8 % at code 0 to about -8 % at code 15. Code 7 is nominal. The code is chosen once per part at 27 C
and 1.8 V and held over supply and temperature:

1. Power the part at 1.8 V and 27 C with IREF at 1 uA and wait for BGOOD.
2. Light seven channels at a steady mean near 1 uA. Ramp the eighth channel slowly (about 0.005 % of the mean per
   microsecond) from 3 % below the mean to 3 % above and back, and note its current at the rising and at the
   falling OUT edge.
3. Divide each by the mean of all eight. The code moves the centre of the two trips, so pick the code whose
   centre lies nearest 1.000 and check that both edges lie within +-1.5 % of 1.
4. Program the code on TRIM[3:0] and keep it there.

Our own trim search (`soalume/trim.py`) follows the same steps on the transistor netlists: one transient visits
all 16 codes, and a slower ramp then measures both edges at the corner's own supply and temperature.

## Characteristics

FIGURES_TABLE

The contrast that a given yield needs follows from the mismatch row. With a trip ratio sigma of s, a channel
that sits a fraction c from the mean reads wrong with a probability of about Q(c / s) per channel. For 20 %
contrast this is negligible. A code with seven lit channels and one dark one leaves the lit channels only
8/7 of the mean when the dark one carries nothing, so such codes need at least 4.4 sigma of margin at +14 %.
