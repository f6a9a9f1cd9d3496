* Trim stand-in leaf cells

* sign-magnitude DAC, code5 set takes current out of the pin
.subckt standin_dac dvdd avss out code0 code1 code2 code3 code4 code5
bdac avss out i = {standin_lsb} * (v(code5, avss) > v(dvdd, avss) / 2 ? -1 : 1)
+ * ((v(code0, avss) > v(dvdd, avss) / 2 ? 1 : 0) + 2 * (v(code1, avss) > v(dvdd, avss) / 2 ? 1 : 0)
+ + 4 * (v(code2, avss) > v(dvdd, avss) / 2 ? 1 : 0) + 8 * (v(code3, avss) > v(dvdd, avss) / 2 ? 1 : 0)
+ + 16 * (v(code4, avss) > v(dvdd, avss) / 2 ? 1 : 0))
.ends
