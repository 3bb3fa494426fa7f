ratio of a 20 kOhm sensor against the 100 kOhm reference
.include $ROOT/cells/ohmmeter.spice
.param rsens=20k rref=100k ten=100n
* sensor first, 7 nominal periods plus start-up with 40 % margin, then the reference
.param tsel={ten + 10u + 14*rsens*10p*1.4}
.csparam tstop={tsel + 14*rref*10p*1.4 + 0.5u}
.param step_max=2n
.csparam step_limit={step_max}
.include $ROOT/benches/loop.inc

.control
set num_threads=1
save osc sel
tran 1n $&tstop 0 $&step_limit
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(osc) v(sel)
.endc
.end
