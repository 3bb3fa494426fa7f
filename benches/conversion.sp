conversion of a 60 kOhm sensor, SEL switched as the counter does
.include $ROOT/cells/ohmmeter.spice
.param rsens=60k rref=100k ten=100n
* sensor first, 7 nominal periods plus start-up with 40 % margin, then the reference
.param tsel={ten + 10u + 14*rsens*10p*1.4}
.csparam tstop={tsel + 14*rref*10p*1.4 + 0.5u}
.include $ROOT/benches/loop.inc

.control
set num_threads=1
save osc sel
tran 1n $&tstop 0 2n
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(osc) v(sel)
.endc
.end
