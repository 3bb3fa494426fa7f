switch on-resistance, current reversal, rail-device overlap and parking

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
ren en vdd 1k
vpol pol_src 0 pulse(0 {vdd} 100n 1n 1n 199n 400n)
rpol pol_src pol 1k
vsel sel_src 0 pwl(0 0 1000n 0 1001n {vdd})
rsel sel_src sel 1k

* SUM held at mid-supply
vsum sum_src 0 {vdd/2}
rsum sum_src sum 10
csum sum 0 2p

* RESISTORS AND PINS
rs drvs sum 20k
crs drvs sum 0.1p
cps drvs 0 2p
rr drvr sum 20k
crr drvr sum 0.1p
cpr drvr 0 2p

xdut vdd 0 en sel pol sum drvs drvr switches

* THRESHOLD REPLICAS
* One finger of each rail device, diode-connected at 0.1 uA per square, gives the threshold
* that the rail gates are held against at this corner.
ivtn vdd vtn 6.667u
xmvtn vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.18 ad=7.56 as=7.56 pd=25.26 ps=25.26
ivtp vtp 0 7.273u
xmvtp vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.22 ad=10.08 as=10.08 pd=33.26 ps=33.26

.control
set num_threads=1
save v(pol) v(sum) v(drvs) v(drvr) v(vdd) v(vtn) v(vtp)
+ v(xdut.gps) v(xdut.gns) v(xdut.gpr) v(xdut.gnr) v(xdut.ps) v(xdut.psb)
tran 10p 2000n 0 20p

meas tran vsup avg v(vdd) from=50n to=90n
meas tran vtn avg v(vtn) from=50n to=90n
meas tran vtp_gate avg v(vtp) from=50n to=90n
let half = vsup/2
let vtp = vsup - vtp_gate

* on-resistance from the settled drop and the resistor current
meas tran vsh avg v(drvs) from=280n to=295n
meas tran vsl avg v(drvs) from=480n to=495n
meas tran vrh avg v(drvr) from=1480n to=1495n
meas tran vrl avg v(drvr) from=1680n to=1695n
meas tran vsum_s1 avg v(sum) from=280n to=295n
meas tran vsum_s0 avg v(sum) from=480n to=495n
meas tran vsum_r1 avg v(sum) from=1480n to=1495n
meas tran vsum_r0 avg v(sum) from=1680n to=1695n
let ron_sh = (vsup - vsh)*20k/(vsh - vsum_s1)
let ron_sl = vsl*20k/(vsum_s0 - vsl)
let ron_rh = (vsup - vrh)*20k/(vrh - vsum_r1)
let ron_rl = vrl*20k/(vsum_r0 - vrl)
let ron_high_ohm = ron_sh
if ron_rh > ron_high_ohm
  let ron_high_ohm = ron_rh
end
let ron_low_ohm = ron_sl
if ron_rl > ron_low_ohm
  let ron_low_ohm = ron_rl
end

* current reversal
* The resistor current reverses when the drive pin crosses SUM, so each delay runs from the POL
* half-supply crossing to that point, both edges of both channels.
meas tran pol_sr when v(pol)=$&half rise=1
meas tran pol_sf when v(pol)=$&half fall=1
meas tran pol_rr when v(pol)=$&half rise=1 td=1200n
meas tran pol_rf when v(pol)=$&half fall=1 td=1200n
meas tran pin_sr when v(drvs)=v(sum) rise=1
meas tran pin_sf when v(drvs)=v(sum) fall=1
meas tran pin_rr when v(drvr)=v(sum) rise=1 td=1200n
meas tran pin_rf when v(drvr)=v(sum) fall=1 td=1200n
let reversal_sensor_rise_ns = (pin_sr - pol_sr)*1e9
let reversal_sensor_fall_ns = (pin_sf - pol_sf)*1e9
let reversal_reference_rise_ns = (pin_rr - pol_rr)*1e9
let reversal_reference_fall_ns = (pin_rf - pol_rf)*1e9
let reversal_ns = reversal_sensor_rise_ns
if reversal_sensor_fall_ns > reversal_ns
  let reversal_ns = reversal_sensor_fall_ns
