* Ganlet adaptor copy ratios
.include ../spice/wave_filter.spice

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
* for two cycles and is read in the second: rest in cycle 3, iin in 5 and 7, the sampling
* cell in 9 and 11, the holding cell in 13 and 15, the S diode in 17 and 19, rest in 21.
.param delta=2u
iin 0 drive_in pwl(0 0 3.55u 0 3.56u {delta} 5.55u {delta} 5.56u {-delta} 7.55u {-delta} 7.56u 0)
isample 0 drive_s pwl(0 0 7.55u 0 7.56u {delta} 9.55u {delta} 9.56u {-delta} 11.55u {-delta} 11.56u 0)
ihold 0 drive_h pwl(0 0 11.55u 0 11.56u {delta} 13.55u {delta} 13.56u {-delta} 15.55u {-delta} 15.56u 0)
isum 0 drive_sum pwl(0 0 15.55u 0 15.56u {delta} 17.55u {delta} 17.56u {-delta} 19.55u {-delta} 19.56u 0)
cin drive_in 0 2p
rin drive_in 0 100meg
cs drive_s 0 2p
rs drive_s 0 100meg
ch drive_h 0 2p
rh drive_h 0 100meg
csum drive_sum 0 2p
rsum drive_sum 0 100meg
vmeter_in drive_in in 0
vmeter_sum drive_sum s_in 0

* sampling and holding cells on the copy gates, each beside an always-sampling cell that
* keeps its driving node low-impedance while it holds
xsample avdd avss io_s g_sample phi1 phi1b vbp vcp vcn memory_cell
xsample_dump avdd avss drive_s g_sample_dump avdd avss vbp vcp vcn memory_cell
vmeter_s drive_s io_s 0
xhold avdd avss io_h g_hold phi2 phi2b vbp vcp vcn memory_cell
xhold_dump avdd avss drive_h g_hold_dump avdd avss vbp vcp vcn memory_cell
vmeter_h drive_h io_h 0

* the three adaptors, P0 and P2 on the same cells, S1's x1 copy on the holding cell
xp0 avdd avss in in g_sample g_hold p0_elem p0_s p0_l1 vbp vbp vcp vcn adaptor_parallel
xp2 avdd avss g_sample g_hold p2_elem p2_s p2_l1 vbp vcp vcn adaptor_parallel_matched
xs1 avdd avss s_in s_in g_hold s1_c0 s1_c2 s1_l1 s1_y vbp vcp vcn adaptor_series
* the load port's 2ge copy, as the output takes it from C2's holding gate
xload_port avdd avss g_hold port_y vbp vcp vcn load_port

* each correction output into an always-sampling memory cell, as an update node in phi1
vmeter_p0_elem load_p0_elem p0_elem 0
vmeter_p0_s load_p0_s p0_s 0
vmeter_p0_l1 load_p0_l1 p0_l1 0
vmeter_p2_elem load_p2_elem p2_elem 0
vmeter_p2_s load_p2_s p2_s 0
vmeter_p2_l1 load_p2_l1 p2_l1 0
vmeter_s1_c0 load_s1_c0 s1_c0 0
vmeter_s1_c2 load_s1_c2 s1_c2 0
vmeter_s1_l1 load_s1_l1 s1_l1 0
vmeter_s1_y load_s1_y s1_y 0
vmeter_port_y load_port_y port_y 0
xload_p0_elem avdd avss load_p0_elem g_load_p0_elem avdd avss vbp vcp vcn memory_cell
xload_p0_s avdd avss load_p0_s g_load_p0_s avdd avss vbp vcp vcn memory_cell
xload_p0_l1 avdd avss load_p0_l1 g_load_p0_l1 avdd avss vbp vcp vcn memory_cell
xload_p2_elem avdd avss load_p2_elem g_load_p2_elem avdd avss vbp vcp vcn memory_cell
xload_p2_s avdd avss load_p2_s g_load_p2_s avdd avss vbp vcp vcn memory_cell
xload_p2_l1 avdd avss load_p2_l1 g_load_p2_l1 avdd avss vbp vcp vcn memory_cell
xload_s1_c0 avdd avss load_s1_c0 g_load_s1_c0 avdd avss vbp vcp vcn memory_cell
xload_s1_c2 avdd avss load_s1_c2 g_load_s1_c2 avdd avss vbp vcp vcn memory_cell
xload_s1_l1 avdd avss load_s1_l1 g_load_s1_l1 avdd avss vbp vcp vcn memory_cell
xload_s1_y avdd avss load_s1_y g_load_s1_y avdd avss vbp vcp vcn memory_cell
xload_port_y avdd avss load_port_y g_load_port_y avdd avss vbp vcp vcn memory_cell

.control
set num_threads=1
save i(vmeter_in) i(vmeter_s) i(vmeter_h) i(vmeter_sum) i(vmeter_p0_elem) i(vmeter_p0_s) i(vmeter_p0_l1)
save i(vmeter_p2_elem) i(vmeter_p2_s) i(vmeter_p2_l1) i(vmeter_s1_c0) i(vmeter_s1_c2) i(vmeter_s1_l1) i(vmeter_s1_y)
save i(vmeter_port_y)
tran 5n 21.5u 0 50n

* read every current 100 ns before phi1 ends, cycles 3 to 21
let n = 0
while n < 10
  let t = (3 + 2 * n) * 1u + 0.4u
  meas tran reading find i(vmeter_in) at=$&t
  meas tran reading find i(vmeter_s) at=$&t
  meas tran reading find i(vmeter_h) at=$&t
  meas tran reading find i(vmeter_sum) at=$&t
  meas tran reading find i(vmeter_p0_elem) at=$&t
  meas tran reading find i(vmeter_p0_s) at=$&t
  meas tran reading find i(vmeter_p0_l1) at=$&t
  meas tran reading find i(vmeter_p2_elem) at=$&t
  meas tran reading find i(vmeter_p2_s) at=$&t
  meas tran reading find i(vmeter_p2_l1) at=$&t
  meas tran reading find i(vmeter_s1_c0) at=$&t
  meas tran reading find i(vmeter_s1_c2) at=$&t
  meas tran reading find i(vmeter_s1_l1) at=$&t
  meas tran reading find i(vmeter_s1_y) at=$&t
  meas tran reading find i(vmeter_port_y) at=$&t
  let n = n + 1
end
.endc
.end
