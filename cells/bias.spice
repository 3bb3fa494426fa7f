.subckt bias VDD VSS EN IBO IBC

* ENABLE
XMINVN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINVP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channels keep the off leakage at 70 C in the pA range
XMOFFP PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOFFN NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BETA MULTIPLIER
* 5 uA per branch, K = 4. The source resistor is an NMOS in triode with its gate on EN,
* so the reference and the op-amp's gm follow the transistor corner instead of the poly
* corner, as the loop delay does. l = 1.7 puts the outputs at 10 uA at tt.
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2A PG NG NS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B PG NG NS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C PG NG NS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2D PG NG NS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS NS EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS mirror units, 5 uA each, long for output resistance
XMP1 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUTS
* two mirror units each, 10 uA
XMPO1 IBO PG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPO2 IBO PG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPC1 IBC PG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPC2 IBC PG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* START-UP
* KICK is precharged high while EN = 0 and held up by XCKICK during a supply ramp. It lets
* XMKICK pull current from PG into NG until XMSENSE, a copy of MN1, discharges it. Nothing
* conducts once KICK is low, so the start-up draws no static current.
XMOFFK KICK EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCKICK VDD KICK sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMSENSE KICK NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKICK PG KICK KS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKEN KS EN NG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cw_pg PG VSS 5f
Cw_ibo IBO VSS 5f
Cw_ibc IBC VSS 5f
.ends bias
