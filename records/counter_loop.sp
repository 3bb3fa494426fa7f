conversion with the counter in the loop, GATE_CLOCKS = 2048
.include $ROOT/cells/ohmmeter.spice
.param rsens=60k rref=100k
.param cpin=2p csum=2p cres_sensor=0.1p cres_reference=0.1p
.param trst=50n tstart=200n
* 16 us of start-up, two gates of 64 us and the settling periods before each
.csparam tstop=160u
.csparam vdd_half={vdd/2}
.csparam ratio_nominal={rsens/rref}

* BENCH AROUND THE CHIP
Vsupply VDD 0 {vdd}
Vground VSS 0 0

Xchip VDD VSS EN SEL DRVS DRVR SUM OSC ohmmeter

Rsensor DRVS SUM {rsens}
Csensor DRVS SUM {cres_sensor}
Rreference DRVR SUM {rref}
Creference DRVR SUM {cres_reference}
Cpin_drvs DRVS 0 {cpin}
Cpin_drvr DRVR 0 {cpin}
Cpin_sum SUM 0 {csum}
Cpin_osc OSC 0 {cpin}

* COUNTER
Aclock 0 d_clk clock32
.model clock32 d_osc cntl_array=[-1 1] freq_array=[32e6 32e6]

Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
Vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+1n} {vdd} {tstart+100n} {vdd} {tstart+101n} 0)
Ainputs [rst_src start_src OSC] [d_rst_n d_start d_osc] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}

Acounter [d_clk d_rst_n d_start d_osc]
+ [d_en d_sel d_busy d_done d_error d_error_overflow d_error_timeout d_error_short
+ d_sp15 d_sp14 d_sp13 d_sp12 d_sp11 d_sp10 d_sp9 d_sp8 d_sp7 d_sp6 d_sp5 d_sp4 d_sp3 d_sp2 d_sp1 d_sp0
+ d_sc15 d_sc14 d_sc13 d_sc12 d_sc11 d_sc10 d_sc9 d_sc8 d_sc7 d_sc6 d_sc5 d_sc4 d_sc3 d_sc2 d_sc1 d_sc0
+ d_rp15 d_rp14 d_rp13 d_rp12 d_rp11 d_rp10 d_rp9 d_rp8 d_rp7 d_rp6 d_rp5 d_rp4 d_rp3 d_rp2 d_rp1 d_rp0
+ d_rc15 d_rc14 d_rc13 d_rc12 d_rc11 d_rc10 d_rc9 d_rc8 d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0] null counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/records/counter_cosim.vvp"]

* EN and SEL leave the counter as real edges through a 1 kOhm source and the 2 pF pin
Adrive [d_en d_sel] [en_src sel_src] pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Ren en_src EN 1k
Cpin_en EN 0 {cpin}
Rsel sel_src SEL 1k
Cpin_sel SEL 0 {cpin}

* READBACK
Aread [d_done d_error d_error_overflow d_error_timeout d_error_short
+ d_sp15 d_sp14 d_sp13 d_sp12 d_sp11 d_sp10 d_sp9 d_sp8 d_sp7 d_sp6 d_sp5 d_sp4 d_sp3 d_sp2 d_sp1 d_sp0
+ d_sc15 d_sc14 d_sc13 d_sc12 d_sc11 d_sc10 d_sc9 d_sc8 d_sc7 d_sc6 d_sc5 d_sc4 d_sc3 d_sc2 d_sc1 d_sc0
+ d_rp15 d_rp14 d_rp13 d_rp12 d_rp11 d_rp10 d_rp9 d_rp8 d_rp7 d_rp6 d_rp5 d_rp4 d_rp3 d_rp2 d_rp1 d_rp0
+ d_rc15 d_rc14 d_rc13 d_rc12 d_rc11 d_rc10 d_rc9 d_rc8 d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0]
+ [a_done a_error a_error_overflow a_error_timeout a_error_short
+ a_sp15 a_sp14 a_sp13 a_sp12 a_sp11 a_sp10 a_sp9 a_sp8 a_sp7 a_sp6 a_sp5 a_sp4 a_sp3 a_sp2 a_sp1 a_sp0
+ a_sc15 a_sc14 a_sc13 a_sc12 a_sc11 a_sc10 a_sc9 a_sc8 a_sc7 a_sc6 a_sc5 a_sc4 a_sc3 a_sc2 a_sc1 a_sc0
+ a_rp15 a_rp14 a_rp13 a_rp12 a_rp11 a_rp10 a_rp9 a_rp8 a_rp7 a_rp6 a_rp5 a_rp4 a_rp3 a_rp2 a_rp1 a_rp0
+ a_rc15 a_rc14 a_rc13 a_rc12 a_rc11 a_rc10 a_rc9 a_rc8 a_rc7 a_rc6 a_rc5 a_rc4 a_rc3 a_rc2 a_rc1 a_rc0] level
.model level dac_bridge out_low=0 out_high={vdd}

