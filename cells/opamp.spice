.subckt opamp VDD VSS EN IB INP INN OUT

* ENABLE
* inverter for the pull-downs, minimum size because it only drives gates
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS
* series switch lets the IB pin float when disabled, so the bias block sees no load
XMSIB IB EN NB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA diode and its 1:1 copy into the PMOS diode, long L for matching
XMB1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS unit of 10 uA, wide for a low saturation voltage under the tail
XMB3 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bias gates to their off rails when disabled
XMSNB NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* INPUT STAGE
* 40 uA tail, four PMOS units
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* LVT pair for headroom at VCM, 134 um2 a side for 4 mV 3 sigma, ABBA with the well on the source
XM1A D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=67 l=1 nf=8 ad=9.715 as=12.144 pd=69.32 ps=86.65
XM2A D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=67 l=1 nf=8 ad=9.715 as=12.144 pd=69.32 ps=86.65
XM2B D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=67 l=1 nf=8 ad=9.715 as=12.144 pd=69.32 ps=86.65
XM1B D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=67 l=1 nf=8 ad=9.715 as=12.144 pd=69.32 ps=86.65
* mirror load, long L for matching and gain
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM4 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* OUTPUT STAGE
* 120 uA source, twelve PMOS units, so 100 uA can be sourced into the load
XM7 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
* wide for gm6 under the 3.5 pF loop load, and for a VGS close to the mirror's (low systematic offset)
XM6 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
* park OUT low when disabled
XMSO OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD D2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMPENSATION
* 0.73 pF Miller cap gives 60 MHz GBW with the 0.29 mS pair
* Rz of about 4.3 kOhm is well above 1/gm6, so its LHP zero near 60 MHz props up the
* phase when the output sources 45 uA and gm6 is lowest; a longer Rz lifts the crossover instead
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XRZ D2 CZ VSS sky130_fd_pr__res_high_po w=1 l=12

.ends opamp
