* Trim stand-in that can't be simulated

* the DAC cell it names does not exist
.subckt ganlet avdd avss dvdd iin iout iref clk code0 code1 code2 code3 code4 code5
xdac dvdd avss iout code0 code1 code2 code3 code4 code5 missing_dac
rref avdd iref 100k
.ends
