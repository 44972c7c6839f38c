* Soalume macro: analog section and wake-up sequencer
.include spice/soalume_analog.sp

.subckt soalume_top VDD VSS IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IREF PD TRIM0 TRIM1 TRIM2 TRIM3
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 BGOOD
xanalog VDD VSS IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IREF PD TRIM0 TRIM1 TRIM2 TRIM3
+ osc_en clk bias_ok cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 soalume_analog
xsequencer VDD VSS clk PD bias_ok cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 BGOOD osc_en soalume_sequencer

* Estimated wire loads from the comparators to the logic and from the logic to the pins
cwire_cmp0 cmp0 VSS 10f
cwire_cmp1 cmp1 VSS 10f
cwire_cmp2 cmp2 VSS 10f
cwire_cmp3 cmp3 VSS 10f
cwire_cmp4 cmp4 VSS 10f
cwire_cmp5 cmp5 VSS 10f
cwire_cmp6 cmp6 VSS 10f
cwire_cmp7 cmp7 VSS 10f
cwire_out0 OUT0 VSS 10f
cwire_out1 OUT1 VSS 10f
cwire_out2 OUT2 VSS 10f
cwire_out3 OUT3 VSS 10f
cwire_out4 OUT4 VSS 10f
cwire_out5 OUT5 VSS 10f
cwire_out6 OUT6 VSS 10f
cwire_out7 OUT7 VSS 10f
cwire_bgood BGOOD VSS 10f
.ends soalume_top
