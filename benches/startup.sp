start-up from either integrator rail, 200 kOhm sensor
.include $ROOT/cells/ohmmeter.spice
* EN rises right after the operating point, so VO leaves the rail it was held at
.param rsens=200k rref=100k ten=0.1n tsel=1 vo_start=0
.ic v(xchip.vo)={vo_start*vdd}
.include $ROOT/benches/loop.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save osc en

* 10 us allowed for the first edge, then 8 periods of 4 us with margin
tran 1n 50u 0 2n
wrdata start_low.dat v(osc) v(en)

alterparam vo_start = 1
reset
tran 1n 50u 0 2n
wrdata start_high.dat v(osc) v(en)
.endc
.end
