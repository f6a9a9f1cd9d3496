* Ganlet bench fixture

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavss avss 0 0

* bias current sunk from iref
iref iref 0 10u

* 1 MHz clock through 1 kOhm, 2 ns edges, high (phi1) for the first half. It starts high, so
* the operating point has every sampling cell diode-connected and every holding cell at its
* start value, and the dump cells carry their bias alone.
vclk clk_drive 0 pulse({dvdd} 0 500n 2n 2n 498n 1u)
rclk clk_drive clk 1k

* ADC model: 1.5 V behind 1 kOhm, 2 pF at the pin
cadc iout 0 2p
radc iout adc 1k
vadc adc 0 1.5

* trim register inputs through 1 kOhm: reset for the first 200 ns, then code 0 with the write
* enable low; a trim bench alters the sources to write a code
vrst_n rst_n_drive 0 pwl(0 0 200n 0 202n {dvdd})
vtrim_we trim_we_drive 0 pwl(0 0 1 0)
vtrim_code0 trim_code0_drive 0 pwl(0 0 1 0)
vtrim_code1 trim_code1_drive 0 pwl(0 0 1 0)
vtrim_code2 trim_code2_drive 0 pwl(0 0 1 0)
vtrim_code3 trim_code3_drive 0 pwl(0 0 1 0)
vtrim_code4 trim_code4_drive 0 pwl(0 0 1 0)
vtrim_code5 trim_code5_drive 0 pwl(0 0 1 0)
rrst_n rst_n_drive rst_n 1k
rtrim_we trim_we_drive trim_we 1k
rtrim_code0 trim_code0_drive trim_code0 1k
rtrim_code1 trim_code1_drive trim_code1 1k
rtrim_code2 trim_code2_drive trim_code2 1k
rtrim_code3 trim_code3_drive trim_code3 1k
rtrim_code4 trim_code4_drive trim_code4 1k
rtrim_code5 trim_code5_drive trim_code5 1k
