* Ganlet sampling loop stability
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

* supply and bias
vdd avdd 0 {vdd}
iref iref 0 10u
xbias avdd 0 iref vbp vcp vcn idac bias_generator
vdac idac 0 0.9

* diode-connected cell gives the hold level for the parked cells
xlevel avdd 0 level level avdd 0 vbp vcp vcn memory_cell

* Sampling loop, light gate. The cell's own switch is held off and an identical switch
* outside it closes the loop through the break, because the loop never leaves the cell.
* The broken side is loaded by a replica gate so that the loop sees its real gate load.
xsample1 avdd 0 io1 gate1 0 0 vbp vcp vcn memory_cell
xhold1 avdd 0 io1 held1 0 avdd vbp vcp vcn memory_cell
rheld1 level held1 1g
cheld1 held1 0 1.6p
cwire1 io1 0 0.2p
xswitch1 io1 avdd loop1 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xreplica1 avdd 0 park1 loop1 0 0 vbp vcp vcn memory_cell
vpark1 park1 0 1.0
lbreak1 loop1 gate1 1e6
cbreak1 gate1 drive1 1
vtest1 drive1 0 dc 0 ac 1

* Sampling loop, heavy gate: the C2 delay's 165 units of copies (or balancing dummies), in
* saturation as in the filter, on both sides of the break
xsample2 avdd 0 io2 gate2 0 0 vbp vcp vcn memory_cell
xhold2 avdd 0 io2 held2 0 avdd vbp vcp vcn memory_cell
rheld2 level held2 1g
cheld2 held2 0 1.6p
cwire2 io2 0 0.2p
xswitch2 io2 avdd loop2 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xreplica2 avdd 0 park2 loop2 0 0 vbp vcp vcn memory_cell
vpark2 park2 0 1.0
xcopies2 avdd loop2 0 0 sg13_hv_nmos w=49.5u l=12u ng=165 m=1
xcopies2b avdd gate2 0 0 sg13_hv_nmos w=49.5u l=12u ng=165 m=1
lbreak2 loop2 gate2 1e6
cbreak2 gate2 drive2 1
vtest2 drive2 0 dc 0 ac 1

* Adaptor input mirror loops. Each cascoded diode has its gate brought out, so the loop is
* broken between the diode node and the gate net. Outputs go into always-sampling cells and
* the copied gates sit at the hold level. A replica on the diode node restores the gate load
* that the break takes away.
xsink avdd 0 sink sink_gate avdd 0 vbp vcp vcn memory_cell

* termination diode of adaptor_parallel, with the photodiode's 2 pF and 50 fF of wire
xparallel avdd 0 term3 gate3 level level sink sink sink vbp vbp vcp vcn adaptor_parallel
cterm3 term3 0 2.05p
xreplica3 avdd 0 park3 term3 level level sink sink sink vbp vbp vcp vcn adaptor_parallel
vpark3 park3 0 0.9
lbreak3 term3 gate3 1e6
cbreak3 gate3 drive3 1
vtest3 drive3 0 dc 0 ac 1

* S diode of adaptor_series, with 80 fF of wire and three link outputs on the node
xseries avdd 0 sum4 gate4 level sink sink sink sink vbp vcp vcn adaptor_series
csum4 sum4 0 80f
xreplica4 avdd 0 park4 sum4 level sink sink sink sink vbp vcp vcn adaptor_series
vpark4 park4 0 0.9
lbreak4 sum4 gate4 1e6
cbreak4 gate4 drive4 1
vtest4 drive4 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 1k 10g

* find each crossover and its phase
let t1 = -v(loop1)/v(gate1)
let t2 = -v(loop2)/v(gate2)
let t3 = -v(term3)/v(gate3)
let t4 = -v(sum4)/v(gate4)
let m3 = mag(t3)
let m4 = mag(t4)
let p3 = 180 + 180/pi*cph(t3)
let p4 = 180 + 180/pi*cph(t4)
meas ac f3 when m3=1 fall=1
meas ac f4 when m4=1 fall=1
meas ac pm3 find p3 at=f3
meas ac pm4 find p4 at=f4
let m1 = mag(t1)
let m2 = mag(t2)
let p1 = 180 + 180/pi*cph(t1)
let p2 = 180 + 180/pi*cph(t2)
meas ac f1 when m1=1 fall=1
meas ac f2 when m2=1 fall=1
meas ac pm1 find p1 at=f1
meas ac pm2 find p2 at=f2
meas ac dc1 find m1 at=1k
meas ac dc2 find m2 at=1k

* report the smallest margin
let pm_light = pm1
let pm_heavy = pm2
let pm_min = pm1
if pm2 < pm_min
  let pm_min = pm2
end
let pm_term = pm3
let pm_sum = pm4
echo "pm_adaptor_term = $&pm_term"
echo "pm_adaptor_sum = $&pm_sum"
if pm3 < pm_min
  let pm_min = pm3
end
if pm4 < pm_min
  let pm_min = pm4
end
echo "pm_memory_cell_light = $&pm_light"
echo "pm_memory_cell_heavy = $&pm_heavy"
echo "phase_margin_deg = $&pm_min"
.endc
.end
