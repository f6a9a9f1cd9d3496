* Ganlet step response
.include ../spice/ganlet.spice
.include fixture.inc
.include start.inc

* photodiode model: current source with 2 pF and 100 MOhm
* The 3 uA step comes in phi2 of cycle 13, two cycles after the fit window, and python/ganlet/step.py
* subtracts the start transient under it.
.param istep=3u step_at=13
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
* After the record the settled 3 uA output is read with the ADC input at 1.0 V for a cycle, then at
* 2.0 V, for the output's compliance. The input moves in phi2, while the output switches are open.
let stop = record_cycles * 1u + 2u - 0.55u

* Simulate in chunks of 20 cycles and report each, which leaves the result unchanged. The
* counters are made after the transient starts, because its plot hides earlier vectors.
stop when time > 20u
tran 5n $&stop
let mark = 20u
let pin_low = record_cycles * 1u - 0.4u
let pin_high = pin_low + 1u
while mark < pin_low
  let done = mark / 1u
  echo "step: $&done of $&record_cycles cycles simulated"
  delete all
  let mark = mark + 20u
  if mark < pin_low
    stop when time > $&mark
  else
    stop when time > $&pin_low
  end
  resume
end
echo "step: all $&record_cycles cycles simulated, the ADC input moves to 1.0 V and 2.0 V"
alter vadc dc=1.0
delete all
stop when time > $&pin_high
resume
alter vadc dc=2.0
delete all
resume

* sample iout 100 ns before phi1 ends, from the start to 128 cycles after the step
print step_cycle
let n = 0
while n < record_cycles
  let t = n * 1u + 0.4u
  meas tran sample find i(vadc) at=$&t
  let n = n + 1
end

* the output at 1.0 V and at 2.0 V
let t = record_cycles * 1u + 0.4u
meas tran pin_sample find i(vadc) at=$&t
let t = record_cycles * 1u + 1.4u
meas tran pin_sample find i(vadc) at=$&t

* cycles simulated, and ngspice's own count of the transient's work
let macro_cycles = time[length(time) - 1] / 1u
print macro_cycles
rusage tranpoints traniter
.endc
