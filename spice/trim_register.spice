* Ganlet trim register

* The synthesised netlist, with each standard cell as its Liberty function, runs as a Verilator
* model inside the analog run.
* Bridges stand where the cells meet the pins and the DAC's level shifters, with dvdd levels
* and the edge rate of a small standard-cell output.
.subckt trim_register dvdd avss clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5
+ code0 code1 code2 code3 code4 code5
.model register_in adc_bridge(in_low={0.5 * dvdd} in_high={0.5 * dvdd})
.model register_out dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5 * dvdd} t_rise=0.2n t_fall=0.2n)
.model register_logic d_cosim simulation="$ROOT/build/rtl/trim_register_cosim.so"

* pins to logic
* One threshold, because a clock that passes through unknown would leave a flip-flop unknown.
abridge_in [clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5]
+ [clk_logic rst_n_logic trim_we_logic trim_code0_logic trim_code1_logic trim_code2_logic trim_code3_logic
+ trim_code4_logic trim_code5_logic] register_in

* register, with its vectors in the wrapper's order
aregister [clk_logic rst_n_logic trim_we_logic trim_code0_logic trim_code1_logic trim_code2_logic trim_code3_logic
+ trim_code4_logic trim_code5_logic] [code0_logic code1_logic code2_logic code3_logic code4_logic code5_logic]
+ register_logic

* logic to the level shifters, through the output resistance of a small standard cell
abridge_out [code0_logic code1_logic code2_logic code3_logic code4_logic code5_logic]
+ [held0 held1 held2 held3 held4 held5] register_out
rheld0 held0 code0 1k
rheld1 held1 code1 1k
rheld2 held2 code2 1k
rheld3 held3 code3 1k
rheld4 held4 code4 1k
rheld5 held5 code5 1k

* input pins, about two standard-cell inputs each
cclk clk avss 5f
crst_n rst_n avss 5f
ctrim_we trim_we avss 5f
ctrim_code0 trim_code0 avss 5f
ctrim_code1 trim_code1 avss 5f
ctrim_code2 trim_code2 avss 5f
ctrim_code3 trim_code3 avss 5f
ctrim_code4 trim_code4 avss 5f
ctrim_code5 trim_code5 avss 5f
.ends trim_register
