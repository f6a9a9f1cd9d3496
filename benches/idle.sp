* Ganlet idle supply current
.include ../spice/ganlet.spice
.include fixture.inc
.include start.inc

* photodiode model with no current
iin 0 iin 0
cin iin 0 2p
rin iin 0 100meg

xdut avdd avss dvdd iin iout iref clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 ganlet

* whole cycles averaged, from the end of cycle first_cycle to the end of cycle end_cycle - 1
.param first_cycle=1 end_cycle=2
.csparam average_first={first_cycle}
.csparam average_last={end_cycle}

* The output is recorded to cycle 30, long enough for a free fit of the start transient, against
* which offset_post.py checks the fit window of the other whole-macro benches.
.param long_last=30
.csparam record_cycles={long_last + 1}

.control
* start every memory gate at a dump cell's bias voltage
op
let start = v(xdut.xfilter.xc0.dump_gate)
alterparam gate_start = $&start
reset
save i(vavdd) i(vadc)
let stop = record_cycles * 1u - 0.55u
tran 5n $&stop

* average over whole cycles, and each cycle's own
let from = average_first * 1u
let to = average_last * 1u
meas tran idd_avg avg i(vavdd) from=$&from to=$&to
let idd_ua = -idd_avg * 1e6
print idd_ua
let n = 0
while n < average_last
  let from = n * 1u
  let to = from + 1u
  meas tran cycle_avg avg i(vavdd) from=$&from to=$&to
  let cycle_ua = -cycle_avg * 1e6
  print cycle_ua
  let n = n + 1
end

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
