* Ganlet idle supply current
.include ../spice/ganlet.spice
.include fixture.inc
.include start.inc

* photodiode model with no current
iin 0 iin 0
cin iin 0 2p
rin iin 0 100meg

xdut avdd avss dvdd iin iout iref clk code0 code1 code2 code3 code4 code5 ganlet

.control
* start every memory gate at a dump cell's bias voltage
op
let start = v(xdut.xfilter.xc0.dump_gate)
alterparam gate_start = $&start
reset
save i(vavdd)
tran 5n 30u

* average over 20 whole cycles
meas tran idd_avg avg i(vavdd) from=10u to=30u
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
