integrator small-signal parameters: switch resistance, capacitance, SUM load and op-amp gain
.include @HEADER@
.include @NETLIST@

* CHIP WITH THE LOOP BROKEN AT VO
* The blocks are wired as in the top cell. A 1 GH bench inductor across the capacitor closes
* the loop for the operating point, and POL is held by a bench source so the sensor carries
* its current as in a half period.
.param pol=1
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Ren VDD EN 1k
Vsel sel_src VSS 0
Rsel sel_src SEL 1k
Vpol pol_src VSS {pol*vdd}
Rpol pol_src POL 1k

Xbias VDD VSS EN IBO IBC bias
Xladder VDD VSS EN VH VCM VL ladder
Xamp VDD VSS EN IBO VCM SUM VOA opamp

* break at VO
Vinj VOL VOA dc 0 ac 1
Vload VOL VO dc 0

Xcap SUM VO intcap
Lclose VO SUM 1G
Xcmp VDD VSS EN IBC VO SUM VCM VH VL POLC OSC comparator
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
Rsensor DRVS SUM @SENSOR@
Csensor DRVS SUM @SHUNT@
Rreference DRVR SUM 100k
Creference DRVR SUM @SHUNT@
Cpin_drvs DRVS VSS 2p
Cpin_drvr DRVR VSS 2p
Cpin_sum SUM VSS 2p
Cpin_osc OSC VSS 2p

* CAPACITOR ALONE
Vplate plate_src VSS dc 0 ac 1
Rplate plate_src TOP 1k
Xcapacitor TOP BOT intcap
Vbottom BOT VSS dc 0

.nodeset v(VO)={vdd/2} v(SUM)={vdd/2} v(POLC)=0

.control
set num_threads=1

* SWITCH RESISTANCE
* rail to pin drop over the sensor current, POL = 1 then POL = 0
op
let current_high = (v(drvs) - v(sum))/@SENSOR@
let switch_high_ohm = (v(vdd) - v(drvs))/current_high
echo "switch_high_ohm = $&switch_high_ohm"

alterparam pol=0
reset
op
let current_low = (v(sum) - v(drvs))/@SENSOR@
let switch_low_ohm = v(drvs)/current_low
let sum_v = v(sum)
let vcm_v = v(vcm)
let vh_v = v(vh)
let vl_v = v(vl)
echo "switch_low_ohm = $&switch_low_ohm"
echo "sum_v = $&sum_v"
echo "ladder_vcm_v = $&vcm_v"
echo "ladder_vh_v = $&vh_v"
echo "ladder_vl_v = $&vl_v"

* CAPACITANCES AND OP-AMP GAIN
* At 1 MHz the op-amp is in its single-pole region, so |A| f is its unity-gain frequency.
* C is read between the plates of a lone copy, so its plate parasitics drop out. Every
* other capacitance on SUM then follows from the current that C feeds into SUM.
ac lin 1 1e6 1e6
let omega = 2*pi*1e6
let capacitance_f = abs(1/(omega*imag((v(top) - v(bot))/i(vbottom))))
let sum_load_f = capacitance_f*real((v(vo) - v(sum))/v(sum))
let gain = v(voa)/(v(vcm) - v(sum))
let unity_rad_s = abs(gain)*omega
let capacitance = capacitance_f
let sum_load = sum_load_f
let unity = unity_rad_s
echo "capacitance_f = $&capacitance"
echo "sum_load_f = $&sum_load"
echo "unity_rad_s = $&unity"
.endc
.end
