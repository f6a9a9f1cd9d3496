* Ganlet output compliance
.include ../spice/ganlet.spice
.include start.inc

* supplies, bias and clock as in the fixture
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavss avss 0 0
iref iref 0 10u
vclk clk_drive 0 pulse({dvdd} 0 500n 2n 2n 498n 1u)
rclk clk_drive clk 1k
* trim register reset, then code 0
vrst_n rst_n_drive 0 pwl(0 0 200n 0 202n {dvdd})
rrst_n rst_n_drive rst_n 1k
.include register_pins.inc

* 3 uA into iin, so that iout carries 3 uA
iin 0 iin 3u
cin iin 0 2p
rin iin 0 100meg

* ADC model whose input moves from 1.0 V to 2.0 V in phi2 of cycle 30, the end of a record long enough
* for a free fit of the start transient. The pin acts on the output alone, so offset_post.py compares
* the two readings after it with that fit's continuation, and checks the fit window against the fit.
.param long_last=30
.param tstep={long_last * 1u + 0.6u}
.csparam step_cycle={long_last}
.csparam record_cycles={long_last + 3}
cadc iout 0 2p
radc iout adc 1k
vadc adc 0 pwl(0 1.0 {tstep} 1.0 {tstep + 0.1u} 2.0)

xdut avdd avss dvdd iin iout iref clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 ganlet

.control
* start every memory gate at a dump cell's bias voltage
op
let start = v(xdut.xfilter.xc0.dump_gate)
alterparam gate_start = $&start
reset
save i(vadc)
let stop = record_cycles * 1u - 0.55u
tran 5n $&stop

* sample every cycle 100 ns before phi1 ends, up to the last sample
print step_cycle record_cycles
let n = 0
while n < record_cycles
  let t = n * 1u + 0.4u
  meas tran sample find i(vadc) at=$&t
  let n = n + 1
end

* cycles simulated, and ngspice's own count of the transient's work
let macro_cycles = time[length(time) - 1] / 1u
print macro_cycles
rusage tranpoints traniter
.endc
