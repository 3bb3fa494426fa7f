bias start-up after enable and after a slow supply ramp

* ENABLE STEP, SUPPLY STEADY
vsupa vdda 0 {vdd}
vena ena_src 0 pwl(0 0 2u 0 2.001u {vdd})
rena ena_src ena 1k
xbiasa vdda 0 ena iboa ibca bias
vsoa iboa doa 0
vsca ibca dca 0
xloa doa doa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlca dca dca 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SUPPLY RAMP, EN TIED TO THE SUPPLY
vsupb vddb 0 pwl(0 0 100u {vdd})
xbiasb vddb 0 vddb ibob ibcb bias
vsob ibob dob 0
vscb ibcb dcb 0
xlob dob dob 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcb dcb dcb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(vsoa) i(vsca) i(vsob) i(vscb) i(vsupa)
tran 1n 110u 0 2n

* final currents
meas tran fin_oa avg i(vsoa) from=106u to=110u
meas tran fin_ca avg i(vsca) from=106u to=110u
meas tran fin_ob avg i(vsob) from=106u to=110u
meas tran fin_cb avg i(vscb) from=106u to=110u
meas tran idd_on avg i(vsupa) from=106u to=110u
meas tran idd_off avg i(vsupa) from=1u to=2u

* last exit from the 5 % band
let exit_oa = vecmax(time*(abs(i(vsoa) - fin_oa) gt 0.05*fin_oa)) - 2u
let exit_ca = vecmax(time*(abs(i(vsca) - fin_ca) gt 0.05*fin_ca)) - 2u
let exit_ob = vecmax(time*(abs(i(vsob) - fin_ob) gt 0.05*fin_ob)) - 100u
let exit_cb = vecmax(time*(abs(i(vscb) - fin_cb) gt 0.05*fin_cb)) - 100u
let worst = 0
if exit_oa > worst
  let worst = exit_oa
end
if exit_ca > worst
  let worst = exit_ca
end
if exit_ob > worst
  let worst = exit_ob
end
if exit_cb > worst
  let worst = exit_cb
end

* dead reference
* An output below 2 uA reads 1 ms, so a bias that never starts fails.
let weakest = fin_oa
if fin_ca < weakest
  let weakest = fin_ca
end
if fin_ob < weakest
  let weakest = fin_ob
end
if fin_cb < weakest
  let weakest = fin_cb
end
if weakest < 2u
  let worst = 1m
end

let settle_us = worst*1e6
let settle_enable_us = exit_oa*1e6
if exit_ca > exit_oa
  let settle_enable_us = exit_ca*1e6
end
let settle_ramp_us = 0
if exit_ob > 0
  let settle_ramp_us = exit_ob*1e6
end
if exit_cb*1e6 > settle_ramp_us
  let settle_ramp_us = exit_cb*1e6
end
let ibo_ua = fin_oa*1e6
let ibc_ua = fin_ca*1e6
let idd_ua = -idd_on*1e6
let idd_off_na = -idd_off*1e9
echo "settle_us = $&settle_us"
echo "ibo_ua = $&ibo_ua"
echo "ibc_ua = $&ibc_ua"
echo "idd_ua = $&idd_ua"
echo "idd_off_na = $&idd_off_na"
echo "settle_enable_us = $&settle_enable_us"
echo "settle_ramp_us = $&settle_ramp_us"
.endc
.end
