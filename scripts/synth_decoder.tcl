# Decoder synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/decoder/thermometer_decoder.v

# read the kit cells and the source
puts "synth_decoder: reading rtl/thermometer_decoder.sv"
read_liberty -lib $liberty
read_slang rtl/thermometer_decoder.sv

# synthesise generic logic
synth -top thermometer_decoder -flatten

# map flip-flops and logic to the kit
# Keep the lpflow isolation cells out, since they need a second supply rail.
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# tie constants to kit cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

# check and report
check -assert
stat -liberty $liberty

# write the gate netlist
puts "synth_decoder: writing $output"
write_verilog -noattr -noexpr $output
