.subckt comparator VDD VSS EN IB VO SUM VCM VH VL POL OSC

* ENABLE
* minimum inverter, drives only switch gates
XP0 en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN0 en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS
* 10 uA reference as eight units of 1.25 uA, and its disable switch
XNB0a IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB0b IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB0c IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB0d IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB0e IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB0f IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB0g IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB0h IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB1 IB en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS reference branch, four units of 1.25 uA
XNB2a bias_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB2b bias_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB2c bias_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB2d bias_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPB0a bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB0b bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB0c bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB0d bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB1 bias_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HIGH PREAMP
* Differential-difference stage comparing VO + tl dVO/dt - g (SUM - VCM) with VH. Every pair
* unit is an lvt device of 2.5 uA on its own tail unit, and brings one res_high_po unit of
* about 27 kOhm between the two source nodes of its pair. g is then the count ratio of
* identical degenerated units, 4 SUM against 2 VO, and the VO pair stays linear about
* 0.3 V either side of its balance, well beyond the preamp's own offset.
* VO pair
XNH1a high_a VO high_so_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH1b high_a VO high_so_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH2a high_b VH high_so_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH2b high_b VH high_so_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH5a high_so_a IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNH5b high_so_a IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNH5c high_so_b IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNH5d high_so_b IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRH1a high_so_a high_so_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
XRH1b high_so_a high_so_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
* SUM pair
XNH3a high_a VCM high_ss_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH3b high_a VCM high_ss_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH3c high_a VCM high_ss_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH3d high_a VCM high_ss_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH4a high_b SUM high_ss_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH4b high_b SUM high_ss_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH4c high_b SUM high_ss_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH4d high_b SUM high_ss_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH6a high_ss_a IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNH6b high_ss_a IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNH6c high_ss_a IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNH6d high_ss_a IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNH6e high_ss_b IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNH6f high_ss_b IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNH6g high_ss_b IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNH6h high_ss_b IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRH3a high_ss_a high_ss_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
XRH3b high_ss_a high_ss_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
XRH3c high_ss_a high_ss_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
XRH3d high_ss_a high_ss_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
* lead pair, VO against its delayed copy, at the VO pair's weight
XNH15a high_a VO high_sl_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH15b high_a VO high_sl_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH16a high_b high_lead high_sl_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH16b high_b high_lead high_sl_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH17a high_sl_a IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNH17b high_sl_a IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNH17c high_sl_b IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNH17d high_sl_b IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRH15a high_sl_a high_sl_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
XRH15b high_sl_a high_sl_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
* Lead network. The lvt PMOS in triode and the NMOS capacitor set the lead time at VH,
* which follows the transistor corner and the supply as the chain and drivers do. The
* long NMOS carries VO up into the PMOS's range and is off at VH.
XPH18 VO en_b high_lead VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH18 VO EN high_lead VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH19 VSS high_lead VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Clamp pair on VO alone. Below VCM it feeds four units into high_b, the side that keeps
* POL low, so a SUM kick just after a reversal cannot outweigh the VO pair. From about
* 0.3 V above VCM it dumps into VDD and carries no weight at the VH trip.
XNC1a VDD VO high_tail_c VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC1b VDD VO high_tail_c VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC2a high_b VCM high_tail_c VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC2b high_b VCM high_tail_c VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clamp tail, four units
XNC3a high_tail_c IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNC3b high_tail_c IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNC3c high_tail_c IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNC3d high_tail_c IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* diode loads, 20 uA each at balance, low threshold to keep the pairs saturated
XPH1 high_a high_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH2 high_b high_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirrors at half the load width into the push-pull output, 10 uA a branch
XPH3 high_out high_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH4 high_n high_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNH7 high_n high_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNH8 high_out high_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Diode-connected inverter load, long and narrow for a gain from VO near 1.8 with
* little gate capacitance on high_out. Switches open it when disabled.
XPH5 high_out high_out high_sb VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH9 high_out high_out VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH6 high_sb en_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNH10 high_out en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Restore to rails. The first inverter's threshold tracks the load's within
* 20 mV over the corners, so the two are sized together. It is twice the
* minimum width for matching, which also drives the next inverter faster.
XPH7 high_x high_out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH11 high_x high_out VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverters for gain, the last one small to limit the prot_in slew
XPH8 high_y high_x VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNH12 high_y high_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPH9 high_z high_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNH13 high_z high_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPH10 high_d high_z VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNH14 high_d high_z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LOW PREAMP
* Mirror image of the high preamp against VL, with pfet_01v8_lvt units of 2.5 uA, each
* side's n-well on its own source node.
* VO pair
XPL1a low_a VO low_so_a low_so_a sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL1b low_a VO low_so_a low_so_a sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL2a low_b VL low_so_b low_so_b sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL2b low_b VL low_so_b low_so_b sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL5a low_so_a bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL5b low_so_a bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL5c low_so_b bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL5d low_so_b bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRL1a low_so_a low_so_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
XRL1b low_so_a low_so_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
* SUM pair
XPL3a low_a VCM low_ss_a low_ss_a sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL3b low_a VCM low_ss_a low_ss_a sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL3c low_a VCM low_ss_a low_ss_a sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL3d low_a VCM low_ss_a low_ss_a sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL4a low_b SUM low_ss_b low_ss_b sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL4b low_b SUM low_ss_b low_ss_b sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL4c low_b SUM low_ss_b low_ss_b sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL4d low_b SUM low_ss_b low_ss_b sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL6a low_ss_a bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL6b low_ss_a bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL6c low_ss_a bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL6d low_ss_a bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL6e low_ss_b bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL6f low_ss_b bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL6g low_ss_b bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL6h low_ss_b bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRL3a low_ss_a low_ss_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
XRL3b low_ss_a low_ss_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
XRL3c low_ss_a low_ss_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
XRL3d low_ss_a low_ss_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
* lead pair
XPL15a low_a VO low_sl_a low_sl_a sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL15b low_a VO low_sl_a low_sl_a sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL16a low_b low_lead low_sl_b low_sl_b sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL16b low_b low_lead low_sl_b low_sl_b sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPL17a low_sl_a bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL17b low_sl_a bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL17c low_sl_b bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL17d low_sl_b bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRL15a low_sl_a low_sl_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
XRL15b low_sl_a low_sl_b VSS sky130_fd_pr__res_high_po w=0.5 l=40
* Lead network. The NMOS in triode and the PMOS capacitor set the lead time at VL,
* and the lvt PMOS carries VO down from VH.
XNL18 VO EN low_lead VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL18 VO en_b low_lead VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL19 VDD low_lead VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp pair on VO alone, feeding low_b above VCM and VSS below it
XPC1a VSS VO low_tail_c low_tail_c sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC1b VSS VO low_tail_c low_tail_c sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC2a low_b VCM low_tail_c low_tail_c sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC2b low_b VCM low_tail_c low_tail_c sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clamp tail, four units
XPC3a low_tail_c bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPC3b low_tail_c bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPC3c low_tail_c bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPC3d low_tail_c bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* diode loads, low threshold to keep the pairs saturated near VL
XNL1 low_a low_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL2 low_b low_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirrors at half the load width into the push-pull output, which falls as VO rises
XNL3 low_out low_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL4 low_p low_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL7 low_p low_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL8 low_out low_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode-connected inverter load, as on the high side
XPL9 low_out low_out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL5 low_out low_out low_sb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL6 low_sb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL10 low_out EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* restore to rails, first inverter matched to the load, twice minimum width
XPL11 low_x low_out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL7 low_x low_out VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The pull-down of the last inverter is long to slow the falling prot_in edge,
* which keeps the decision stage's window inverted at ss_cold.
XPL12 low_y low_x VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL8 low_y low_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPL14 low_z low_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL10 low_z low_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPL15 low_w low_z VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL11 low_w low_z VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPL13 low_d low_w VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNL9 low_d low_w VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SELECTOR
* POL = 1 passes the low preamp (VO falling), POL = 0 the high one.
* Minimum transmission gates, the select inverter drives only their gates.
XPS0 select prot_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNS0 select prot_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS1 prot_in prot_out high_d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS1 prot_in select high_d VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNS2 prot_in select low_d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS2 prot_in prot_out low_d VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PROTERETIC DECISION STAGE
* First Schmitt trigger. Long input devices against wide feedback devices push
* its thresholds toward the rails.
XPD1 first_p prot_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 first prot_in first_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 VSS first first_p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND1 first_n prot_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND2 first prot_in first_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND3 VDD first first_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Feed-forward summer. Low-threshold input devices let it trip early, and
* they sit at the rails so that their gate-drain capacitance does not couple
* the output swing back into prot_in. The wide pull-up is needed for the
* falling trip at ss_cold.
XPD4 sum_p prot_in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=0.58 ps=33.16
XPD5 prot_out first sum_p VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=33.16
XND4 sum_n prot_in VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND5 prot_out first sum_n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Third stage, a weak Schmitt trigger that holds prot_out between summer
* events. Its input devices are long so that the summer overrides it early.
XPD6 hold_p prot_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD7 prot_out prot_in hold_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD8 VSS prot_out hold_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND6 hold_n prot_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND7 prot_out prot_in hold_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND8 VDD prot_out hold_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT BUFFERS
* POL, sized for 30 fF
XPO1 POL prot_out VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO1 POL prot_out VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* OSC, tapered by four for the 2 pF pin
XPO2 osc_1 prot_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNO2 osc_1 prot_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPO3 osc_2 osc_1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO3 osc_2 osc_1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO4 OSC osc_2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=17.74
XNO4 OSC osc_2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=9.74

.ends comparator
