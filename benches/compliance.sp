* Ganlet output compliance
.include ../spice/ganlet.spice
.include start.inc

* supplies, bias and clock as in the fixture
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavss avss 0 0
iref iref 0 10u
vclk clk_drive 0 pulse(0 {dvdd} 0 2n 2n 498n 1u)
rclk clk_drive clk 1k
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0

* 3 uA into iin, so that iout carries 3 uA
iin 0 iin 3u
cin iin 0 2p
rin iin 0 100meg

* ADC model whose input moves from 1.0 V to 2.0 V in phi2 of cycle 95
cadc iout 0 2p
radc iout adc 1k
vadc adc 0 pwl(0 1.0 95.6u 1.0 95.7u 2.0)

xdut avdd avss dvdd iin iout iref clk code0 code1 code2 code3 code4 code5 ganlet

.control
* start every memory gate at a dump cell's bias voltage
op
let start = v(xdut.xfilter.xc0.dump_gate)
alterparam gate_start = $&start
reset
save i(vadc)
tran 5n 100u

* compare cycles 92 to 95 at 1.0 V with cycles 96 to 99 at 2.0 V
meas tran low1 find i(vadc) at=92.4u
meas tran low2 find i(vadc) at=93.4u
meas tran low3 find i(vadc) at=94.4u
meas tran low4 find i(vadc) at=95.4u
meas tran high1 find i(vadc) at=96.4u
meas tran high2 find i(vadc) at=97.4u
meas tran high3 find i(vadc) at=98.4u
meas tran high4 find i(vadc) at=99.4u
let iout_1v0_ua = (low1 + low2 + low3 + low4) / 4 * 1e6
let iout_2v0_ua = (high1 + high2 + high3 + high4) / 4 * 1e6
let compliance_error_na = abs(iout_2v0_ua - iout_1v0_ua) * 1e3
print iout_1v0_ua iout_2v0_ua compliance_error_na
.endc
