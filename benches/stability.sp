integrator loop gain with the real loads, broken at VO, Middlebrook double injection

* ONE OPERATING POINT
* The capacitor is open at DC, so a 1 GH bench inductor across it closes the loop for the
* operating point. POL is held by a bench source so the resistor current flows as in each half
* period; the comparator's own POL output drives a copy of the switches' input load.
.subckt loopcase VDD VSS VCMB params: rsens=20k pol=0 ret=0 vac=0 iac=0
Ren VDD EN 1k
Vsel SEL VSS 0
Vpol pol_src VSS {pol*vdd}
Rpol pol_src POL 1k

Xbias VDD VSS EN IBO IBC bias
Xladder VDD VSS EN VH VCM VL ladder
Xamp VDD VSS EN IBO VCM SUM VOA opamp

* break at VO
Vinj VOL VOA dc 0 ac {vac}
Iinj VSS VOL dc 0 ac {iac}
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
.ends loopcase

Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vcm VCMB 0 {vdd/2}

* CASES
* POL = 1 drives the sensor from VDD, POL = 0 from VSS
Xv_vdd_20k VDD VSS VCMB loopcase rsens=20k pol=1 vac=1
Xi_vdd_20k VDD VSS VCMB loopcase rsens=20k pol=1 iac=1
Xv_vss_20k VDD VSS VCMB loopcase rsens=20k pol=0 vac=1
Xi_vss_20k VDD VSS VCMB loopcase rsens=20k pol=0 iac=1
Xv_vcm_20k VDD VSS VCMB loopcase rsens=20k ret=1 vac=1
Xi_vcm_20k VDD VSS VCMB loopcase rsens=20k ret=1 iac=1
Xv_vdd_200k VDD VSS VCMB loopcase rsens=200k pol=1 vac=1
Xi_vdd_200k VDD VSS VCMB loopcase rsens=200k pol=1 iac=1
Xv_vss_200k VDD VSS VCMB loopcase rsens=200k pol=0 vac=1
Xi_vss_200k VDD VSS VCMB loopcase rsens=200k pol=0 iac=1
Xv_vcm_200k VDD VSS VCMB loopcase rsens=200k ret=1 vac=1
Xi_vcm_200k VDD VSS VCMB loopcase rsens=200k ret=1 iac=1

.control
set num_threads=1
ac dec 50 10 1g

* loop gain of each case, T = (Tv Ti - 1)/(Tv + Ti + 2)
foreach case vdd_20k vss_20k vcm_20k vdd_200k vss_200k vcm_200k
  let tv = -v(xv_{$case}.voa)/v(xv_{$case}.vol)
  let ti = i(v.xi_{$case}.vinj)/i(v.xi_{$case}.vload)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  meas ac fc_$case when loop_db=0 fall=last
  let fcx = fc_$case
  meas ac phase_$case find loop_deg at=$&fcx
  let pm_$case = 180 + phase_$case
end

* worst case over the six
let pm = pm_vdd_20k
foreach case vss_20k vcm_20k vdd_200k vss_200k vcm_200k
  if pm_$case < pm
    let pm = pm_$case
  end
end

foreach case vdd_20k vss_20k vcm_20k vdd_200k vss_200k vcm_200k
  let pmx = pm_$case
  let fcx = fc_$case/1e6
  echo "pm_$case = $&pmx"
  echo "crossover_mhz_$case = $&fcx"
end
echo "phase_margin_deg = $&pm"
.endc
.end
