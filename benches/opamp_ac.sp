op-amp loop gain in the integrator, Middlebrook double injection at VO

* ONE OPERATING POINT
* vac and iac pick the voltage or the current injection, so each case is built twice
.subckt acloop VDD VSS VREF RET params: rsens=20k vac=0 iac=0
Ren VDD EN 1k
Ibias VDD IB {ibias}
Cw_ib IB VSS 10f
* VCM tap of the ladder with its decoupling
Rcm VREF INP 1k
Ccm INP VSS 5p
Xamp VDD VSS EN IB INP SUM VOA opamp

* break at VO
Vinj VOL VOA dc 0 ac {vac}
Iinj VSS VOL dc 0 ac {iac}
Vload VOL VOD dc 0

* 10 pF integrating capacitor, top plate on SUM, closed for DC by the inductor
Xcint1 SUM VOD sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xcint2 SUM VOD sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xcint3 SUM VOD sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xcint4 SUM VOD sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Lclose VOD SUM 1G

* comparator gates and wire on VO
Ccmp VOD VSS 0.2p
Cw_vo VOD VSS 50f

* SUM: pin, parked resistor pin, both resistor shunts, switch junctions, wire
Cpin_sum SUM VSS 2p
Cpin_park SUM VSS 2p
Cres SUM VSS 0.2p
Csw SUM VSS 0.1p
Cw_sum SUM VSS 40f
Rsens SUM RET {rsens}
.ends acloop

* IB at tt, the bias block gives 0.75 to 1.5 times this over the corners
.param ibias=10u
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vcm VCM 0 {vdd/2}

* CASES
Xv_vss_20k VDD VSS VCM VSS acloop rsens=20k vac=1
Xi_vss_20k VDD VSS VCM VSS acloop rsens=20k iac=1
Xv_vdd_20k VDD VSS VCM VDD acloop rsens=20k vac=1
Xi_vdd_20k VDD VSS VCM VDD acloop rsens=20k iac=1
Xv_vcm_20k VDD VSS VCM VCM acloop rsens=20k vac=1
Xi_vcm_20k VDD VSS VCM VCM acloop rsens=20k iac=1
Xv_vss_200k VDD VSS VCM VSS acloop rsens=200k vac=1
Xi_vss_200k VDD VSS VCM VSS acloop rsens=200k iac=1
Xv_vdd_200k VDD VSS VCM VDD acloop rsens=200k vac=1
Xi_vdd_200k VDD VSS VCM VDD acloop rsens=200k iac=1
Xv_vcm_200k VDD VSS VCM VCM acloop rsens=200k vac=1
Xi_vcm_200k VDD VSS VCM VCM acloop rsens=200k iac=1

.control
set num_threads=1
ac dec 50 10 1g

* loop gain of each case, T = (Tv Ti - 1)/(Tv + Ti + 2)
foreach case vss_20k vdd_20k vcm_20k vss_200k vdd_200k vcm_200k
  let tv = -v(xv_{$case}.voa)/v(xv_{$case}.vol)
  let ti = i(v.xi_{$case}.vinj)/i(v.xi_{$case}.vload)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  meas ac fc_$case when loop_db=0 fall=last
  let fcx = fc_$case
  meas ac phase_$case find loop_deg at=$&fcx
  let pm_$case = 180 + phase_$case
  * op-amp gain with the real load, |A| at 1 MHz in MHz is the GBW
  let gain_db = db(v(xv_{$case}.voa)/(v(xv_{$case}.inp) - v(xv_{$case}.sum)))
  meas ac a1m_$case find gain_db at=1e6
  let gbw_$case = 10^(a1m_$case/20)
  meas ac a0_$case find gain_db at=10
end

* worst case over the six
let pm = pm_vss_20k
let gbw = gbw_vss_20k
let a0 = a0_vss_20k
foreach case vdd_20k vcm_20k vss_200k vdd_200k vcm_200k
  if pm_$case < pm
    let pm = pm_$case
  end
  if gbw_$case < gbw
    let gbw = gbw_$case
  end
  if a0_$case < a0
    let a0 = a0_$case
  end
end

foreach case vss_20k vdd_20k vcm_20k vss_200k vdd_200k vcm_200k
  let pmx = pm_$case
  echo "pm_$case = $&pmx"
end
echo "phase_margin_deg = $&pm"
echo "gbw_mhz = $&gbw"
echo "dc_gain_db = $&a0"
.endc
.end
