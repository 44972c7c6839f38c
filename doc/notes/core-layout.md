# Core layout

The core is drawn by `layout/soalume_core.py`, a klayout.db script that `make layout` runs to write
`build/gds/soalume_core.gds`. It draws its devices from the kit's layers (read by name from the kit's KLayout layer
table) and places them by fixed rules, with straight wires only.

## Array

Every finger whose gate is on SUM is the same cell, nfet_01v8 W=4 L=8 with 0.29 um of diffusion at each end, so its
junction areas equal the schematic's. The 131 fingers sit in 11 rows by 13 columns at a pitch of 10 um by 6.5 um,
all with the source on the left. The placement is a character map at the top of the script, and every site's point
mirror about the array centre holds the same group:

| Group | Fingers | Placement |
|---|---|---|
| Threshold mirrors MT0 to MT7, timer copy MTMR | 6 each | three mirror pairs from three row pairs, in the middle seven columns |
| Diode, fixed part | 44 fingers and the stack on K1 | 22 mirror pairs and one stack |
| Trim bits 0 to 3 | 1, 2, 4 and 8 stacks | one stack per mirror pair |
| Hysteresis tap HP | 1 | the centre site |

A stack's two fingers form one mirror pair. The finger nearer the bottom left has its drain on TD (SUM for the
fixed part) and its source on the stack's K net, and its mirror takes K to VSS, so most K nets cross the array on
a column of their own. The array has 143 sites, and the twelve spare ones at the row ends hold dummies. One ring of
dummy fingers, with gate, source and drain on VSS, surrounds the whole array.

