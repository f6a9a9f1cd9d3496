Ganlet trim DAC testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

* keep dwell and start equal to the times in the control block
.param dwell=2u start=6u

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavss avss 0 0

* codes 0 to 63 in binary order, one per dwell, through 1 kOhm with 2 ns edges
vcode0 src0 0 pulse(0 {dvdd} {start+dwell} 2n 2n {dwell-2n} {2*dwell})
vcode1 src1 0 pulse(0 {dvdd} {start+2*dwell} 2n 2n {2*dwell-2n} {4*dwell})
vcode2 src2 0 pulse(0 {dvdd} {start+4*dwell} 2n 2n {4*dwell-2n} {8*dwell})
vcode3 src3 0 pulse(0 {dvdd} {start+8*dwell} 2n 2n {8*dwell-2n} {16*dwell})
vcode4 src4 0 pulse(0 {dvdd} {start+16*dwell} 2n 2n {16*dwell-2n} {32*dwell})
vcode5 src5 0 pulse(0 {dvdd} {start+32*dwell} 2n 2n {32*dwell-2n} {64*dwell})
rcode0 src0 code0 1k
rcode1 src1 code1 1k
rcode2 src2 code2 1k
rcode3 src3 code3 1k
rcode4 src4 code4 1k
rcode5 src5 code5 1k

* one DAC for each output voltage, each with its own bias generator fed by the 10 uA bench current
iref1 iref1 0 10u
iref2 iref2 0 10u
iref3 iref3 0 10u
xbias1 avdd avss iref1 vbp1 vcp1 vcn1 idac1 bias_generator
xbias2 avdd avss iref2 vbp2 vcp2 vcn2 idac2 bias_generator
xbias3 avdd avss iref3 vbp3 vcp3 vcn3 idac3 bias_generator
xlow avdd dvdd avss code0 code1 code2 code3 code4 code5 idac1 outlow trim_dac
xmid avdd dvdd avss code0 code1 code2 code3 code4 code5 idac2 outmid trim_dac
xhigh avdd dvdd avss code0 code1 code2 code3 code4 code5 idac3 outhigh trim_dac

* ADC model at each output
vadclow adclow 0 1.0
vadcmid adcmid 0 1.5
vadchigh adchigh 0 2.0
radclow outlow adclow 1k
radcmid outmid adcmid 1k
radchigh outhigh adchigh 1k
cadclow outlow 0 2p
cadcmid outmid 0 2p
cadchigh outhigh 0 2p

.control
save i(vadclow) i(vadcmid) i(vadchigh)
tran 20n 134u 0 50n
echo "dac: transient done"

* average each code over the end of its dwell, and over the stretch before it to show the settling
let drift = unitvec(192)
let index = 0
while index < 64
  let early = 6e-6 + (index + 0.6) * 2e-6
  let begin = 6e-6 + (index + 0.8) * 2e-6
  let end = 6e-6 + (index + 0.98) * 2e-6
  meas tran elow avg i(vadclow) from=$&early to=$&begin
  meas tran emid avg i(vadcmid) from=$&early to=$&begin
  meas tran ehigh avg i(vadchigh) from=$&early to=$&begin
  meas tran ilow avg i(vadclow) from=$&begin to=$&end
  meas tran imid avg i(vadcmid) from=$&begin to=$&end
  meas tran ihigh avg i(vadchigh) from=$&begin to=$&end
  echo "dac_point $&index 1.0 $&ilow"
  echo "dac_point $&index 1.5 $&imid"
  echo "dac_point $&index 2.0 $&ihigh"
  let drift[3 * index] = abs(ilow - elow)
  let drift[3 * index + 1] = abs(imid - emid)
  let drift[3 * index + 2] = abs(ihigh - ehigh)
  let index = index + 1
end
let settle_na = vecmax(drift) * 1e9
echo "dac_settle_na = $&settle_na"
.endc
.end
