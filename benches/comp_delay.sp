comparator loop delay through the switches

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vmeter vdd vdd_comp 0
ibias vdd ib 10u
ven en_src 0 {vdd}
ren en_src en 1k
vsel sel 0 0

* LADDER TAPS
vhigh vh_src 0 {0.75*vdd}
rhigh vh_src vh 34k
chigh vh 0 2p
vlow vl_src 0 {0.25*vdd}
rlow vl_src vl 34k
clow vl 0 2p
vmid vcm_src 0 {0.5*vdd}
rmid vcm_src vcm 34k
cmid vcm 0 2p

* SENSOR PATH
* A 20 kOhm sensor on the real switches, returned to a SUM that a 100 Ohm bench
* impedance holds near VCM in place of the op-amp.
rhold vcm_src sum 100
xsw vdd 0 en sel pol sum drvs drvr switches
rsensor drvs sum 20k
csensor drvs sum 0.1p
rreference drvr sum 100k
creference drvr sum 0.1p
cpin_drvs drvs 0 2p
cpin_drvr drvr 0 2p
cpin_sum sum 0 2p
cw_pol pol 0 15f

* VO RAMPS
* Each ramp runs from 0.1 VDD to 0.9 VDD. The slope is VDD/(2RC) with
* C = 10 pF, so a ramp lasts 1.6 RC: 0.32 us at 20 kOhm and 3.2 us at
* 200 kOhm. The static levels come from 20 us ramps.
.param lo={0.1*vdd} hi={0.9*vdd}
vramp vo_src 0 pwl(
+ 0 {lo} 1u {lo} 21u {hi} 22u {hi} 42u {lo}
+ 43u {lo} 43.32u {hi} 43.5u {hi} 43.82u {lo} 44u {lo}
+ 45u {lo} 48.2u {hi} 48.5u {hi} 51.7u {lo} 52u {lo})
rramp vo_src vo 1k
cvo vo 0 40f

xdut vdd_comp 0 en ib vo sum vcm vh vl pol osc comparator
cosc osc 0 2p

.control
set num_threads=1
save vdd vo sum drvs pol vmeter#branch xdut.high_out xdut.low_out
tran 0.05n 52u 0 0.5n
let failures = 0

* STATIC TRIP LEVELS
let trip_high = 1e9
let trip_low = 1e9
meas tran trip_high find v(vo) when v(drvs)=v(sum) rise=1 from=0.5u to=22u
meas tran trip_low find v(vo) when v(drvs)=v(sum) fall=1 from=22u to=43u
if trip_high > 1e8
  let failures = failures + 1
end
if trip_low > 1e8
  let failures = failures + 1
end

* CROSSINGS AND REVERSALS
* The 20 kOhm ramps start at 43 us and the 200 kOhm ones at 45 us.
let cross_high_20k = 1e9
let cross_low_20k = 1e9
let cross_high_200k = 1e9
let cross_low_200k = 1e9
let edge_high_20k = 1e9
let edge_low_20k = 1e9
let edge_high_200k = 1e9
let edge_low_200k = 1e9
meas tran cross_high_20k when v(vo)=$&trip_high rise=1 from=43u to=44u
meas tran edge_high_20k when v(drvs)=v(sum) rise=1 from=43u to=44u
meas tran cross_low_20k when v(vo)=$&trip_low fall=1 from=43u to=44u
meas tran edge_low_20k when v(drvs)=v(sum) fall=1 from=43u to=44u
meas tran cross_high_200k when v(vo)=$&trip_high rise=1 from=45u to=52u
meas tran edge_high_200k when v(drvs)=v(sum) rise=1 from=45u to=52u
meas tran cross_low_200k when v(vo)=$&trip_low fall=1 from=45u to=52u
meas tran edge_low_200k when v(drvs)=v(sum) fall=1 from=45u to=52u
foreach name cross_high_20k cross_low_20k cross_high_200k cross_low_200k edge_high_20k edge_low_20k edge_high_200k edge_low_200k
  if $name > 1e8
    let failures = failures + 1
  end
end
let delay_high_20k_ns = (edge_high_20k - cross_high_20k) * 1e9
let delay_high_200k_ns = (edge_high_200k - cross_high_200k) * 1e9
let delay_low_20k_ns = (edge_low_20k - cross_low_20k) * 1e9
let delay_low_200k_ns = (edge_low_200k - cross_low_200k) * 1e9
echo "delay_high_20k_ns = $&delay_high_20k_ns"
echo "delay_high_200k_ns = $&delay_high_200k_ns"
echo "delay_low_20k_ns = $&delay_low_20k_ns"
echo "delay_low_200k_ns = $&delay_low_200k_ns"

