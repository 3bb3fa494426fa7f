comparator parameters: static trip levels, weights on SUM and fixed loop delays
.include @HEADER@
.include @NETLIST@

* SUPPLY, BIAS AND LADDER
* The op-amp is placed for its load on IBO and VCM, open loop with its output railed.
.param vcm_dc={vdd/2}
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Ren VDD EN 1k
Vsel sel_src VSS 0
Rsel sel_src SEL 1k
Xbias VDD VSS EN IBO IBC bias
Xladder VDD VSS EN VH VCM VL ladder
Xamp VDD VSS EN IBO VCM AMP_IN AMP_OUT opamp
Ramp_in vcm_src AMP_IN 1k
Camp_out AMP_OUT VSS 0.1p
Cw_vcm VCM VSS 30f
Cw_vh VH VSS 20f
Cw_vl VL VSS 20f
Cw_ibo IBO VSS 10f
Cw_ibc IBC VSS 10f

* SUM
* Held by a bench source at the ladder's VCM for the delays, then 10 mV above and below it
* for the weights. No resistor current flows here, so the trips are those of SUM exactly at
* its set level.
Vmid vcm_src VSS {vcm_dc}
Vsum sum_src VSS pwl(0 {vcm_dc} 10u {vcm_dc} 10.01u {vcm_dc+10m} 15u {vcm_dc+10m}
+ 15.01u {vcm_dc-10m} 19.99u {vcm_dc-10m} 20u {vcm_dc})
Rsum sum_src SUM 100
Cpin_sum SUM VSS 2p

* SWITCHES AND SENSOR
* The reversal is where the drive pin crosses its own SUM, held near VCM by 100 Ohm.
Vhold hold_src VSS {vcm_dc}
Rhold hold_src SW 100
Xsw VDD VSS EN SEL POL SW DRVS DRVR switches
Rsensor DRVS SW 20k
Csensor DRVS SW @SHUNT@
Rreference DRVR SW 100k
Creference DRVR SW @SHUNT@
Cpin_drvs DRVS VSS 2p
Cpin_drvr DRVR VSS 2p
Cpin_sw SW VSS 2p
Cw_pol POL VSS 15f

* VO RAMPS
* From 0.1 VDD to 0.9 VDD at the 20 kOhm and the 200 kOhm slopes, VDD/(2RC) with C = 10 pF,
* then for each SUM offset a ramp that slows to 0.1 VDD a microsecond over 0.2 VDD around
* each window level, and last a triangle at the 20 kOhm slope that turns just past both
* levels, as VO does in the loop, for the tap's ride in steady state.
Vramp vo_src VSS pwl(
+ 0 {0.1*vdd} 1u {0.1*vdd} 1.32u {0.9*vdd} 1.5u {0.9*vdd} 1.82u {0.1*vdd}
+ 3u {0.1*vdd} 6.2u {0.9*vdd} 6.5u {0.9*vdd} 9.7u {0.1*vdd}
+ 10u {0.1*vdd} 10.22u {0.65*vdd} 12.22u {0.85*vdd} 12.24u {0.9*vdd}
+ 12.5u {0.9*vdd} 12.72u {0.35*vdd} 14.72u {0.15*vdd} 14.74u {0.1*vdd}
+ 15u {0.1*vdd} 15.22u {0.65*vdd} 17.22u {0.85*vdd} 17.24u {0.9*vdd}
+ 17.5u {0.9*vdd} 17.72u {0.35*vdd} 19.72u {0.15*vdd} 19.74u {0.1*vdd} 20u {0.1*vdd}
+ 20.264u {0.76*vdd} 20.472u {0.24*vdd} 20.68u {0.76*vdd} 20.888u {0.24*vdd}
+ 21.096u {0.76*vdd} 21.304u {0.24*vdd} 21.512u {0.76*vdd} 21.72u {0.24*vdd})
Rramp vo_src VO 1k
Cw_vo VO VSS 40f

Xcmp VDD VSS EN IBC VO SUM VCM VH VL POL OSC comparator
Cpin_osc OSC VSS 2p

.control
set num_threads=1

