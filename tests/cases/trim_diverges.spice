* Trim stand-in that fails during the transient

* the output source can't be evaluated after 20 us, inside the fit window
.subckt ganlet avdd avss dvdd iin iout iref clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ trim_code5
bbad avss iout i = {standin_offset} + (time > 20u ? sqrt(-1) : 0)
rref avdd iref 100k
.ends
