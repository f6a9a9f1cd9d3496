* Trim stand-in with a start transient
.include ../../spice/trim_register.spice

* the stand-in's offset and DAC, and a decay with the realised graph's poles in place of the start transient
* pair: |z| = 0.920313 a cycle (12.0422 us) turning by 0.276211 rad a cycle; real: 0.843373 a cycle (5.87043 us)
.subckt ganlet avdd avss dvdd iin iout iref clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ trim_code5
voffset level avss dc {1.5 + standin_offset * 1meg}
roffset level iout 1meg tc1={standin_tc}
bdecay avss iout i = 1u * exp(-time / 12.0422u) * cos(0.276211 * time / 1u + 0.6) - 0.5u * exp(-time / 5.87043u)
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
