* Ganlet trim register

* The synthesised netlist, with each standard cell as its Liberty function, runs as a Verilator
* model inside the analog run.
* Bridges stand where the cells meet the pins and the DAC's level shifters, with dvdd levels
* and a 0.2 ns edge.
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

* logic to the level shifters
* The flip-flop's Q delay grows by 2.8 ns/pF in the kit's typical Liberty, about 4 kOhm at the
* 50 % point, so each output drives through 4 kOhm.
abridge_out [code0_logic code1_logic code2_logic code3_logic code4_logic code5_logic]
+ [held0 held1 held2 held3 held4 held5] register_out
rheld0 held0 code0 4k
rheld1 held1 code1 4k
rheld2 held2 code2 4k
rheld3 held3 code3 4k
rheld4 held4 code4 4k
rheld5 held5 code5 4k

* input pins loaded by the synthesised netlist's cells, typical Liberty
cclk clk avss 17f $ six flip-flop clocks of 2.8 fF
crst_n rst_n avss 31f $ six resets of 5.1 fF
ctrim_we trim_we avss 30f $ six mux selects of 5.0 fF
ctrim_code0 trim_code0 avss 3f $ one mux input of 2.9 fF
ctrim_code1 trim_code1 avss 3f $ as trim_code0
ctrim_code2 trim_code2 avss 3f $ as trim_code0
ctrim_code3 trim_code3 avss 3f $ as trim_code0
ctrim_code4 trim_code4 avss 3f $ as trim_code0
ctrim_code5 trim_code5 avss 3f $ as trim_code0
.ends trim_register
