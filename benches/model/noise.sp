noise at the comparator's decisions and on SUM, and a lone poly resistor
.include @HEADER@
.include @NETLIST@

* CHIP AT A CROSSING
* The blocks are wired as in the top cell. A 1 GH bench inductor and a bench source across the
* capacitor close the loop for the operating point with VO at a window level, and POL is held
* by a bench source as just before that crossing. The external resistors are noiseless here,
* because the model counts their current noise on C.
.param pol=0 shift=0
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Ren VDD EN 1k
Vsel sel_src VSS 0
Rsel sel_src SEL 1k
Vpol pol_src VSS {pol*vdd}
Rpol pol_src POL 1k

Xbias VDD VSS EN IBO IBC bias
Xladder VDD VSS EN VH VCM VL ladder
Xamp VDD VSS EN IBO VCM SUM VO opamp
Xcap SUM VO intcap
Lclose VO LEVEL 1G
Vshift LEVEL SUM dc {shift}

* the comparator's VO pin takes the test signal for its gain
Vprobe VOC VO dc 0 ac 1
Xcmp VDD VSS EN IBC VOC SUM VCM VH VL POLC OSC comparator
Cpolc POLC VSS 30f
Xsw VDD VSS EN SEL POL SUM DRVS DRVR switches

* wire loads as in the top cell
Cw_sum SUM VSS 40f
Cw_vo VO VSS 40f
Cw_vcm VCM VSS 30f
Cw_vh VH VSS 20f
Cw_vl VL VSS 20f
Cw_ibo IBO VSS 10f
Cw_ibc IBC VSS 10f

* pins and resistors as in the loop testbenches
Rsensor DRVS SUM @SENSOR@ noisy=0
Csensor DRVS SUM @SHUNT@
Rreference DRVR SUM 100k noisy=0
Creference DRVR SUM @SHUNT@
Cpin_drvs DRVS VSS 2p
Cpin_drvr DRVR VSS 2p
Cpin_sum SUM VSS 2p
Cpin_osc OSC VSS 2p

.nodeset v(VO)={vdd/2} v(SUM)={vdd/2} v(POLC)=0

* LONE POLY RESISTOR
* one ladder unit at the ladder's current
Ipoly VSS POLY_TOP dc 10u ac 1
Xpoly POLY_TOP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=96

.control
set num_threads=1

* POLY RESISTOR AGAINST 4kTR
op
let poly = v(poly_top)/10u
set poly_ohm = $&poly
noise v(poly_top) ipoly lin 1 1e5 1e5
let density = onoise_spectrum^2
let poly_noise_ratio = density/(4*1.380649e-23*(273.15 + @TEMP@)*$poly_ohm)
echo "poly_ohm = $poly_ohm"
echo "poly_noise_ratio = $&poly_noise_ratio"

* VH CROSSING
* VO sits at the ladder's VH with POL low, so the VH preamp is near balance. Its output noise
* over all frequencies, over its gain from VO, is the noise at the decision referred to VO.
op
let level = v(vh) - v(sum)
alterparam shift = $&level
reset
ac lin 1 1e5 1e5
let gain = abs(v(xcmp.high_out))
set gain_high = $&gain
noise v(xcmp.high_out) vprobe dec 10 1e3 1e10
let noise_high_v = onoise_total/$gain_high
echo "gain_high = $gain_high"
echo "noise_high_v = $&noise_high_v"
noise v(sum) vprobe lin 1 1e5 1e5
let density = onoise_spectrum
echo "sum_density_high = $&density"

* VL CROSSING
alterparam pol = 1
reset
op
let level = v(vl) - v(sum)
alterparam shift = $&level
reset
ac lin 1 1e5 1e5
let gain = abs(v(xcmp.low_out))
set gain_low = $&gain
noise v(xcmp.low_out) vprobe dec 10 1e3 1e10
let noise_low_v = onoise_total/$gain_low
echo "gain_low = $gain_low"
echo "noise_low_v = $&noise_low_v"
noise v(sum) vprobe lin 1 1e5 1e5
let density = onoise_spectrum
echo "sum_density_low = $&density"
.endc
.end