* LADDER LEVELS
op
* Kept as variables, because vectors of the operating point are gone once the transient runs.
let level = v(vcm)
set ladder_vcm = $&level
let level = v(vh)
set ladder_vh = $&level
let level = v(vl)
set ladder_vl = $&level
let level = v(vdd)
set supply = $&level
alterparam vcm_dc = $ladder_vcm
reset

save vo drvs sw vcm sum
tran 0.1n 21.75u 0 1n
let failures = 0

* every measure starts at 1e9, so one that finds nothing stays there and is counted
set measures = ( cross_high_20k cross_low_20k cross_high_200k cross_low_200k edge_high_20k edge_low_20k edge_high_200k edge_low_200k high_plus low_plus high_minus low_minus vcm_high_20k vcm_low_20k vcm_high_200k vcm_low_200k cross_high_loop cross_low_loop vcm_high_loop vcm_low_loop edge_high_plus edge_low_plus edge_high_minus edge_low_minus sum_high_20k sum_low_20k sum_high_200k sum_low_200k vcm_edge_high_20k vcm_edge_low_20k vcm_edge_high_200k vcm_edge_low_200k sum_high_plus sum_low_plus sum_high_minus sum_low_minus vcm_high_plus vcm_low_plus vcm_high_minus vcm_low_minus )
foreach name $measures
  let $name = 1e9
end

* CROSSINGS AND REVERSALS
* VO crosses the ladder's own level, and the current reverses where the drive pin crosses SW.
meas tran cross_high_20k when v(vo)=$ladder_vh rise=1 from=1u to=1.5u
meas tran edge_high_20k when v(drvs)=v(sw) rise=1 from=1u to=1.5u
meas tran cross_low_20k when v(vo)=$ladder_vl fall=1 from=1.5u to=3u
meas tran edge_low_20k when v(drvs)=v(sw) fall=1 from=1.5u to=3u
meas tran cross_high_200k when v(vo)=$ladder_vh rise=1 from=3u to=6.5u
meas tran edge_high_200k when v(drvs)=v(sw) rise=1 from=3u to=6.5u
meas tran cross_low_200k when v(vo)=$ladder_vl fall=1 from=6.5u to=10u
meas tran edge_low_200k when v(drvs)=v(sw) fall=1 from=6.5u to=10u

* TAP RIDE
* VO couples into the ladder's VCM through the comparator, so VCM rides with the ramp. In the
* loop SUM rides with it, and the ride shortens the charge that C swings between trips.
meas tran vcm_high_20k find v(vcm) at=cross_high_20k
meas tran vcm_low_20k find v(vcm) at=cross_low_20k
meas tran vcm_high_200k find v(vcm) at=cross_high_200k
meas tran vcm_low_200k find v(vcm) at=cross_low_200k
meas tran cross_high_loop when v(vo)=$ladder_vh rise=1 from=21.3u to=21.52u
meas tran cross_low_loop when v(vo)=$ladder_vl fall=1 from=21.51u to=21.75u
meas tran vcm_high_loop find v(vcm) at=cross_high_loop
meas tran vcm_low_loop find v(vcm) at=cross_low_loop

* TRIPS WITH SUM OFF VCM
meas tran edge_high_plus when v(drvs)=v(sw) rise=1 from=10u to=12.5u
meas tran edge_low_plus when v(drvs)=v(sw) fall=1 from=12.5u to=15u
meas tran edge_high_minus when v(drvs)=v(sw) rise=1 from=15u to=17.5u
meas tran edge_low_minus when v(drvs)=v(sw) fall=1 from=17.5u to=20u
meas tran high_plus find v(vo) at=edge_high_plus
meas tran low_plus find v(vo) at=edge_low_plus
meas tran high_minus find v(vo) at=edge_high_minus
meas tran low_minus find v(vo) at=edge_low_minus

