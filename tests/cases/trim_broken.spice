* Trim stand-in that can't be simulated

* the DAC cell it names does not exist
.subckt ganlet avdd avss dvdd iin iout iref clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ trim_code5
xdac dvdd avss iout code0 code1 code2 code3 code4 code5 missing_dac
rref avdd iref 100k
.ends
