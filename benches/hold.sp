* Ganlet output hold cell against the pin voltage

* supplies and bias
vavdd avdd 0 {vdd}
vavss avss 0 0
iref iref 0 10u
xbias avdd avss iref vbp vcp vcn idac bias_generator
vdac idac 0 0.9

* Two hold cells sample 3 uA in the first microsecond, then hold it while their io moves to a
* pin at 1.0 V and at 2.0 V, as the output hold does when the ADC input moves.
vphi phi_drive 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vphib phib_drive 0 pwl(0 0 1.004u 0 1.006u {vdd})
rphi phi_drive phi 1k
rphib phib_drive phib 1k
isig_low io_low 0 3u
isig_high io_high 0 3u
xlow avdd avss io_low gate_low phi phib vbp vcp vcn memory_cell
xhigh avdd avss io_high gate_high phi phib vbp vcp vcn memory_cell

* pin switches of the bench, 1 kOhm on, closing once the cells hold
.model pin_switch sw vt=1.5 vh=0.1 ron=1k roff=1e12
vconnect connect 0 pwl(0 0 1.01u 0 1.012u 3)
slow io_low pin_low connect 0 pin_switch
shigh io_high pin_high connect 0 pin_switch
vpin_low pin_low 0 1.0
vpin_high pin_high 0 2.0

.control
set num_threads=1
save i(vpin_low) i(vpin_high) v(gate_low) v(gate_high)
tran 1n 2u

* held current and gate 900 ns into the hold, at each pin voltage
meas tran held_low find i(vpin_low) at=1.9u
meas tran held_high find i(vpin_high) at=1.9u
meas tran gate_low_v find v(gate_low) at=1.9u
meas tran gate_high_v find v(gate_high) at=1.9u
let hold_compliance_na = abs(held_high - held_low) * 1e9
let gate_shift_uv = (gate_high_v - gate_low_v) * 1e6
print hold_compliance_na gate_shift_uv
.endc
.end