end
if reversal_reference_rise_ns > reversal_ns
  let reversal_ns = reversal_reference_rise_ns
end
if reversal_reference_fall_ns > reversal_ns
  let reversal_ns = reversal_reference_fall_ns
end

* rail-device overlap
* Each edge's overlap is the time from the new rail device's gate passing its threshold to the
* old one's passing its own, so it is positive while both conduct (make-before-break) and
* negative for a dead time.
let pmos_on = vsup - vtp
meas tran p_on_sr when v(xdut.gps)=$&pmos_on fall=1
meas tran n_off_sr when v(xdut.gns)=$&vtn fall=1
meas tran n_on_sf when v(xdut.gns)=$&vtn rise=1 td=250n
meas tran p_off_sf when v(xdut.gps)=$&pmos_on rise=1 td=250n
meas tran p_on_rr when v(xdut.gpr)=$&pmos_on fall=1 td=1200n
meas tran n_off_rr when v(xdut.gnr)=$&vtn fall=1 td=1200n
meas tran n_on_rf when v(xdut.gnr)=$&vtn rise=1 td=1400n
meas tran p_off_rf when v(xdut.gpr)=$&pmos_on rise=1 td=1400n
let overlap_sensor_rise_ps = (n_off_sr - p_on_sr)*1e12
let overlap_sensor_fall_ps = (p_off_sf - n_on_sf)*1e12
let overlap_reference_rise_ps = (n_off_rr - p_on_rr)*1e12
let overlap_reference_fall_ps = (p_off_rf - n_on_rf)*1e12
let overlap_ps = overlap_sensor_rise_ps
if overlap_sensor_fall_ps > overlap_ps
  let overlap_ps = overlap_sensor_fall_ps
end
if overlap_reference_rise_ps > overlap_ps
  let overlap_ps = overlap_reference_rise_ps
end
if overlap_reference_fall_ps > overlap_ps
  let overlap_ps = overlap_reference_fall_ps
end

* break at the change of SEL
* SEL rises while the sensor is driven from VDD. The parking TG of the sensor may conduct only
* after its rail PMOS is off: its PMOS from PSB below the replica level, its NMOS from PS one
* threshold above SUM.
let park_n_level = half + vtn
meas tran rail_off when v(xdut.gps)=$&pmos_on rise=1 td=990n
meas tran park_p_on when v(xdut.psb)=$&pmos_on fall=1 td=990n
meas tran park_n_on when v(xdut.ps)=$&park_n_level rise=1 td=990n
let park_on = park_p_on
if park_n_on < park_on
  let park_on = park_n_on
end
let select_break_ns = (park_on - rail_off)*1e9

* parked pin against SUM
meas tran park_r avg v(drvr) from=960n to=990n
meas tran park_rsum avg v(sum) from=960n to=990n
meas tran park_s avg v(drvs) from=1960n to=1990n
meas tran park_ssum avg v(sum) from=1960n to=1990n
let park_mv = (park_r - park_rsum)*1000
if abs(park_s - park_ssum) > abs(park_r - park_rsum)
  let park_mv = (park_s - park_ssum)*1000
end

echo "ron_high_ohm = $&ron_high_ohm"
echo "ron_low_ohm = $&ron_low_ohm"
echo "reversal_sensor_rise_ns = $&reversal_sensor_rise_ns"
echo "reversal_sensor_fall_ns = $&reversal_sensor_fall_ns"
echo "reversal_reference_rise_ns = $&reversal_reference_rise_ns"
echo "reversal_reference_fall_ns = $&reversal_reference_fall_ns"
echo "reversal_ns = $&reversal_ns"
echo "vtn_v = $&vtn"
echo "vtp_v = $&vtp"
echo "overlap_sensor_rise_ps = $&overlap_sensor_rise_ps"
echo "overlap_sensor_fall_ps = $&overlap_sensor_fall_ps"
echo "overlap_reference_rise_ps = $&overlap_reference_rise_ps"
echo "overlap_reference_fall_ps = $&overlap_reference_fall_ps"
echo "overlap_ps = $&overlap_ps"
echo "select_break_ns = $&select_break_ns"
echo "park_mv = $&park_mv"
.endc
.end
