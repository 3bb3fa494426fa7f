SEL stepped from the 20 kOhm sensor to the 100 kOhm reference at a set phase of the sensor period
.include $ROOT/cells/ohmmeter.spice
.param rsens=20k rref=100k ten=100n
.param phase=0 steps=8
.param tsel=1
.csparam phase_fraction={phase/steps}
.csparam vdd_half={vdd/2}
.include $ROOT/benches/loop.inc

.control
set num_threads=1
save osc sel

* SENSOR PERIOD
* The run up to SEL is the same in both runs, so the first one places the step.
tran 1n 3.6u 0 2n
meas tran rise3 when v(osc)=$&vdd_half rise=3
meas tran rise6 when v(osc)=$&vdd_half rise=6
let period = (rise6 - rise3) / 3
let select_time = rise6 + period * (1 + phase_fraction)
let stop_time = select_time + 5u
let period_ns = period * 1e9
echo sensor_period_ns = $&period_ns

* STEP
alterparam tsel = $&select_time
reset
tran 1n $&stop_time 0 2n
set wr_singlescale
set wr_vecnames
wrdata sel_step.dat v(osc) v(sel)
.endc
.end
