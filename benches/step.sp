* Ganlet step response
.include ../spice/ganlet.spice
.include fixture.inc
.include start.inc

* photodiode model: current source with 2 pF and 100 MOhm, 2 uA step during phi2 of cycle 90
.param istep=2u tstep=90.6u
iin 0 iin pwl(0 0 {tstep} 0 {tstep+5n} {istep})
cin iin 0 2p
rin iin 0 100meg

xdut avdd avss dvdd iin iout iref clk code0 code1 code2 code3 code4 code5 ganlet

.control
* start every memory gate at a dump cell's bias voltage
op
let start = v(xdut.xfilter.xc0.dump_gate)
alterparam gate_start = $&start
reset
save i(vadc)
tran 5n 219u

* sample iout 100 ns before phi1 ends: 8 cycles before the step, then 128
let n = 0
while n < 136
  let t = (83 + n) * 1u + 0.4u
  meas tran sample find i(vadc) at=$&t
  let n = n + 1
end
.endc
