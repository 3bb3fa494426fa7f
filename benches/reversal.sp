reversal of the 20 kOhm loop, part by part, beside the comparator on bench ramps
.include $ROOT/cells/ohmmeter.spice
.param rsens=20k rref=100k ten=100n tsel=1
.csparam tstop=2.76u
.include $ROOT/benches/loop.inc

* COMPARATOR ON BENCH RAMPS
* A second comparator with its own bias, ladder, op-amp load and switches, wired as in the
* model's comparator deck, gives the static trip levels, g and the delays on the same corner.
* SUM sits on a bench source 10 mV above the ladder's VCM, then 10 mV below it, then on it.
.param block_vcm=0.9
Rblock_en VDD block_en 1k
Vblock_sel block_sel_src VSS 0
Rblock_sel block_sel_src block_sel 1k
Xblock_bias VDD VSS block_en block_ibo block_ibc bias
Xblock_ladder VDD VSS block_en block_vh block_vcm block_vl ladder
Xblock_amp VDD VSS block_en block_ibo block_vcm block_amp_in block_amp_out opamp
Rblock_amp_in block_mid block_amp_in 1k
Cblock_amp_out block_amp_out VSS 0.1p
Cblock_vcm block_vcm VSS 30f
Cblock_vh block_vh VSS 20f
Cblock_vl block_vl VSS 20f
Cblock_ibo block_ibo VSS 10f
Cblock_ibc block_ibc VSS 10f

Vblock_mid block_mid VSS {block_vcm}
Vblock_sum block_sum_src VSS pwl(0 {block_vcm+10m} 0.9u {block_vcm+10m} 0.91u {block_vcm-10m}
+ 1.62u {block_vcm-10m} 1.63u {block_vcm})
Rblock_sum block_sum_src block_sum 100
Cblock_sum block_sum VSS 2p

Vblock_hold block_hold_src VSS {block_vcm}
Rblock_hold block_hold_src block_sw 100
Xblock_sw VDD VSS block_en block_sel block_pol block_sw block_drvs block_drvr switches
Rblock_sensor block_drvs block_sw 20k
Cblock_sensor block_drvs block_sw {cres_sensor}
Rblock_reference block_drvr block_sw 100k
Cblock_reference block_drvr block_sw {cres_reference}
Cblock_drvs block_drvs VSS {cpin}
Cblock_drvr block_drvr VSS {cpin}
Cblock_sw block_sw VSS {cpin}
Cblock_pol block_pol VSS 15f

* VO RAMPS
* Fast ramps at the 20 kOhm slope, VDD/(2RC), through both levels, first with SUM 10 mV above
* VCM and then 10 mV below it for g; then slow ones at a quarter of that slope from 0.13 VDD
* short of each level, long enough for the tap to forget the fast approach.
.param lo={0.1*vdd} hi={0.9*vdd}
Vblock_ramp block_vo_src VSS pwl(
+ 0 {lo} 0.2u {lo} 0.52u {hi} 0.56u {hi} 0.88u {lo} 0.92u {lo}
+ 1.24u {hi} 1.28u {hi} 1.6u {lo} 1.64u {lo}
+ 1.848u {0.62*vdd} 2.136u {0.8*vdd} 2.176u {hi} 2.2u {hi}
+ 2.408u {0.38*vdd} 2.696u {0.2*vdd} 2.736u {lo} 2.76u {lo})
Rblock_ramp block_vo_src block_vo 1k
Cblock_vo block_vo VSS 40f

Xblock_cmp VDD VSS block_en block_ibc block_vo block_sum block_vcm block_vh block_vl block_pol
+ block_osc comparator
Cblock_osc block_osc VSS {cpin}

.control
set num_threads=1

* LADDER LEVEL FOR THE BENCH SUM
op
let level = v(block_vcm)
set ladder_vcm = $&level
alterparam block_vcm = $ladder_vcm
reset

save osc sum drvs xchip.vo xchip.vcm xchip.vh xchip.vl xchip.pol block_vo block_sum block_vcm block_vh block_vl block_pol block_drvs block_sw
tran 0.1n $&tstop 0 1n
set wr_singlescale
set wr_vecnames
wrdata reversal.dat v(osc) v(sum) v(drvs) v(xchip.vo) v(xchip.vcm) v(xchip.vh) v(xchip.vl) v(xchip.pol) v(block_vo) v(block_sum) v(block_vcm) v(block_vh) v(block_vl) v(block_pol) v(block_drvs) v(block_sw)
.endc
.end
