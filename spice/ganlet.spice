* Ganlet macro

.include wave_filter.spice
.include trim.spice

.subckt ganlet avdd avss dvdd iin iout iref clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ trim_code5
xbias avdd avss iref vbp vcp vcn idac bias_generator
xclock avdd dvdd avss clk phi1 phi2 phi1e phi1eb phi2e phi2eb rst_n rst clock_generator
xfilter avdd avss iin iout phi1 phi2 phi1e phi1eb phi2e phi2eb vbp vcp vcn clear wave_filter
xreset avdd dvdd avss rst_n rst clear filter_reset
xtrim avdd dvdd avss clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 idac iout
+ trim

* wire loads: clock spines across the core, bias lines, output
xwire_phi1 phi1 avss cparasitic c=150f $ spine across the core, about 400 um
xwire_phi2 phi2 avss cparasitic c=150f $ as phi1
xwire_phi1e phi1e avss cparasitic c=100f $ to the sampling cells only
xwire_phi1eb phi1eb avss cparasitic c=100f $ runs beside phi1e
xwire_phi2e phi2e avss cparasitic c=100f $ to the holding cells only
xwire_phi2eb phi2eb avss cparasitic c=100f $ runs beside phi2e
xwire_vbp vbp avdd cparasitic c=150f $ bias line to every PMOS source
xwire_vcp vcp avdd cparasitic c=150f $ bias line to every PMOS cascode
xwire_vcn vcn avss cparasitic c=150f $ bias line to every NMOS cascode
xwire_iout iout avss cparasitic c=50f $ hold and DAC to the pin
xwire_clear clear avss cparasitic c=40f $ shifter to the three clear switches
.ends ganlet