Because every group is point-symmetric, a linear gradient in either direction moves no group against the diode. The
script computes each group's centroid from the placed fingers and stops if one lies more than 0.5 um from the
centre, or if a group spans fewer than three rows or three columns. It also stops if any device has a corner more
than 15 um from a tap of its kind (LU.2 in Magic's full rules). With a stripe above every row, no corner is more
than about 3 um from a tap.

The threshold and timer fingers keep to the middle seven columns, with diode and trim fingers between them and in
the outer columns, which keeps their metal-2 tracks short. The price is that the threshold groups sit nearer the
centre than the diode does on average, so a gradient that curves across the array can move them together against
the diode. A linear one still cancels.

## Wiring

Above each row of diffusion, a poly bar joins the gates and is contacted in every gap between two fingers. A
contacted p-tap stripe runs above every row, under a metal-1 VSS line, and the lines meet the ring's side columns.
This is the VSS grid, and every grounded source reaches it on a short metal-1 strap.

Every other terminal has a metal-1 strap that runs to its net's metal-2 track. Each net in a row has one track,
0.28 um wide at a pitch of 0.42 um, and a 6.5 um row has room for 13 (the busiest array row uses 12). A net that
is in more than one row also has one metal-3 column, with a via where it crosses its own tracks. Nets take the free
column slot nearest the middle of their straps, busiest nets first. SUM takes the top track of each row, over its
own poly bar, where it also picks up the gate contacts. The stack nets (K and TD) come next, so that they and not
the mirror outputs lie beside SUM.

## Strip

The other devices sit in a strip above the array, inside the same substrate ring:

- one NMOS row with the eight HREF diode fingers XF132 to XF139 on a poly bar at HREF, a dummy finger at each end,
  followed by the two halves of XCTMR (W=4 L=1 each, in parallel), the power-down switches XN3 and XN4, the trim
  switches XS0 to XS3 and the inverter's XN1;
- one PMOS row in its own n-well with an n-tap ring, holding XP1 to XP5 on a poly bar at HP under lvtn, and the
  plain pfet_01v8 devices XN2 and XN5.

The two dummies give the end fingers of the HREF diode the same neighbours as the inner ones, as the dummy ring does
for the array. The kit rules do not ask for them, and they cost no area because the row is still shorter than the
array. The NMOS strip row needs 15 tracks, so its pitch grows to 7.34 um. The short-gate devices have longer
diffusion than the schematic assumes (0.36 um against 0.29 um at L = 0.5), so that the gate strap fits between the
source and drain straps. Their extracted junction areas are therefore a little larger.

The eight hysteresis copies of HREF (XF140 to XF147, one finger each) used to share two strip rows with the diode
fingers. They now sit in the channels, each beside its hysteresis switch, because the switched H wire from the core
to a channel, estimated at 20 fF, made the outputs chatter at 100 nA and ff_hot. The long run from the core to the
channels is now the static HREF gate line, which no switch joins to node C.

## Ports

SUM, MT0 to MT7, HREF and PDA leave on their metal-3 columns, with pins at the top edge. HREF has its column because
it is in the NMOS strip row and, through XP5, in the PMOS row. The ports that live only in the NMOS strip row (TMR,
VBNC, TRIM0 to TRIM3) are pinned on their metal-2 track near its right end and have no column, which the level above
must reach from metal 3. VDD and VSS are labelled on the metal-1 rings.

## Results

These come from `signoff run signoff/soalume_core.toml`, which ends in SIGNOFF PASS with the planted finger fault
caught by LVS.

| Check | Result |
|---|---|
| Magic DRC, full rules | no error |
| KLayout DRC, kit deck (front and back end, off-grid) | no error |
| LVS, netgen | 154 devices and 19 ports match |
| Size | 151.4 um by 102.8 um, 15,559 um² |
| Extraction, capacitance only | 221 devices (66 dummies), 537 capacitors, 42 nodes, 1,347 fF of wiring |
| Wiring on SUM | 807 fF, against about 40 pF of gate |
| Wiring on MT0 to MT7 | 35 fF to 46 fF, of which 7 fF to 13 fF to SUM |
| Wiring on HREF | 48 fF, of which 36 fF to VSS |

The core_trip row (benches/core_ratio.sp, operating point, the eight channels at 1 uA mean and code 7) gives the
same ratio on the extracted netlist as on the schematic, because the extraction is capacitance only:

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| MT current over the mean, every channel | 0.99799 | 0.99807 | 0.99736 |

Mismatch of the drawn array was not simulated, and wire resistance was not extracted.

## Failures met

The first DRC run failed psdm.1 and nsdm.1 (implant spacing 0.38 um) in the kit's KLayout deck, while Magic found
nothing. The side columns of both rings were drawn as separate tap pieces between the stripes, each with its own
implant, which left gaps of 0.15 um between implant shapes. Each side column is now one tap with one implant shape,
contacted only between the stripes.

The first layout passed DRC and LVS but made the decision slower. We ran the delay bench at ff_hot in a copy of the
project with the core's layout key set, and the decision took 0.917 us against 0.887 us on the schematic. Its
tracks were ordered as the nets came along the row, which put MT3 over the SUM bar in one row, every strap ran the
full height of its row, and the threshold groups were spread over all thirteen columns. MT3 carried 87 fF, of which
52 fF went to SUM. Ordering the tracks, cutting each strap at its own track and keeping the threshold groups in the
middle columns took MT3 to 38 fF, but moved the delay by only 6 ns.

We then simulated the same run with only some of the extracted capacitors kept (SUM's always, because signoff wants
at least half of Magic's capacitance in a netlist that stands in for the extraction). These runs used the layout
before the change to the H ports described below, when the copies were still in the core.

| Capacitors kept, ff_hot | decision_rise_us | decision_fall_us |
|---|---|---|
| none, schematic | 0.515 | 0.887 |
| all | 0.537 | 0.911 |
| SUM and MT0 to MT7 | 0.523 | 0.888 |
| SUM, HREF and HP | 0.519 | 0.888 |
| SUM, MTMR and TMR | 0.516 | 0.886 |
| SUM and H0 to H7 | 0.531 | 0.908 |

The H nets carried only 3 fF to 5 fF each, yet they made most of the difference. While OUT is low the hysteresis
switch joins H[k] to node C, so H costs as much delay as node C itself, about 4 ns per femtofarad here. The H ports
were then pinned on their metal-2 tracks without metal-3 columns, which left 0.9 fF on each.

With that layout the same copy gave these decision delays (delay bench, decision_us, the rise in brackets). The
whole-circuit rows were not run on it otherwise.

| Core netlist | tt | ff_hot |
|---|---|---|
| schematic | 0.716 us (0.447 us) | 0.887 us (0.515 us) |
| extracted, layout with H ports | 0.722 us (0.456 us) | 0.889 us (0.524 us) |

The 0.9 fF inside the core was only a small part of each H net, because the wire on to its channel, estimated at
20 fF, was still there. That wire is why the copies moved into the channels, as described under Strip. The delay
bench has not been run on the extracted core since.
