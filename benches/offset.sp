* Ganlet output offset
.include ../spice/ganlet.spice
.include fixture.inc
.include start.inc

* iin is left open, so no source leakage enters the offset
xdut avdd avss dvdd iin iout iref clk code0 code1 code2 code3 code4 code5 ganlet

.control
* start every memory gate at a dump cell's bias voltage
op
let start = v(xdut.xfilter.xc0.dump_gate)
alterparam gate_start = $&start
reset
save i(vadc)
tran 5n 100u

* average cycles 92 to 99, 100 ns before phi1 ends
let record = vector(8)
let n = 0
while n < 8
  let t = (92 + n) * 1u + 0.4u
  meas tran sample find i(vadc) at=$&t
  let record[n] = sample
  let n = n + 1
end
let offset_ua = mean(record) * 1e6
let offset_drift_na = (mean(record[4,7]) - mean(record[0,3])) * 1e9
print offset_ua offset_drift_na
.endc
