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

* trim register: reset through 1 kOhm for the first 200 ns, then code 0 with the write enable low
vrst_n rst_n_drive 0 pwl(0 0 200n 0 202n {dvdd})
rrst_n rst_n_drive rst_n 1k
.include register_pins.inc