* PREAMP GAIN AND LAG
* Gain from VO to each preamp output over the 20 mV just before the static trip on
* the slow ramps, clear of the step that POL couples back at the trip. The lag runs
* from the VO crossing to the output reaching its value 3 mV before the trip on the
* 20 kOhm ramp.
let vo_high_far = trip_high - 0.025
let vo_high_near = trip_high - 0.005
let vo_high_ref = trip_high - 0.003
let vo_low_far = trip_low + 0.025
let vo_low_near = trip_low + 0.005
let vo_low_ref = trip_low + 0.003
let out_high_far = 1e9
let out_high_near = 1e9
let out_high_ref = 1e9
let out_low_far = 1e9
let out_low_near = 1e9
let out_low_ref = 1e9
let out_high_20k = 1e9
let out_low_20k = 1e9
meas tran out_high_far find v(xdut.high_out) when v(vo)=$&vo_high_far rise=1 from=0.5u to=22u
meas tran out_high_near find v(xdut.high_out) when v(vo)=$&vo_high_near rise=1 from=0.5u to=22u
meas tran out_high_ref find v(xdut.high_out) when v(vo)=$&vo_high_ref rise=1 from=0.5u to=22u
meas tran out_low_far find v(xdut.low_out) when v(vo)=$&vo_low_far fall=1 from=22u to=43u
meas tran out_low_near find v(xdut.low_out) when v(vo)=$&vo_low_near fall=1 from=22u to=43u
meas tran out_low_ref find v(xdut.low_out) when v(vo)=$&vo_low_ref fall=1 from=22u to=43u
meas tran out_high_20k when v(xdut.high_out)=$&out_high_ref rise=1 from=43u to=44u
meas tran out_low_20k when v(xdut.low_out)=$&out_low_ref rise=1 from=43u to=44u
foreach name out_high_far out_high_near out_high_ref out_low_far out_low_near out_low_ref out_high_20k out_low_20k
  if $name > 1e8
    let failures = failures + 1
  end
end
let preamp_gain_high = (out_high_near - out_high_far) / 0.02
let preamp_gain_low = (out_low_far - out_low_near) / 0.02
let preamp_gain_low = abs(preamp_gain_low)
let preamp_lag_high_ns = (out_high_20k - cross_high_20k) * 1e9
let preamp_lag_low_ns = (out_low_20k - cross_low_20k) * 1e9
if failures > 0
  let preamp_gain_high = 1e9
  let preamp_gain_low = 1e9
  let preamp_lag_high_ns = 1e9
  let preamp_lag_low_ns = 1e9
end
echo "preamp_gain_high = $&preamp_gain_high"
echo "preamp_gain_low = $&preamp_gain_low"
echo "preamp_lag_high_ns = $&preamp_lag_high_ns"
echo "preamp_lag_low_ns = $&preamp_lag_low_ns"

* FIXED PART
* The delay is taken as a fixed part plus a part in proportion to R, so two
* slopes a decade apart give td = (10 d20 - d200)/9 for each edge.
let fixed_high_ns = (10 * delay_high_20k_ns - delay_high_200k_ns) / 9
let fixed_low_ns = (10 * delay_low_20k_ns - delay_low_200k_ns) / 9
let loop_delay_ns = fixed_high_ns
let loop_delay_least_ns = fixed_low_ns
if fixed_low_ns > fixed_high_ns
  let loop_delay_ns = fixed_low_ns
  let loop_delay_least_ns = fixed_high_ns
end
if failures > 0
  let loop_delay_ns = 1e9
  let loop_delay_least_ns = -1e9
end
echo "fixed_high_ns = $&fixed_high_ns"
echo "fixed_low_ns = $&fixed_low_ns"
echo "loop_delay_ns = $&loop_delay_ns"
echo "loop_delay_least_ns = $&loop_delay_least_ns"

* SUPPLY CURRENT
* comparator alone, over the 20 kOhm up and down ramps with both edges
meas tran supply_avg avg i(vmeter) from=43u to=44u
let idd_ua = supply_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "measure_failures = $&failures"
.endc
.end
