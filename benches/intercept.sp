period against sensor resistance, 20 to 200 kOhm
.include $ROOT/cells/ohmmeter.spice
* sensor only; SEL stays low for the whole run
.param rsens=20k rref=100k ten=100n tsel=1
.include $ROOT/benches/loop.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save osc

* tstop: start-up plus 7 nominal periods with 40 % margin
alter rsensor = 20e3
tran 1n 15u 0 2n
wrdata period_20k.dat v(osc)

alter rsensor = 50e3
tran 1n 20.5u 0 2n
wrdata period_50k.dat v(osc)

alter rsensor = 100e3
tran 1n 30u 0 2n
wrdata period_100k.dat v(osc)

alter rsensor = 200e3
tran 1n 49.5u 0 2n
wrdata period_200k.dat v(osc)
.endc
.end
