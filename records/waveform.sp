loop waveform with a 20 kOhm sensor
.include $ROOT/cells/ohmmeter.spice
.param rsens=20k rref=100k ten=100n tsel=1
.include $ROOT/benches/loop.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xchip.vo sum xchip.pol osc drvs
tran 0.2n 14u 12u 0.5n
wrdata loop_waveform.dat v(xchip.vo) v(sum) v(xchip.pol) v(osc) v(drvs)
meas tran period trig v(osc) val=0.9 rise=1 targ v(osc) val=0.9 rise=2
let period_ns = period*1e9
echo "period_ns = $&period_ns"
.endc
.end
