* Ganlet power-up
.include ../spice/ganlet.spice

* supplies ramp from zero in 10 us with the clock running
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
vavss avss 0 0
iref iref 0 10u
vclk clk_drive 0 pulse(0 {dvdd} 0 2n 2n 498n 1u)
rclk clk_drive clk 1k
cadc iout 0 2p
radc iout adc 1k
vadc adc 0 1.5
* Reset is held until 3 us after the supplies are up, when the bias generator has settled, and
* released in phi1. It clears the register and the delays and holds the clock generator in phi1.
.param release_cycle=13
.param trelease={release_cycle * 1u + 0.2u}
.csparam release={release_cycle}
vrst_n rst_n_drive 0 pwl(0 0 {trelease} 0 {trelease + 2n} {dvdd})
rrst_n rst_n_drive rst_n 1k
.include register_pins.inc

* iin is open while the macro settles
* a photodiode model (2 uA behind 2 pF and 100 MOhm) is switched on in phi2 of the fit window's last cycle
.param window_last={release_cycle + 11} after=10
.param tstep={window_last * 1u + 0.6u}
.csparam step_cycle={window_last}
.csparam record_cycles={window_last + after + 1}
ipd 0 pd pwl(0 0 {tstep} 0 {tstep + 5n} 2u)
cpd pd 0 2p
rpd pd 0 100meg
* bench switch, 1 kOhm when on and 1 fA of leakage when off
spd pd iin connect 0 bench_switch
vconnect connect 0 pwl(0 0 {tstep} 0 {tstep + 2n} 1)
.model bench_switch sw vt=0.5 vh=0 ron=1k roff=1e15

xdut avdd avss dvdd iin iout iref clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 ganlet

.control
save i(vadc)
let stop = record_cycles * 1u - 0.55u
tran 5n $&stop

* sample every cycle 100 ns before phi1 ends, up to the last sample
print release step_cycle record_cycles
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
