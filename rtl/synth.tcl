# Map soalume_sequencer onto sky130_fd_sc_hd. Run from the project root:
#   TMPDIR=/tmp yosys -c rtl/synth.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/rtl

read_liberty -lib $liberty
read_slang rtl/soalume_sequencer.sv
hierarchy -check -top soalume_sequencer
synth -top soalume_sequencer -flatten

# technology mapping
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# constant nets stay as 1'b0 and 1'b1, and the netlister ties them to the rails
setundef -zero
splitnets -ports
check -assert
tee -o build/rtl/soalume_sequencer.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/rtl/soalume_sequencer.v
