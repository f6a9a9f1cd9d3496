# Trim register gates for simulation

yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# give every kit cell its Liberty function
# The clock-gating cells carry no function for their internal pin, and the register uses none.
read_liberty -ignore_miss_func -overwrite $liberty
read_verilog $::env(NETLIST)
hierarchy -top trim_register

# write the netlist as plain logic
flatten
opt_clean
write_verilog -noattr $::env(GATES)
