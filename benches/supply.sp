average supply current with a 20 kOhm sensor
.include $ROOT/cells/ohmmeter.spice
.param rsens=20k rref=100k ten=100n tsel=1
.include $ROOT/benches/loop.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save osc vsupply#branch
tran 1n 15u 0 2n
wrdata supply.dat v(osc) i(vsupply)
.endc
.end
