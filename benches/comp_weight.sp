comparator weight on SUM, from the trip shift for a known SUM offset

* SUPPLY AND BIAS
.param offset=10m
.csparam vdd_half={vdd/2}
vsupply vdd 0 {vdd}
ibias vdd ib 10u
ren vdd en 1k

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

* SUM held off VCM by a bench source
vsum sum_src 0 {0.5*vdd + offset}
rsum sum_src sum 10k
csum sum 0 1p

* slow triangle on VO
vramp vo_src 0 pwl(0 0 2u 0 22u {vdd} 24u {vdd} 44u 0)
rramp vo_src vo 1k

xdut vdd 0 en ib vo sum vcm vh vl pol osc comparator
cpol pol 0 30f
cosc osc 0 2p

.control
set num_threads=1
save vo pol
let trip_high_plus = 0
let trip_low_plus = 0

* SUM above VCM
tran 1n 45u 0 2n

meas tran high_plus find v(vo) when v(pol)=$&vdd_half rise=1 from=1u
meas tran low_plus find v(vo) when v(pol)=$&vdd_half fall=1 from=1u
let const.trip_high_plus = high_plus
let const.trip_low_plus = low_plus

* SUM below VCM
alterparam offset = -10m
reset
tran 1n 45u 0 2n
meas tran high_minus find v(vo) when v(pol)=$&vdd_half rise=1 from=1u
meas tran low_minus find v(vo) when v(pol)=$&vdd_half fall=1 from=1u

let g_high = (const.trip_high_plus - high_minus)/0.02
let g_low = (const.trip_low_plus - low_minus)/0.02
echo "g_high = $&g_high"
echo "g_low = $&g_low"
.endc
.end
