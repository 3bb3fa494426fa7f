comparator static thresholds

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vmeter vdd vdd_comp 0
ibias vdd ib 10u
ven en_src 0 pwl(0 {vdd} 44u {vdd} 44.001u 0)
ren en_src en 1k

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

* Virtual ground held at VCM
rsum vcm_src sum 10k
csum sum 0 1p

* Slow triangle on VO, VSS to VDD and back
vramp vo_src 0 pwl(0 0 2u 0 22u {vdd} 24u {vdd} 44u 0)
rramp vo_src vo 1k

xdut vdd_comp 0 en ib vo sum vcm vh vl pol osc comparator

* LOADS
cpol pol 0 30f
cosc osc 0 2p

.control
set num_threads=1
tran 1n 48u 0 2n
let half = v(vdd)[0]/2
let failures = 0

* VO AT THE POL EDGES
let vo_trip_high_v = 1e9
let vo_trip_low_v = 1e9
meas tran vo_trip_high_v find v(vo) when v(pol)=$&half rise=1 from=1u
meas tran vo_trip_low_v find v(vo) when v(pol)=$&half fall=1 from=1u
if vo_trip_high_v > 1e8
  let failures = failures + 1
end
if vo_trip_low_v > 1e8
  let failures = failures + 1
end

* DECISION STAGE THRESHOLDS
* prot_out is inverting, so it falls on a rising prot_in
let prot_rise_v = 1e9
let prot_fall_v = 1e9
meas tran prot_rise_v find v(xdut.prot_in) when v(xdut.prot_out)=$&half fall=1 from=1u
meas tran prot_fall_v find v(xdut.prot_in) when v(xdut.prot_out)=$&half rise=1 from=1u
if prot_rise_v > 1e8
  let failures = failures + 1
end
if prot_fall_v > 1e8
  let failures = failures + 1
end
let prot_window_v = prot_rise_v - prot_fall_v
echo "prot_window_v = $&prot_window_v"

* START-UP LEVELS AND DISABLE
meas tran pol_vo_high_v find v(pol) at=23u
meas tran pol_vo_low_v find v(pol) at=1.5u
meas tran supply_idle avg i(vmeter) from=1u to=2u
meas tran supply_disabled avg i(vmeter) from=47u to=48u
meas tran pol_disabled_v find v(pol) at=48u
meas tran osc_disabled_v find v(osc) at=48u
let idd_idle_ua = supply_idle * 1e6
let idd_disabled_ua = supply_disabled * 1e6
echo "idd_idle_ua = $&idd_idle_ua"
echo "idd_disabled_ua = $&idd_disabled_ua"
echo "measure_failures = $&failures"

* TRANSFER CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata thresholds.dat v(vo) v(xdut.prot_in) v(xdut.prot_out) v(pol)
.endc
.end
