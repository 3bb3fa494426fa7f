op-amp input offset in unity gain

Vsupply VDD 0 {vdd}
Vground VSS 0 0
Ren VDD EN 1k
Ibias VDD IB 10u
Cw_ib IB VSS 10f

* VCM from a bench divider, 1 kOhm Thevenin source
Rtop VDD INP 2k
Rbottom INP VSS 2k

Xamp VDD VSS EN IB INP OUT OUT opamp
Ccmp OUT VSS 0.25p

.control
set num_threads=1
* settle from the operating point, then average the last microsecond
tran 2n 5u 0 2n
meas tran vout avg v(out) from=4u to=5u
meas tran vinp avg v(inp) from=4u to=5u
let offset_mv = (vout - vinp)*1000
echo "offset_mv = $&offset_mv"

* op-amp supply, less the divider and the bench's bias current, which the bias block counts
* among its outputs
meas tran supply avg i(vsupply) from=4u to=5u
let idd_ua = (-supply - (v(vdd)[0] - vinp)/2k)*1e6 - 10
echo "idd_ua = $&idd_ua"
.endc
.end
