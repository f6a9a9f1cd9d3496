* Ganlet copy offsets at the update nodes
.include ../spice/wave_filter.spice

* supplies and bias
vavdd avdd 0 {vdd}
vavss avss 0 0
iref iref 0 10u
xbias avdd avss iref vbp vcp vcn idac bias_generator
vdac idac 0 1.5

* Every copied cell is diode-connected with no wave, which is the state it holds at zero signal.
xc0_sample avdd avss io_c0s gs0 avdd avss vbp vcp vcn memory_cell
xc0_hold avdd avss io_c0h gh0 avdd avss vbp vcp vcn memory_cell
xl1_hold avdd avss io_l1h gh1 avdd avss vbp vcp vcn memory_cell
xc2_sample avdd avss io_c2s gs2 avdd avss vbp vcp vcn memory_cell
xc2_hold avdd avss io_c2h gh2 avdd avss vbp vcp vcn memory_cell

* adaptors and load port as in the filter, input open
xp0 avdd avss iin iin gs0 gh0 u0 s u1 vbp vbp vcp vcn adaptor_parallel
xp2 avdd avss gs2 gh2 u2 s u1 vbp vcp vcn adaptor_parallel_matched
xs1 avdd avss s s gh1 u0 u2 u1 y vbp vcp vcn adaptor_series
xload avdd avss gh2 y vbp vcp vcn load_port

* each update node and y into an always-sampling memory cell, as the sampling cells take them
* in phi1, through a meter
vu0 u0 load_u0 0
vu1 u1 load_u1 0
vu2 u2 load_u2 0
vy y load_y 0
xload_u0 avdd avss load_u0 gate_u0 avdd avss vbp vcp vcn memory_cell
xload_u1 avdd avss load_u1 gate_u1 avdd avss vbp vcp vcn memory_cell
xload_u2 avdd avss load_u2 gate_u2 avdd avss vbp vcp vcn memory_cell
xload_y avdd avss load_y gate_y avdd avss vbp vcp vcn memory_cell

.control
op

* error current into each node, positive into the node
let u0_error_na = i(vu0) * 1e9
let u1_error_na = i(vu1) * 1e9
let u2_error_na = i(vu2) * 1e9
let y_error_na = i(vy) * 1e9
let node_volts = v(u0)
print node_volts u0_error_na u1_error_na u2_error_na y_error_na
.endc
.end
