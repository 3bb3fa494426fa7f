integrator loop gain with the real loads, broken at VO, Middlebrook double injection

* CHIP WITH THE LOOP BROKEN AT VO
* The capacitor is open at DC, so a 1 GH bench inductor across it closes the loop for the
* operating point. POL is held by a bench source so the resistor current flows as in each half
* period; the comparator's own POL output drives a copy of the switches' input load.
.param rsens=20k pol=0 ret=0
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vcm VCMB 0 {vdd/2}
Ren VDD EN 1k
Vsel SEL VSS 0
Vpol pol_src VSS {pol*vdd}
Rpol pol_src POL 1k

Xbias VDD VSS EN IBO IBC bias
Xladder VDD VSS EN VH VCM VL ladder
Xamp VDD VSS EN IBO VCM SUM VOA opamp

* break at VO
Vinj VOL VOA dc 0 ac 1
Iinj VSS VOL dc 0 ac 0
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

* pins and resistors; ret = 1 returns the sensor to a bench VCM instead of its drive pin
Rsensor SUM RSX {rsens}
Csensor SUM RSX 0.1p
Rdrive RSX DRVS {1m + ret*1T}
Rvcm RSX VCMB {1m + (1-ret)*1T}
Rreference DRVR SUM 100k
Creference DRVR SUM 0.1p
Cpin_drvs DRVS VSS 2p
Cpin_drvr DRVR VSS 2p
Cpin_sum SUM VSS 2p
Cpin_osc OSC VSS 2p

* The comparator is bistable, and at ss_cold with low R and C the operating point failed
* through gmin and source stepping without a hint.
.nodeset v(VO)={vdd/2} v(SUM)={vdd/2} v(POLC)=0

.control
set num_threads=1

* CASES
* POL = 1 drives the sensor from VDD, POL = 0 from VSS, ret = 1 returns it to VCM
compose cases_r values 20e3 20e3 20e3 200e3 200e3 200e3
compose cases_pol values 1 0 0 1 0 0
compose cases_ret values 0 0 1 0 0 1
let margins = vector(6)
let crossovers = vector(6)
let moduli = vector(6)

* two AC runs on one operating point, voltage then current injection
let k = 0
while k < 6
  let value = cases_r[k]
  alterparam rsens = $&value
  let value = cases_pol[k]
  alterparam pol = $&value
  let value = cases_ret[k]
  alterparam ret = $&value
  reset
  ac dec 50 10 1g
  set voltage_run = $curplot
  alter @iinj[acmag] = 1
  alter @vinj[acmag] = 0
  ac dec 50 10 1g

  * T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tv = -{$voltage_run}.voa/{$voltage_run}.vol
  let ti = i(vinj)/i(vload)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  meas ac crossover when loop_db=0 fall=last
  meas ac phase find loop_deg at=crossover
  let const.margins[k] = 180 + phase
  let distance = mag(1 + loop)
  let const.moduli[k] = vecmin(distance)
  let const.crossovers[k] = crossover/1e6
  setplot const
  let k = k + 1
end

* REPORT
let value = margins[0]
echo "pm_vdd_20k = $&value"
let value = margins[1]
echo "pm_vss_20k = $&value"
let value = margins[2]
echo "pm_vcm_20k = $&value"
let value = margins[3]
echo "pm_vdd_200k = $&value"
let value = margins[4]
echo "pm_vss_200k = $&value"
let value = margins[5]
echo "pm_vcm_200k = $&value"
let value = vecmin(crossovers)
echo "crossover_min_mhz = $&value"
let value = vecmax(crossovers)
echo "crossover_max_mhz = $&value"
let value = vecmin(margins)
echo "phase_margin_deg = $&value"
let value = vecmin(moduli)
echo "modulus_margin = $&value"
.endc
.end
