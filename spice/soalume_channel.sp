* Soalume channel: RGC input, regulation amplifier, threshold cascode and comparator
.subckt soalume_channel VDD VSS IN SUM MT HREF CMP VBP VBPC VBN VBNC PDA PDB
xamplifier VDD VSS IN gate VBP soalume_rgcamp
xinput VDD VSS IN gate C SUM VBPC VBN PDA PDB soalume_input
xthreshold VDD VSS C MT VBNC HREF H soalume_threshold
xcompare VDD VSS C H CMP VBN VBP PDA PDB soalume_compare

* node C and H run a few micrometres from the threshold cell to the comparator
cwire_c C VSS 5f
cwire_h H VSS 2f
.ends soalume_channel
