* Testbench fixture of the macro: photodiode junctions, pin loads and trim pins
.include benches/lib/photodiode.sp
.include benches/lib/reference.sp
.include benches/lib/load.sp
.include benches/lib/drive.sp

.subckt diodes IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 VSS
xdiode0 IN0 VSS pd_model iph=0
xdiode1 IN1 VSS pd_model iph=0
xdiode2 IN2 VSS pd_model iph=0
xdiode3 IN3 VSS pd_model iph=0
xdiode4 IN4 VSS pd_model iph=0
xdiode5 IN5 VSS pd_model iph=0
xdiode6 IN6 VSS pd_model iph=0
xdiode7 IN7 VSS pd_model iph=0
.ends diodes

.subckt loads OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 BGOOD VDD VSS
xload0 OUT0 VDD VSS pin_load
xload1 OUT1 VDD VSS pin_load
xload2 OUT2 VDD VSS pin_load
xload3 OUT3 VDD VSS pin_load
xload4 OUT4 VDD VSS pin_load
xload5 OUT5 VDD VSS pin_load
xload6 OUT6 VDD VSS pin_load
xload7 OUT7 VDD VSS pin_load
xloadb BGOOD VDD VSS pin_load
.ends loads

.subckt trim_drive TRIM0 TRIM1 TRIM2 TRIM3 code=7
xbit0 TRIM0 pin_drive level={vdd*(code-2*floor(code/2))}
xbit1 TRIM1 pin_drive level={vdd*(floor(code/2)-2*floor(code/4))}
xbit2 TRIM2 pin_drive level={vdd*(floor(code/4)-2*floor(code/8))}
xbit3 TRIM3 pin_drive level={vdd*floor(code/8)}
.ends trim_drive
