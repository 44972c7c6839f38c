* Soalume channel: RGC input, regulation amplifier and comparator
.subckt soalume_channel VDD VSS IN SUM C H CMP VBP VBPC VBN PDA PDB
xamplifier VDD VSS IN gate VBP soalume_rgcamp
xinput VDD VSS IN gate C SUM VBPC PDA PDB soalume_input
xcompare VDD VSS C H CMP VBN VBP PDA PDB soalume_compare
.ends soalume_channel
