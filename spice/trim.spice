* Ganlet trim

.include trim_register.spice

* register and DAC, bit for bit
.subckt trim avdd dvdd avss clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 idac
+ out
xregister dvdd avss clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5
+ code0 code1 code2 code3 code4 code5 trim_register
xdac avdd dvdd avss code0 code1 code2 code3 code4 code5 idac out trim_dac
.ends trim
