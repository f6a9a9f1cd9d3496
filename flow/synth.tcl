# Trim register synthesis for simulation

yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# read and map onto the kit's cells
read_slang $::env(RTL) --top trim_register
synth -top trim_register -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# write plain Verilog with no attributes
write_verilog -noattr -noexpr $::env(NETLIST)
