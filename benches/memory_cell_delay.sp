* Memory cell two-cell delay
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

* supply and bias
vdd avdd 0 {vdd}
iref iref 0 10u
xbias avdd 0 iref vbp vcp vcn idac bias_generator
vdac idac 0 0.9

* Two-phase clocks through 1 kOhm. Both phases start high so that the operating point has
* both cells of each delay diode-connected at zero signal; phi2 drops 3 ns in.
vphi1 clk1 0 pwl(0 {vdd} 10n {vdd} 488n {vdd} 490n 0 1008n 0 1010n {vdd}) r=10n
vphi1b clk1b 0 pwl(0 0 10n 0 488n 0 490n {vdd} 1008n {vdd} 1010n 0) r=10n
vphi2 clk2 0 pwl(0 {vdd} 1n {vdd} 3n 0 508n 0 510n {vdd} 988n {vdd} 990n 0 1003n 0) r=3n
vphi2b clk2b 0 pwl(0 0 1n 0 3n {vdd} 508n {vdd} 510n 0 988n 0 990n {vdd} 1003n {vdd}) r=3n
rphi1 clk1 phi1 1k
rphi1b clk1b phi1b 1k
rphi2 clk2 phi2 1k
rphi2b clk2b phi2b 1k

* Delay with a 4 uA correction in the phi1 of cycle 3. Both gates carry the C2 delay's load
* in the filter: 165 units of copies on the holding gate, and 13 of copies plus 152 of
* balancing dummies on the sampling gate, each in saturation.
* Keep the correction switches at minimum size. They open on the same edge as the
* sampling switch of cell a, so their charge lands on its gate.
xcella avdd 0 ioa gatea phi1 phi1b vbp vcp vcn memory_cell
xcellb avdd 0 iob gateb phi2 phi2b vbp vcp vcn memory_cell
vsensea node ioa 0
vsenseb node iob 0
cwire node 0 0.2p
xloada avdd gatea 0 0 sg13_hv_nmos w=49.5u l=12u ng=165 m=1
xloadb avdd gateb 0 0 sg13_hv_nmos w=49.5u l=12u ng=165 m=1
icor 0 cor pwl(0 0 2600n 0 2602n 4u 3600n 4u 3602n 0)
rcor cor 0 1g
xinject node phi1 cor 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xdump park phi1b cor 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
vpark park 0 1.0

* Reference delay with no correction
xrefa avdd 0 rioa rgatea phi1 phi1b vbp vcp vcn memory_cell
xrefb avdd 0 riob rgateb phi2 phi2b vbp vcp vcn memory_cell
vrsensea rnode rioa 0
vrsenseb rnode riob 0
crwire rnode 0 0.2p
xrloada avdd rgatea 0 0 sg13_hv_nmos w=49.5u l=12u ng=165 m=1
xrloadb avdd rgateb 0 0 sg13_hv_nmos w=49.5u l=12u ng=165 m=1
rrcor rcor 0 1g
xrinject rnode phi1 rcor 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xrdump park phi1b rcor 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

.control
set num_threads=1
save v(gatea) v(gateb) i(vsensea) i(vsenseb) i(vrsensea) i(vrsenseb) v(node)
tran 0.5n 13u

* read the held value of b in each phi1
let xs = vector(13)
let xr = vector(13)
let n = 0
while n < 13
  let tm = n*1u + 390n
  meas tran xsn find i(vsenseb) at=$&tm
  meas tran xrn find i(vrsenseb) at=$&tm
  let xs[n] = xsn
  let xr[n] = xrn
  let n = n + 1
end
let delta = xs - xr
print xs xr delta

* gain per delay from the decay of the step over cycles 4 to 12
let gain = (delta[12]/delta[4])^(1/8)
let delay_gain_error_pct = (gain - 1)*100
let step_ua = delta[4]*1e6
echo "delay_step_ua = $&step_ua"
echo "delay_gain_error_pct = $&delay_gain_error_pct"

* settle a to 0.05 % of the step in phi1, b in phi2
meas tran va0 find v(gatea) at=3005n
meas tran va1 find v(gatea) at=3487n
let erra = abs(v(gatea) - va1) - 0.0005*abs(va1 - va0)
meas tran ta when erra=0 cross=last from=3010n to=3487n
meas tran vb0 find v(gateb) at=3505n
meas tran vb1 find v(gateb) at=3987n
let errb = abs(v(gateb) - vb1) - 0.0005*abs(vb1 - vb0)
meas tran tb when errb=0 cross=last from=3510n to=3987n
let settle_a_ns = (ta - 3009n)*1e9
let settle_b_ns = (tb - 3509n)*1e9
let settle_ns = max(settle_a_ns, settle_b_ns)
echo "settle_a_ns = $&settle_a_ns"
echo "settle_b_ns = $&settle_b_ns"
echo "settle_ns = $&settle_ns"

* take pedestals from the reference delay in cycle 8
meas tran pa0 find i(vrsensea) at=8487n
meas tran pa1 find i(vrsensea) at=8900n
meas tran pb0 find i(vrsenseb) at=8987n
meas tran pb1 find i(vrsenseb) at=9390n
let pedestal_a_na = (pa1 - pa0)*1e9
let pedestal_b_na = (pb1 - pb0)*1e9
let drift_na = (xr[12] - xr[6])/6*1e9
echo "pedestal_a_na = $&pedestal_a_na"
echo "pedestal_b_na = $&pedestal_b_na"
echo "pedestal_delay_na = $&drift_na"
.endc
.end
