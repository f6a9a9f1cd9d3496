* Trim stand-in that fails during the transient

* the output source can't be evaluated after 20 us, inside the fit window
.subckt ganlet avdd avss dvdd iin iout iref clk code0 code1 code2 code3 code4 code5
bbad avss iout i = {standin_offset} + (time > 20u ? sqrt(-1) : 0)
rref avdd iref 100k
.ends
