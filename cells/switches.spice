.subckt switches VDD VSS EN SEL POL SUM DRVS DRVR

* SELECT DECODE
* static, off the POL path
XMENBN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENBP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSELBN SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELBP SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSELDN SELD SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELDP SELD SELB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sensor select SS = EN & !SEL
XMSSN1 SS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSSN2 SS SELD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSSP1 SSM ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSSP2 SS SELD SSM VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSSBN SSB SS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSSBP SSB SS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference select SR = EN & SEL
XMSRN1 SR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSRN2 SR SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSRP1 SRM ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSRP2 SR SELB SRM VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSRBN SRB SR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSRBP SRB SR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SENSOR CHANNEL
* High side. POL meets the select in a small NAND (about 5 fF on POL). Every stage is skewed
* so the PMOS switch turns off faster than it turns on: fast NAND rise, fast INV1 fall, fast INV2 rise.
XMSHA1 SHA POL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSHA2 SHA SS VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSHA3 SHA POL SHAM VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSHA4 SHAM SS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSHB1 SHB SHA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSHB2 SHB SHA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSHC1 GPS SHB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMSHC2 GPS SHB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Low side, the complement: fast NOR fall, fast INV1 rise, fast INV2 fall.
XMSLA1 SLAM POL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSLA2 SLA SSB SLAM VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSLA3 SLA POL VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMSLA4 SLA SSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMSLB1 SLB SLA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSLB2 SLB SLA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSLC1 GNS SLB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLC2 GNS SLB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Rail switches. A plain PMOS to VDD and a plain NMOS to VSS, because the other device of a TG
* would have no gate drive at a rail. Sized for 20 Ohm at ss_cold. l = 0.22 and 0.18 keep the
* off leakage of the parked channel into SUM near 0.2 nA at 70 C (1.8 nA/um at l = 0.15).
XMSH DRVS GPS VDD VDD sky130_fd_pr__pfet_01v8 w=288 l=0.22 nf=16 ad=41.76 as=46.98 pd=292.6 ps=329.2
XMSL DRVS GNS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.18 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* parking TG, on while the reference is selected
XMSPN DRVS SR SUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP DRVS SRB SUM VDD sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REFERENCE CHANNEL
* mirror of the sensor channel
XMRHA1 RHA POL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRHA2 RHA SR VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRHA3 RHA POL RHAM VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRHA4 RHAM SR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRHB1 RHB RHA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRHB2 RHB RHA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRHC1 GPR RHB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMRHC2 GPR RHB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

XMRLA1 RLAM POL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRLA2 RLA SRB RLAM VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRLA3 RLA POL VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMRLA4 RLA SRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMRLB1 RLB RLA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRLB2 RLB RLA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRLC1 GNR RLB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRLC2 GNR RLB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

XMRH DRVR GPR VDD VDD sky130_fd_pr__pfet_01v8 w=288 l=0.22 nf=16 ad=41.76 as=46.98 pd=292.6 ps=329.2
XMRL DRVR GNR VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.18 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

XMRPN DRVR SS SUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPP DRVR SSB SUM VDD sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
Cw_pol POL VSS 5f
Cw_gps GPS VSS 10f
Cw_gns GNS VSS 5f
Cw_gpr GPR VSS 10f
Cw_gnr GNR VSS 5f
Cw_drvs DRVS VSS 10f
Cw_drvr DRVR VSS 10f
Cw_sum SUM VSS 5f
.ends switches
