* Soalume analog section: bias, eight channels, averaging core and timer
.include spice/soalume_channel.sp

.subckt soalume_analog VDD VSS IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IREF PD TRIM0 TRIM1 TRIM2 TRIM3
+ EN CLK BIAS_OK CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 CMP7
xbias VDD VSS IREF PD PDA PDB VBN VBP VBPC VBNC starve BIAS_OK soalume_bias

xchannel0 VDD VSS IN0 SUM C0 H0 CMP0 VBP VBPC VBN PDA PDB soalume_channel
xchannel1 VDD VSS IN1 SUM C1 H1 CMP1 VBP VBPC VBN PDA PDB soalume_channel
xchannel2 VDD VSS IN2 SUM C2 H2 CMP2 VBP VBPC VBN PDA PDB soalume_channel
xchannel3 VDD VSS IN3 SUM C3 H3 CMP3 VBP VBPC VBN PDA PDB soalume_channel
xchannel4 VDD VSS IN4 SUM C4 H4 CMP4 VBP VBPC VBN PDA PDB soalume_channel
xchannel5 VDD VSS IN5 SUM C5 H5 CMP5 VBP VBPC VBN PDA PDB soalume_channel
xchannel6 VDD VSS IN6 SUM C6 H6 CMP6 VBP VBPC VBN PDA PDB soalume_channel
xchannel7 VDD VSS IN7 SUM C7 H7 CMP7 VBP VBPC VBN PDA PDB soalume_channel

xcore VDD VSS SUM C0 C1 C2 C3 C4 C5 C6 C7 H0 H1 H2 H3 H4 H5 H6 H7 starve VBNC
+ TRIM0 TRIM1 TRIM2 TRIM3 PDA soalume_core

xtimer VDD VSS starve EN CLK soalume_timer

* Estimated wire loads, to be replaced by extraction once the macro is drawn. SUM and the bias rails
* run past all eight channels (about 400 um of metal 2 at 0.1 fF/um); the rest are short.
cwire_sum SUM VSS 40f
cwire_vbn VBN VSS 50f
cwire_vbp VBP VSS 50f
cwire_vbpc VBPC VSS 50f
cwire_vbnc VBNC VSS 50f
cwire_starve starve VSS 10f
cwire_clk CLK VSS 15f
cwire_pda PDA VSS 50f
cwire_pdb PDB VSS 50f
.ends soalume_analog
