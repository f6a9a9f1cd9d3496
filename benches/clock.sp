Ganlet clock generator testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavss avss 0 0

* clock through 1 kOhm with 2 ns edges
vclk clksrc 0 pulse(0 {dvdd} 500n 2n 2n 498n 1u)
rclk clksrc clk 1k

xdut avdd dvdd avss clk phi1 phi2 phi1e phi1eb phi2e phi2eb dvdd avss clock_generator

* switch gates and wiring
cphi1 phi1 0 0.5p
cphi2 phi2 0 0.5p
cphi1e phi1e 0 0.5p
cphi1eb phi1eb 0 0.5p
cphi2e phi2e 0 0.5p
cphi2eb phi2eb 0 0.5p

.control
save v(clk) v(phi1) v(phi2) v(phi1e) v(phi1eb) v(phi2e) v(phi2eb) i(vavdd)
tran 0.1n 4.6u
echo "clock: transient done"

* thresholds
let half = v(phi1)[0] + v(phi2)[0]
let half = half / 2
let full = 2 * half
let low = 0.1 * full
let high = 0.9 * full

* measure the last two cycles
let gaps = unitvec(4)
let leads = unitvec(4)
let rises = unitvec(4)
let edges = unitvec(12)
let skews = unitvec(8)
let index = 0
let cycle = 0
foreach start 2.4e-6 3.4e-6
  let begin = $start
  let middle = $start + 0.5e-6
  meas tran gap12 trig v(phi1) val=$&half fall=1 td=$&begin targ v(phi2) val=$&half rise=1 td=$&begin
  meas tran gap21 trig v(phi2) val=$&half fall=1 td=$&middle targ v(phi1) val=$&half rise=1 td=$&middle
  meas tran lead1 trig v(phi1e) val=$&half fall=1 td=$&begin targ v(phi1) val=$&half fall=1 td=$&begin
  meas tran lead2 trig v(phi2e) val=$&half fall=1 td=$&middle targ v(phi2) val=$&half fall=1 td=$&middle
  meas tran rise1e trig v(phi2) val=$&half fall=1 td=$&middle targ v(phi1e) val=$&half rise=1 td=$&middle
  meas tran rise2e trig v(phi1) val=$&half fall=1 td=$&begin targ v(phi2e) val=$&half rise=1 td=$&begin
  meas tran skew1f trig v(phi1e) val=$&half fall=1 td=$&begin targ v(phi1eb) val=$&half rise=1 td=$&begin
  meas tran skew1r trig v(phi1e) val=$&half rise=1 td=$&middle targ v(phi1eb) val=$&half fall=1 td=$&middle
  meas tran skew2f trig v(phi2e) val=$&half fall=1 td=$&middle targ v(phi2eb) val=$&half rise=1 td=$&middle
  meas tran skew2r trig v(phi2e) val=$&half rise=1 td=$&begin targ v(phi2eb) val=$&half fall=1 td=$&begin
  let gaps[2 * cycle] = gap12
  let gaps[2 * cycle + 1] = gap21
  let leads[2 * cycle] = lead1
  let leads[2 * cycle + 1] = lead2
  let rises[2 * cycle] = rise1e
  let rises[2 * cycle + 1] = rise2e
  let skews[4 * cycle] = abs(skew1f)
  let skews[4 * cycle + 1] = abs(skew1r)
  let skews[4 * cycle + 2] = abs(skew2f)
  let skews[4 * cycle + 3] = abs(skew2r)
  let cycle = cycle + 1
end

* output edges, 10 to 90 %
let index = 0
foreach node phi1 phi2 phi1e phi1eb phi2e phi2eb
  meas tran edgerise trig v($node) val=$&low rise=1 td=2.4e-6 targ v($node) val=$&high rise=1 td=2.4e-6
  meas tran edgefall trig v($node) val=$&high fall=1 td=2.4e-6 targ v($node) val=$&low fall=1 td=2.4e-6
  let edges[index] = edgerise
  let edges[index + 1] = edgefall
  let index = index + 2
end

* average avdd current over two cycles
meas tran iavdd avg i(vavdd) from=2.4e-6 to=4.4e-6

let nonoverlap_min = vecmin(gaps) * 1e9
let nonoverlap_max = vecmax(gaps) * 1e9
let early_min = vecmin(leads) * 1e9
let early_max = vecmax(leads) * 1e9
let early_rise_min = vecmin(rises) * 1e9
let edge_max = vecmax(edges) * 1e9
let skew_max = vecmax(skews) * 1e9
let idd = -iavdd * 1e6
echo "nonoverlap_min_ns = $&nonoverlap_min"
echo "nonoverlap_max_ns = $&nonoverlap_max"
echo "early_min_ns = $&early_min"
echo "early_max_ns = $&early_max"
echo "early_rise_min_ns = $&early_rise_min"
echo "edge_max_ns = $&edge_max"
echo "complement_skew_max_ns = $&skew_max"
echo "idd_clock_ua = $&idd"
.endc
.end
