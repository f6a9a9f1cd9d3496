* Ganlet output offset
.include ../spice/ganlet.spice
.include fixture.inc
.include start.inc

* iin is left open, so no source leakage enters the offset
xdut avdd avss dvdd iin iout iref clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 ganlet

* cycles recorded; offset_post.py extrapolates the settled value from its window, and 100 also gives cycles 92 to 99
.param cycles=12
.csparam record_cycles={cycles}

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
print record_cycles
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
