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

* trim code through 1 kOhm, code5 is the sign
vcode0 code0_drive 0 0
vcode1 code1_drive 0 0
vcode2 code2_drive 0 0
vcode3 code3_drive 0 0
vcode4 code4_drive 0 0
vcode5 code5_drive 0 0
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
rcode4 code4_drive code4 1k
rcode5 code5_drive code5 1k
