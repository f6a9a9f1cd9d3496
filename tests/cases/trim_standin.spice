* Trim stand-in for the ganlet macro
.include ../../spice/trim_register.spice

* offset from a resistor, ideal DAC, and a glitch while phi1 is low
.subckt ganlet avdd avss dvdd iin iout iref clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ trim_code5
voffset level avss dc {1.5 + standin_offset * 1meg}
roffset level iout 1meg tc1={standin_tc}
bglitch avss iout i = {standin_glitch} * (v(clk, avss) < v(dvdd, avss) / 2 ? 1 : 0)
xtrim dvdd avss clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 iout
+ standin_trim
rref avdd iref 100k
rclk clk avss 1meg
.ends

* register and stand-in DAC, as the macro's trim level places them
.subckt standin_trim dvdd avss clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ trim_code5 iout
xregister dvdd avss clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5
+ code0 code1 code2 code3 code4 code5 trim_register
xdac dvdd avss iout code0 code1 code2 code3 code4 code5 standin_dac
.ends
