* Ganlet power-up
.include ../spice/ganlet.spice

* supplies ramp from zero in 10 us with the clock running
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
vavss avss 0 0
iref iref 0 10u
vclk clk_drive 0 pulse(0 {dvdd} 0 2n 2n 498n 1u)
rclk clk_drive clk 1k
cadc iout 0 2p
radc iout adc 1k
vadc adc 0 1.5
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0

* iin is left open
xdut avdd avss dvdd iin iout iref clk code0 code1 code2 code3 code4 code5 ganlet

.control
save i(vadc)
tran 5n 120u

* final value from the last 10 samples
let record = vector(120)
let n = 0
while n < 120
  let t = n * 1u + 0.4u
  meas tran sample find i(vadc) at=$&t
  let record[n] = sample
  let n = n + 1
end
let final = mean(record[110,119])

* last sample more than 100 nA away from it
let last = 0
let n = 0
while n < 120
  if abs(record[n] - final) > 100n
    let last = n
  end
  let n = n + 1
end
* the linear ramp reaches 90 % at 9 us
let settle_us = ((last + 1) * 1u + 0.4u - 9u) * 1e6
print settle_us
.endc