.control
set num_threads=1
save OSC EN SEL a_done a_error a_error_overflow a_error_timeout a_error_short
save a_sp15 a_sp14 a_sp13 a_sp12 a_sp11 a_sp10 a_sp9 a_sp8 a_sp7 a_sp6 a_sp5 a_sp4 a_sp3 a_sp2 a_sp1 a_sp0
save a_sc15 a_sc14 a_sc13 a_sc12 a_sc11 a_sc10 a_sc9 a_sc8 a_sc7 a_sc6 a_sc5 a_sc4 a_sc3 a_sc2 a_sc1 a_sc0
save a_rp15 a_rp14 a_rp13 a_rp12 a_rp11 a_rp10 a_rp9 a_rp8 a_rp7 a_rp6 a_rp5 a_rp4 a_rp3 a_rp2 a_rp1 a_rp0
save a_rc15 a_rc14 a_rc13 a_rc12 a_rc11 a_rc10 a_rc9 a_rc8 a_rc7 a_rc6 a_rc5 a_rc4 a_rc3 a_rc2 a_rc1 a_rc0
tran 1n $&tstop 0 2n
let last = length(time) - 1

let sensor_periods = 0
foreach bit 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let sensor_periods = 2 * sensor_periods + (v(a_sp$bit)[$&last] gt vdd_half)
end
let sensor_clocks = 0
foreach bit 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let sensor_clocks = 2 * sensor_clocks + (v(a_sc$bit)[$&last] gt vdd_half)
end
let reference_periods = 0
foreach bit 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let reference_periods = 2 * reference_periods + (v(a_rp$bit)[$&last] gt vdd_half)
end
let reference_clocks = 0
foreach bit 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let reference_clocks = 2 * reference_clocks + (v(a_rc$bit)[$&last] gt vdd_half)
end

let level_done = v(a_done)[$&last] gt vdd_half
let level_error = v(a_error)[$&last] gt vdd_half
let level_error_overflow = v(a_error_overflow)[$&last] gt vdd_half
let level_error_timeout = v(a_error_timeout)[$&last] gt vdd_half
let level_error_short = v(a_error_short)[$&last] gt vdd_half
echo done = $&level_done
echo error = $&level_error
echo error_overflow = $&level_error_overflow
echo error_timeout = $&level_error_timeout
echo error_short = $&level_error_short
echo sensor_periods = $&sensor_periods
echo sensor_clocks = $&sensor_clocks
echo reference_periods = $&reference_periods
echo reference_clocks = $&reference_clocks

if sensor_periods * reference_periods gt 0
  let ratio = (sensor_clocks / sensor_periods) / (reference_clocks / reference_periods)
  let ratio_error_pct = 100 * (ratio / ratio_nominal - 1)
  echo ratio = $&ratio
  echo ratio_error_pct = $&ratio_error_pct
end

set wr_singlescale
set wr_vecnames
wrdata counter_loop.dat v(OSC) v(EN) v(SEL) v(a_done) v(a_error)
.endc
.end
