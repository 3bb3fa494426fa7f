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
* One inverter on POL for both channels. Its NMOS is lvt, which keeps POL at about 27 fF.
XMPOLBN POLB POL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 nf=2 ad=0.5438 as=1.0875 pd=4.33 ps=8.66
XMPOLBP POLB POL VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

* SENSOR CHANNEL
* High side. Every NMOS of the drivers is lvt, for more drive on the same gate capacitance. The
* predriver is small because POLB carries the predrivers of both channels.
XMSHB1 SHB POLB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMSHB2 SHB POLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* Gated final stage. The select sits at this stage so POL sees plain inverters. The 34 um pull-up
* turns the rail PMOS off, the 18 um NMOS on a static 64 um footer turns it on, and the 2 um PMOS
* holds the gate high while deselected.
XMSHC1 GPS SHB VDD VDD sky130_fd_pr__pfet_01v8 w=34 l=0.15 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74
XMSHC2 GPS ES VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSHC3 GPS SHB SHCM VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMSHC4 SHCM ES VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* Low side. The drive pin may make before it breaks, because it passes VCM and the resistor current
* is unharmed, so no side is slowed to wait for the other. The 4.5 um pull-up turns the rail NMOS
* off late on purpose, because the rail PMOS overpowers it meanwhile and a lighter POLB is worth more.
XMSLB1 SLB POLB VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMSLB2 SLB POLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
* NOR-type final stage with a static 64 um header. The 48 um series PMOS turns the rail NMOS on,
* the 17 um NMOS turns it off, and the 2 um NMOS holds the gate low while deselected.
XMSLC1 SLCM ESB VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMSLC2 GNS SLB SLCM VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XMSLC3 GNS SLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16
XMSLC4 GNS ESB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Rail switches. A plain PMOS to VDD and a plain NMOS to VSS, because the other device of a TG
* would have no gate drive at a rail. 256 um PMOS for 21 Ohm at ss_cold, and 56 um NMOS for 16 Ohm,
* which leaves room for the contact resistance that the capacitance-only netlist does not show.
* l = 0.22 and 0.18 keep the off leakage of the parked channel into SUM near 0.2 nA at 70 C
* (1.8 nA/um at l = 0.15). Their source and drain stripes are 0.63 um wide for two contact columns,
* which halves the contact resistance (185 Ohm per cut on n-diffusion, 585 on p).
XMSH DRVS GPS VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=0.22 nf=16 ad=80.64 as=90.72 pd=266.08 ps=299.34
XMSL DRVS GNS VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.18 nf=5 ad=21.17 as=21.17 pd=70.98 ps=70.98

* parking TG, on while the reference is selected and both rail gates are off
XMSPN DRVS PS SUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP DRVS PSB SUM VDD sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Interlock at a change of SEL. The rail gates are released by the 2 um holders and reach their
* off levels late at the slow corners, so the parking request waits until both are sensed off,
* and the rail enable waits until the parking TG is off.
* GPS is sensed by a strong NMOS against a long PMOS, so GPSB falls only close to VDD - |Vtp|.
XMSGN GPSB GPS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSGP GPSB GPS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* KS = SR & GPS off & GNS off. The wide GNS input against the PMOS stack trips below Vtn.
XMSKN1 KS SRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSKN2 KS GPSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSKN3 KS GNS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSKP1 SKM1 SRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSKP2 SKM2 GPSB SKM1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSKP3 KS GNS SKM2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSKBN KSB KS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSKBP KSB KS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Parking gates. They close the TG on ramps of about 100 ns, so the TG follows its gate and
* takes the pin off its rail at about Cpin*VDD/Tramp, 30 to 40 uA, which the op-amp can track.
* A TG closed at full speed dumps the pin's charge (2 pF at half supply) into SUM within a few ns
* and flips the comparator. PS rises on the current of a long PMOS into a MOS capacitor, PSB falls
* on a mirrored copy of that current, and both open the TG at full speed.
XMSPUP PS KSB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPDN PS KSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSCPS VSS PS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSMUP SMIR KSB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSMDN SMIR SMIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSBDN PSB SMIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSBUP PSB KS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSCPB VDD PSB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ES = SS & !PS drives the 64 um footer and header, 1 um pull-downs for a quick release
XMSEN1 ES SSB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSEN2 ES PS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSEP1 SEM SSB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSEP2 ES PS SEM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSEBN ESB ES VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSEBP ESB ES VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE CHANNEL
* mirror of the sensor channel
XMRHB1 RHB POLB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMRHB2 RHB POLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMRHC1 GPR RHB VDD VDD sky130_fd_pr__pfet_01v8 w=34 l=0.15 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74
XMRHC2 GPR ER VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRHC3 GPR RHB RHCM VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMRHC4 RHCM ER VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

XMRLB1 RLB POLB VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMRLB2 RLB POLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMRLC1 RLCM ERB VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMRLC2 GNR RLB RLCM VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XMRLC3 GNR RLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16
XMRLC4 GNR ERB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMRH DRVR GPR VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=0.22 nf=16 ad=80.64 as=90.72 pd=266.08 ps=299.34
XMRL DRVR GNR VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.18 nf=5 ad=21.17 as=21.17 pd=70.98 ps=70.98

XMRPN DRVR PR SUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPP DRVR PRB SUM VDD sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=2.32 as=2.32 pd=16.58 ps=16.58

XMRGN GPRB GPR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRGP GPRB GPR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRKN1 KR SSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRKN2 KR GPRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRKN3 KR GNR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRKP1 RKM1 SSB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRKP2 RKM2 GPRB RKM1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRKP3 KR GNR RKM2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRKBN KRB KR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRKBP KRB KR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRPUP PR KRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRPDN PR KRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRCPS VSS PR VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRMUP RMIR KRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRMDN RMIR RMIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRBDN PRB RMIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRBUP PRB KR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRCPB VDD PRB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMREN1 ER SRB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREN2 ER PR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREP1 REM SRB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREP2 ER PR REM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREBN ERB ER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREBP ERB ER VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends switches
