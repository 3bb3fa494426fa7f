switch on-resistance, POL delay, overlap and parking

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

.control
set num_threads=1
save v(pol) v(sum) v(drvs) v(drvr) v(vdd)
+ @m.xdut.xmsh.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmsl.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmrh.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmrl.msky130_fd_pr__nfet_01v8[id]
tran 10p 2000n 0 20p

meas tran vsup avg v(vdd) from=50n to=90n
let half = vsup/2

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

* POL delay to the drive pin, both edges of both channels
meas tran dsr trig v(pol) val=$&half rise=1 targ v(drvs) val=$&half rise=1
meas tran dsf trig v(pol) val=$&half fall=1 targ v(drvs) val=$&half fall=1
meas tran drr trig v(pol) val=$&half rise=1 td=1200n targ v(drvr) val=$&half rise=1 td=1200n
meas tran drf trig v(pol) val=$&half fall=1 td=1200n targ v(drvr) val=$&half fall=1 td=1200n
let delay_pol_ns = dsr*1e9
if dsf*1e9 > delay_pol_ns
  let delay_pol_ns = dsf*1e9
end
if drr*1e9 > delay_pol_ns
  let delay_pol_ns = drr*1e9
end
if drf*1e9 > delay_pol_ns
  let delay_pol_ns = drf*1e9
end

* shoot-through
* A rail switch counts only while it conducts toward the other rail: the PMOS while the pin is
* below VDD, the NMOS while it is above VSS. Channel charge kicks the pin past a rail at each edge.
let ids_high = abs(@m.xdut.xmsh.msky130_fd_pr__pfet_01v8[id])*(v(drvs) lt v(vdd))
let ids_low = abs(@m.xdut.xmsl.msky130_fd_pr__nfet_01v8[id])*(v(drvs) gt 0)
let idr_high = abs(@m.xdut.xmrh.msky130_fd_pr__pfet_01v8[id])*(v(drvr) lt v(vdd))
let idr_low = abs(@m.xdut.xmrl.msky130_fd_pr__nfet_01v8[id])*(v(drvr) gt 0)
let both_s = ids_high*(ids_high lt ids_low) + ids_low*(ids_low le ids_high)
let both_r = idr_high*(idr_high lt idr_low) + idr_low*(idr_low le idr_high)
let overlap_ua = vecmax(both_s)*1e6
if vecmax(both_r)*1e6 > overlap_ua
  let overlap_ua = vecmax(both_r)*1e6
end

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
echo "delay_pol_ns = $&delay_pol_ns"
echo "overlap_ua = $&overlap_ua"
echo "park_mv = $&park_mv"
.endc
.end