* SUM AGAINST THE RIDING VCM
* The loop's op-amp holds SUM on VCM while VCM rides, so every trip here is referred to the
* preamp's own input, SUM - VCM at the reversal, and not to the bench source.
meas tran sum_high_20k find v(sum) at=edge_high_20k
meas tran sum_low_20k find v(sum) at=edge_low_20k
meas tran sum_high_200k find v(sum) at=edge_high_200k
meas tran sum_low_200k find v(sum) at=edge_low_200k
meas tran vcm_edge_high_20k find v(vcm) at=edge_high_20k
meas tran vcm_edge_low_20k find v(vcm) at=edge_low_20k
meas tran vcm_edge_high_200k find v(vcm) at=edge_high_200k
meas tran vcm_edge_low_200k find v(vcm) at=edge_low_200k
meas tran sum_high_plus find v(sum) at=edge_high_plus
meas tran sum_low_plus find v(sum) at=edge_low_plus
meas tran sum_high_minus find v(sum) at=edge_high_minus
meas tran sum_low_minus find v(sum) at=edge_low_minus
meas tran vcm_high_plus find v(vcm) at=edge_high_plus
meas tran vcm_low_plus find v(vcm) at=edge_low_plus
meas tran vcm_high_minus find v(vcm) at=edge_high_minus
meas tran vcm_low_minus find v(vcm) at=edge_low_minus

foreach name $measures
  if $name > 1e8
    let failures = failures + 1
  end
end

* LEVELS AND FIXED DELAYS
* The level at which the current reverses on a ramp of slope s is taken as VH' + s td, a line
* through the two slopes, so td is the fixed part of the delay and VH' the static level. Each
* trip is VO at the reversal less g times the preamp's input there.
let weight_high = (high_plus - high_minus)/((sum_high_plus - vcm_high_plus) - (sum_high_minus - vcm_high_minus))
let weight_low = (low_plus - low_minus)/((sum_low_plus - vcm_low_plus) - (sum_low_minus - vcm_low_minus))
let fast = 0.8*$supply/0.32u
let slow = 0.8*$supply/3.2u
let trip_high_20k = $ladder_vh + fast*(edge_high_20k - cross_high_20k) - weight_high*(sum_high_20k - vcm_edge_high_20k)
let trip_high_200k = $ladder_vh + slow*(edge_high_200k - cross_high_200k) - weight_high*(sum_high_200k - vcm_edge_high_200k)
let trip_low_20k = $ladder_vl - fast*(edge_low_20k - cross_low_20k) - weight_low*(sum_low_20k - vcm_edge_low_20k)
let trip_low_200k = $ladder_vl - slow*(edge_low_200k - cross_low_200k) - weight_low*(sum_low_200k - vcm_edge_low_200k)
let delay_high_s = (trip_high_20k - trip_high_200k)/(fast - slow)
let delay_low_s = (trip_low_200k - trip_low_20k)/(fast - slow)
let high_v = trip_high_200k - slow*delay_high_s
let low_v = trip_low_200k + slow*delay_low_s

echo "high_v = $&high_v"
echo "low_v = $&low_v"
echo "delay_high_s = $&delay_high_s"
echo "delay_low_s = $&delay_low_s"
echo "weight_high = $&weight_high"
echo "weight_low = $&weight_low"
let ride_high_fast_v = vcm_high_20k - $ladder_vcm
let ride_high_slow_v = vcm_high_200k - $ladder_vcm
let ride_low_fast_v = vcm_low_20k - $ladder_vcm
let ride_low_slow_v = vcm_low_200k - $ladder_vcm
echo "ride_high_fast_v = $&ride_high_fast_v"
echo "ride_high_slow_v = $&ride_high_slow_v"
echo "ride_low_fast_v = $&ride_low_fast_v"
echo "ride_low_slow_v = $&ride_low_slow_v"
let ride_high_loop_v = vcm_high_loop - $ladder_vcm
let ride_low_loop_v = vcm_low_loop - $ladder_vcm
let triangle_half_s = 0.208u
echo "ride_high_loop_v = $&ride_high_loop_v"
echo "ride_low_loop_v = $&ride_low_loop_v"
echo "triangle_half_s = $&triangle_half_s"
echo "fast_slope = $&fast"
echo "slow_slope = $&slow"
echo "measure_failures = $&failures"
.endc
.end
