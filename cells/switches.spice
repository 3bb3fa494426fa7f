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


* POL INPUT
* One inverter on POL for both channels, set near mid-supply so that neither edge waits on
* the tail of a slow POL edge. It drives all eight second-stage gates.
XMPOLBN POLB POL VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMPOLBP POLB POL VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

* SENSOR CHANNEL
* High side. The predriver is sized for a fast SHB fall, which turns the rail PMOS off.
XMSHB1 SHB POLB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSHB2 SHB POLB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Gated final stage. The select sits at this stage so POL sees plain inverters. A 64 um
* pull-up turns the rail PMOS off in about 50 ps, and the series 18 um NMOS on a wide static
* footer turns it on later. The 2 um PMOS holds the gate high while deselected.
XMSHC1 GPS SHB VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMSHC2 GPS SS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSHC3 GPS SHB SHCM VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMSHC4 SHCM SS VSS VSS sky130_fd_pr__nfet_01v8 w=62 l=0.15 nf=8 ad=8.99 as=11.2375 pd=64.32 ps=80.4

* Low side. The 3 um NMOS delays the low-side turn-on until the rail PMOS is off.
XMSLB1 SLB POLB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSLB2 SLB POLB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* NOR-type final stage with a wide static header. The parallel 24 um NMOS turns the rail NMOS
* off ahead of the PMOS turn-on, and the 2 um NMOS holds the gate low while deselected.
XMSLC1 SLCM SSB VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=0.15 nf=6 ad=7.54 as=10.0533 pd=53.74 ps=71.6533
XMSLC2 GNS SLB SLCM VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
XMSLC3 GNS SLB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMSLC4 GNS SSB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Rail switches. A plain PMOS to VDD and a plain NMOS to VSS, because the other device of a TG
* would have no gate drive at a rail. 256 um PMOS for 21 Ohm and 48 um NMOS for 19 Ohm at
* ss_cold. l = 0.22 and 0.18 keep the off leakage of the parked channel into SUM near 0.2 nA
* at 70 C (1.8 nA/um at l = 0.15).
XMSH DRVS GPS VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=0.22 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
XMSL DRVS GNS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.18 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* parking TG, on while the reference is selected
XMSPN DRVS SR SUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP DRVS SRB SUM VDD sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REFERENCE CHANNEL
* mirror of the sensor channel
XMRHB1 RHB POLB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRHB2 RHB POLB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRHC1 GPR RHB VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMRHC2 GPR SR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRHC3 GPR RHB RHCM VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMRHC4 RHCM SR VSS VSS sky130_fd_pr__nfet_01v8 w=62 l=0.15 nf=8 ad=8.99 as=11.2375 pd=64.32 ps=80.4

XMRLB1 RLB POLB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRLB2 RLB POLB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRLC1 RLCM SRB VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=0.15 nf=6 ad=7.54 as=10.0533 pd=53.74 ps=71.6533
XMRLC2 GNR RLB RLCM VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
XMRLC3 GNR RLB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMRLC4 GNR SRB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMRH DRVR GPR VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=0.22 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
XMRL DRVR GNR VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.18 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

XMRPN DRVR SS SUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPP DRVR SSB SUM VDD sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
Cw_pol POL VSS 5f
Cw_polb POLB VSS 5f
Cw_gps GPS VSS 10f
Cw_gns GNS VSS 5f
Cw_gpr GPR VSS 10f
Cw_gnr GNR VSS 5f
Cw_drvs DRVS VSS 10f
Cw_drvr DRVR VSS 10f
Cw_sum SUM VSS 5f
.ends switches
