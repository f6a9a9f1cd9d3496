* Ganlet adaptor P0 copy ratios

* The memory cells and the bias generator are the bench's fixtures here, simulated from their
* schematics, so the deck wraps their xschem netlists itself. The ports follow the netlists'
* headers, which a test compares.
.subckt memory_cell avdd avss io gate phi_s phi_sb vbp vcp vcn
.include ../build/cells/memory_cell.spice
.ends memory_cell
.subckt bias_generator avdd avss iref vbp vcp vcn idac
.include ../build/cells/bias_generator.spice
.ends bias_generator

* supplies and bias
vavdd avdd 0 {vdd}
vavss avss 0 0
iref iref 0 10u
xbias avdd avss iref vbp vcp vcn idac bias_generator
vdac idac 0 0.9

* Two-phase clocks at avdd levels through 1 kOhm with 2 ns edges, 10 ns apart. Both phases
* start high so that the operating point finds every memory gate diode-connected. Each dummy
* phase rises 2 ns after its switch phase has fallen.
vphi1 phi1_drive 0 pulse({vdd} 0 495n 2n 2n 506n 1u)
vphi1b phi1b_drive 0 pulse(0 {vdd} 497n 2n 2n 506n 1u)
vphi2 phi2_drive 0 pulse({vdd} 0 995n 2n 2n 508n 1u)
vphi2b phi2b_drive 0 pulse(0 {vdd} 997n 2n 2n 506n 1u)
rphi1 phi1_drive phi1 1k
rphi1b phi1b_drive phi1b 1k
rphi2 phi2_drive phi2 1k
rphi2b phi2b_drive phi2b 1k

* Driving currents, moved one at a time to +delta and -delta during phi2. Each state holds
* for two cycles and is read in the second, once every gate has been through a whole
* cycle in it: rest in cycle 3, iin in 5 and 7, the sampling cell in 9 and 11, the
* holding cell in 13 and 15, rest again in 17.
.param delta=2u
iin 0 drive_in pwl(0 0 3.55u 0 3.56u {delta} 5.55u {delta} 5.56u {-delta} 7.55u {-delta} 7.56u 0)
isample 0 drive_s pwl(0 0 7.55u 0 7.56u {delta} 9.55u {delta} 9.56u {-delta} 11.55u {-delta} 11.56u 0)
ihold 0 drive_h pwl(0 0 11.55u 0 11.56u {delta} 13.55u {delta} 13.56u {-delta} 15.55u {-delta} 15.56u 0)
cin drive_in 0 2p
rin drive_in 0 100meg
cs drive_s 0 2p
rs drive_s 0 100meg
ch drive_h 0 2p
rh drive_h 0 100meg

* termination input: P0's diode, with in_term and term_gate joined as in the filter
vmeter_in drive_in in 0

* sampling cell (phi1) and holding cell (phi2) on the copy gates, each beside a dump cell
* that always samples, so the driving node stays low-impedance while the cell holds
xsample avdd avss io_s g_sample phi1 phi1b vbp vcp vcn memory_cell
xsample_dump avdd avss drive_s g_sample_dump avdd avss vbp vcp vcn memory_cell
vmeter_s drive_s io_s 0
xhold avdd avss io_h g_hold phi2 phi2b vbp vcp vcn memory_cell
xhold_dump avdd avss drive_h g_hold_dump avdd avss vbp vcp vcn memory_cell
vmeter_h drive_h io_h 0

xdut avdd avss in in g_sample g_hold out_elem out_s out_l1 vbp vbp vcp vcn adaptor_parallel

* each correction output into an always-sampling memory cell, as an update node in phi1
vmeter_elem load_elem out_elem 0
vmeter_s_out load_s out_s 0
vmeter_l1 load_l1 out_l1 0
xload_elem avdd avss load_elem g_load_elem avdd avss vbp vcp vcn memory_cell
xload_s avdd avss load_s g_load_s avdd avss vbp vcp vcn memory_cell
xload_l1 avdd avss load_l1 g_load_l1 avdd avss vbp vcp vcn memory_cell

.control
set num_threads=1
save i(vmeter_in) i(vmeter_s) i(vmeter_h) i(vmeter_elem) i(vmeter_s_out) i(vmeter_l1)
tran 5n 17.5u

* read every current 100 ns before phi1 ends, cycles 3 to 17
let n = 0
while n < 8
  let t = (3 + 2 * n) * 1u + 0.4u
  meas tran reading find i(vmeter_in) at=$&t
  meas tran reading find i(vmeter_s) at=$&t
  meas tran reading find i(vmeter_h) at=$&t
  meas tran reading find i(vmeter_elem) at=$&t
  meas tran reading find i(vmeter_s_out) at=$&t
  meas tran reading find i(vmeter_l1) at=$&t
  let n = n + 1
end
.endc
.end
