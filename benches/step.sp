* Ganlet step response
.include ../spice/ganlet.spice
.include fixture.inc
.include start.inc

* photodiode model: current source with 2 pF and 100 MOhm
* The 2 uA step comes in phi2 of cycle 13, two cycles after the fit window, and python/ganlet/step.py
* subtracts the start transient under it.
.param istep=2u step_at=13
.param tstep={step_at * 1u + 0.6u}
.csparam step_cycle={step_at}
.csparam record_cycles={step_at + 129}
iin 0 iin pwl(0 0 {tstep} 0 {tstep+5n} {istep})
cin iin 0 2p
rin iin 0 100meg

xdut avdd avss dvdd iin iout iref clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 ganlet

.control
* start every memory gate at a dump cell's bias voltage
op
let start = v(xdut.xfilter.xc0.dump_gate)
alterparam gate_start = $&start
reset
save i(vadc)
let stop = record_cycles * 1u - 0.55u

* Simulate in chunks of 20 cycles and report each, which leaves the result unchanged. The
* counters are made after the transient starts, because its plot hides earlier vectors.
stop when time > 20u
tran 5n $&stop
let mark = 20u
let last = stop
while mark < last
  let done = mark / 1u
  echo "step: $&done of $&record_cycles cycles simulated"
  delete all
  let mark = mark + 20u
  if mark < last
    stop when time > $&mark
  end
  resume
end
echo "step: all $&record_cycles cycles simulated"

* sample iout 100 ns before phi1 ends, from the start to 128 cycles after the step
print step_cycle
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
