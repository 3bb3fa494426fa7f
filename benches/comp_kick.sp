comparator against a SUM step just after a reversal

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ib 10u
ven en_src 0 {vdd}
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

* SUM STEPS
* 100 mV in the direction that trips the selected preamp, 0.5 ns edges through
* 100 Ohm into the 2 pF pin. Down at 3 us for the VH preamp, up at 8 us for the
* VL preamp.
.param step=0.1
vsum sum_src 0 pwl(
+ 0 {0.5*vdd} 3u {0.5*vdd} 3.0005u {0.5*vdd-step} 4u {0.5*vdd-step} 4.0005u {0.5*vdd}
+ 8u {0.5*vdd} 8.0005u {0.5*vdd+step} 9u {0.5*vdd+step} 9.0005u {0.5*vdd})
rsum sum_src sum 100
csum sum 0 2p

* VO HELD AT THE OTHER LEVEL
* From below VL the VL preamp sets POL = 0 and VO rises to VL, 0.9 V under VH.
* From above VH the VH preamp sets POL = 1 and VO falls to VH, 0.9 V over VL.
vramp vo_src 0 pwl(
+ 0 {0.1*vdd} 1u {0.1*vdd} 2u {0.25*vdd} 5u {0.25*vdd}
+ 6u {0.9*vdd} 6.5u {0.9*vdd} 7u {0.75*vdd} 10u {0.75*vdd})
rramp vo_src vo 1k
cvo vo 0 40f

xdut vdd 0 en ib vo sum vcm vh vl pol osc comparator

* LOADS
cpol pol 0 30f
cosc osc 0 2p

.control
set num_threads=1
save vdd vo sum pol
tran 0.1n 10u 0 0.5n
let half = v(vdd)[0]/2
let failures = 0

* STATE BEFORE EACH STEP
* A measure that finds nothing keeps its starting value, which fails the check below.
let pol_high_test = 1e9
let pol_low_test = -1e9
let sum_down = 1e9
let sum_up = 1e9
meas tran pol_high_test find v(pol) at=2.9u
meas tran pol_low_test find v(pol) at=7.9u
meas tran sum_down find v(sum) at=3.5u
meas tran sum_up find v(sum) at=8.5u
if pol_high_test > half
  let failures = failures + 1
end
if pol_low_test < half
  let failures = failures + 1
end
if abs(sum_down - (half - 0.1)) > 0.02
  let failures = failures + 1
end
if abs(sum_up - (half + 0.1)) > 0.02
  let failures = failures + 1
end

* TOGGLES OF POL
* Each sample above half counts 1, and a change between neighbouring samples inside
* a window is one toggle.
let above = v(pol) gt half
let points = length(above)
let change = abs(above[1,points-1] - above[0,points-2])
let stamp = time[1,points-1]
let window_high = (stamp gt 2.5u) * (stamp lt 5u)
let window_low = (stamp gt 7.5u) * (stamp lt 10u)
let flips_high = mean(change * window_high) * (points - 1)
let flips_low = mean(change * window_low) * (points - 1)
let flips = flips_high + flips_low
if failures > 0
  let flips = 1000 + failures
end
echo "flips_high = $&flips_high"
echo "flips_low = $&flips_low"
echo "measure_failures = $&failures"
echo "flips = $&flips"
.endc
.end
