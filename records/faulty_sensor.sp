loop with a shorted and with a 5 kOhm sensor
.include $ROOT/cells/ohmmeter.spice
.param rsens=1m rref=100k ten=100n tsel=1
.include $ROOT/benches/loop.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save osc vsupply#branch
tran 1n 10u 0 2n
wrdata sensor_short.dat v(osc) i(vsupply)

alterparam rsens = 5k
reset
tran 1n 10u 0 2n
wrdata sensor_5k.dat v(osc) i(vsupply)
.endc
.end
