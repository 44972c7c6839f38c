# Wake-up sequencer constraints, for the stock flow and its reports
current_design soalume_sequencer

# timer clock
# The starved ring runs at 16 ns at 5 uA mean and is clamped so that it never runs faster than 10 ns.
create_clock -name clk -period 10 [get_ports clk]
# The period follows the mean photocurrent, so consecutive cycles differ while the light changes.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
# Every input comes from an analog block, so take its edge as 1 ns (the ring's is 0.76 ns at tt).
set_input_transition 1.0 [all_inputs]
# OUT and BGOOD see 10 fF of wire to the pin plus the pin load of 20 fF and an inv_1.
set_load 0.035 [get_ports {out[*] bgood}]
set_load 0.01 [get_ports osc_en]

# asynchronous clear
# pd and bias_ok come from the PD pin and the bias latch and have no relation to the timer clock.
# They clear every register at once, and their release is retimed by the two-stage synchroniser,
# so no recovery or removal check applies. The clear must still reach the registers and the
# outputs within half a period, so that OUT, BGOOD and osc_en fall together.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {pd bias_ok}]

# comparator bits
# cmp switches whenever a channel crosses its threshold and is never sampled by clk. Its only
# path is through the output gates, held to the same bound as the clear.
set_max_delay 5.0 -from [get_ports {cmp[*]}] -to [get_ports {out[*]}]

# outputs
# BGOOD and OUT go to pins and osc_en to the ring's enable, none of them read on clk. We still
# time them against the edge that sets ready, so that they settle within 8 ns of it and the ring
# stops before its next edge.
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
