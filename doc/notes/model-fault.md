# The input mirror fault in the model

The planted circuit fault `tests/faults/input_mirror_length.patch` draws the photocurrent mirror of every channel
(XM0, XM1 and XM2 of the input block) at twice its length, 14.4 um in place of 7.2 um. Its gate capacitance
doubles and its current stays the same, so the mirror settles more slowly. The model bench measures tau on the
front end alone, so the fault has to show there as well as in the whole-circuit delay.

We ran `signoff sim signoff/soalume.toml model --corner CORNER -j 1` and the `delay` bench the same way, on a copy
of the project with the patch applied (`patch -p1`), at the revision of the clean runs in the Model sweeps
document. The clean figures are those of that document. The core is extracted and the other blocks are
schematics in every run.

| Corner | tau_us, clean | tau_us, fault | model_decision_us, clean | model_decision_us, fault | agreement_pp, clean | agreement_pp, fault | decision_us, clean | decision_us, fault |
|---|---|---|---|---|---|---|---|---|
| tt | 0.170 | 0.433 | 0.123 | 0.313 | 0.0568 | 0.0524 | 0.744 | 1.071 |
| ss_cold | 0.125 | 0.318 | 0.093 | 0.229 | 0.0568 | 0.0525 | 0.671 | 0.930 |
| ff_hot | 0.214 | 0.545 | 0.153 | 0.393 | 0.048 | 0.048 | 0.872 | 1.289 |

The fault multiplies tau by about 2.5 at every corner, and the model's decision delay follows it. The trip
ratio is a static figure, so `model_agreement` stays met, and the copy gains move by 0.4 % at most. The
transistors' decision delay grows by 0.26 us to 0.42 us and misses the specification's limit at tt and ff_hot,
which is what the fault entry on `decision_delay` catches. At ss_cold it stays under the limit.
