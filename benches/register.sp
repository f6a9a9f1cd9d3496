* Ganlet trim register writes
.include ../spice/trim.spice

* supplies and the bias generator that feeds the DAC reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavss avss 0 0
iref iref 0 10u
xbias avdd avss iref vbp vcp vcn idac bias_generator

* 1 MHz clock through 1 kOhm, rising at every whole microsecond, and reset for the first 200 ns
vclk clk_drive 0 pulse({dvdd} 0 500n 2n 2n 498n 1u)
rclk clk_drive clk 1k
vrst_n rst_n_drive 0 pwl(0 0 200n 0 202n {dvdd})
rrst_n rst_n_drive rst_n 1k

* A tester writes +1, +2, +4, +8, -1, -2, -4 and -8, one every 2 us on the edges at 1, 3 .. 15 us.
* Code and write enable change a quarter cycle before the edge, and the enable falls a quarter after it.
vtrim_we trim_we_drive 0 pulse(0 {dvdd} 0.75u 2n 2n 0.5u 2u)
vtrim_code0 trim_code0_drive 0 pwl(0 0 0.75u 0 0.752u {dvdd} 2.75u {dvdd} 2.752u 0 8.75u 0 8.752u {dvdd} 10.75u {dvdd} 10.752u 0)
vtrim_code1 trim_code1_drive 0 pwl(0 0 2.75u 0 2.752u {dvdd} 4.75u {dvdd} 4.752u 0 10.75u 0 10.752u {dvdd} 12.75u {dvdd} 12.752u 0)
vtrim_code2 trim_code2_drive 0 pwl(0 0 4.75u 0 4.752u {dvdd} 6.75u {dvdd} 6.752u 0 12.75u 0 12.752u {dvdd} 14.75u {dvdd} 14.752u 0)
vtrim_code3 trim_code3_drive 0 pwl(0 0 6.75u 0 6.752u {dvdd} 8.75u {dvdd} 8.752u 0 14.75u 0 14.752u {dvdd})
vtrim_code4 trim_code4_drive 0 pwl(0 0 1 0)
vtrim_code5 trim_code5_drive 0 pwl(0 0 8.75u 0 8.752u {dvdd})
rtrim_we trim_we_drive trim_we 1k
rtrim_code0 trim_code0_drive trim_code0 1k
rtrim_code1 trim_code1_drive trim_code1 1k
rtrim_code2 trim_code2_drive trim_code2 1k
rtrim_code3 trim_code3_drive trim_code3 1k
rtrim_code4 trim_code4_drive trim_code4 1k
rtrim_code5 trim_code5_drive trim_code5 1k

xdut avdd dvdd avss clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 idac out trim

* ADC model at the DAC output
cadc out 0 2p
radc out adc 1k
vadc adc 0 1.5

.control
save i(vadc)
tran 5n 16.95u

* read code 0 before the first write, then each code over the second half of its 2 us
let codes = vector(9)
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = -1
let codes[6] = -2
let codes[7] = -4
let codes[8] = -8
meas tran zero avg i(vadc) from=0.3u to=0.7u
let worst = abs(zero / 32n)
print zero
let n = 1
while n < 9
  let from = (2 * n - 1) * 1u + 1.2u
  let to = from + 0.7u
  meas tran reading avg i(vadc) from=$&from to=$&to
  let code = codes[n]
  print code reading
  let error = abs(reading / 32n - code)
  if error > worst
    let worst = error
  end
  let n = n + 1
end
let register_error_lsb = worst
print register_error_lsb
.endc
