# Trim steps that cannot be equal

The trim adds width to the averaging diode, so the threshold of every channel follows one over the diode's
width. With 48 finger widths at code 7 (44.5 fixed and half a finger a code), the trip ratio at code c is
48 / (44.5 + 0.5 c), and the step between two codes is about the LSB over the width squared. The steps shrink
from code 0 to code 15 by the square of the width ratio, about 1.34 for a range of plus and minus 8 %. The
project's rows ask for every step between 1.0 % and 1.1 %, a spread of 1.1 at most.

## Attempts

| Attempt | Steps, smallest and largest | Source |
|---|---|---|
| Binary stacks as drawn (LSB half a finger, range +8.15 % and -7.74 %) | 0.92 % and 1.22 % | `trim` at tt, schematic, CI run of d5fe9e2 |
| Smallest LSB that still reaches plus and minus 7 % (0.455 of a finger, fixed part 44.8) | 0.83 % and 1.08 % | the one-over-width law above, computed |
| Any other binary weighting of the four segments | spread of about 1.3 | the one-over-width law, see below |

For the third row, the LSB segment alone makes the steps from code 0 to 1 and from code 14 to 15 with the same
added width, so their ratio is W(14) W(15) / (W(0) W(1)), about 1.3 for any trim that spans plus and minus
7 % with an LSB near 1 %. No choice of the four binary weights changes that pair, so the window cannot hold.

## What would meet it

A thermometer trim of 15 graded segments, each sized so that it moves the ratio by the same step, would, and
so would a trim of each channel's threshold mirror (the ratio then follows the mirror's width linearly). The
first adds a 4-to-15 decoder and 15 switches to the drawn core, the second eight trim arrays and their
mismatch. Neither is built. The rows stay open with the drawn figures, and the systematic budget takes half the
largest step, 0.61 %, for quantisation, 0.06 % above the 0.55 % that it allocated.
