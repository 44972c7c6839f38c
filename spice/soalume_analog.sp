* Soalume analog section: bias, eight channels, averaging core and timer
.include spice/soalume_channel.sp

.subckt soalume_analog VDD VSS IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IREF PD TRIM0 TRIM1 TRIM2 TRIM3
+ EN CLK BIAS_OK CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 CMP7
xbias VDD VSS IREF PD PDA PDB VBN VBP VBPC VBNC starve BIAS_OK soalume_bias

xchannel0 VDD VSS IN0 SUM MT0 HREF CMP0 VBP VBPC VBN VBNC PDA PDB soalume_channel
xchannel1 VDD VSS IN1 SUM MT1 HREF CMP1 VBP VBPC VBN VBNC PDA PDB soalume_channel
xchannel2 VDD VSS IN2 SUM MT2 HREF CMP2 VBP VBPC VBN VBNC PDA PDB soalume_channel
xchannel3 VDD VSS IN3 SUM MT3 HREF CMP3 VBP VBPC VBN VBNC PDA PDB soalume_channel
xchannel4 VDD VSS IN4 SUM MT4 HREF CMP4 VBP VBPC VBN VBNC PDA PDB soalume_channel
xchannel5 VDD VSS IN5 SUM MT5 HREF CMP5 VBP VBPC VBN VBNC PDA PDB soalume_channel
xchannel6 VDD VSS IN6 SUM MT6 HREF CMP6 VBP VBPC VBN VBNC PDA PDB soalume_channel
xchannel7 VDD VSS IN7 SUM MT7 HREF CMP7 VBP VBPC VBN VBNC PDA PDB soalume_channel

xcore VDD VSS SUM MT0 MT1 MT2 MT3 MT4 MT5 MT6 MT7 HREF starve VBNC
+ TRIM0 TRIM1 TRIM2 TRIM3 PDA soalume_core

xtimer VDD VSS starve EN BIAS_OK CLK soalume_timer

* Estimated wire loads, to be replaced by extraction once the macro is drawn. SUM and the bias rails
* run past all eight channels (about 400 um of metal 2 at 0.1 fF/um); the rest are short.
cwire_sum SUM VSS 40f
cwire_vbn VBN VSS 50f
cwire_vbp VBP VSS 50f
cwire_vbpc VBPC VSS 50f
cwire_vbnc VBNC VSS 50f
cwire_href HREF VSS 50f
cwire_starve starve VSS 10f
cwire_clk CLK VSS 15f
cwire_pda PDA VSS 50f
cwire_pdb PDB VSS 50f

* mirror drains from the core to each channel (about 200 um)
cwire_mt0 MT0 VSS 20f
cwire_mt1 MT1 VSS 20f
cwire_mt2 MT2 VSS 20f
cwire_mt3 MT3 VSS 20f
cwire_mt4 MT4 VSS 20f
cwire_mt5 MT5 VSS 20f
cwire_mt6 MT6 VSS 20f
cwire_mt7 MT7 VSS 20f
.ends soalume_analog
