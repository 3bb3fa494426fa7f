.subckt ladder VDD VSS EN VH VCM VL

* ENABLE
* header and footer have equal on-resistance (about 1.5 kOhm) so their drops cancel at VCM
XMENB ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENBP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHEAD TOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMFOOT BOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* park the string at VSS when disabled so the taps are defined
XMPARK BOT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STRING
* eight 22.4 kOhm units, two per segment, for about 10 uA at tt
XR1 TOP N1 VSS sky130_fd_pr__res_high_po w=1.41 l=96
XR2 N1 VH VSS sky130_fd_pr__res_high_po w=1.41 l=96
XR3 VH N2 VSS sky130_fd_pr__res_high_po w=1.41 l=96
XR4 N2 VCM VSS sky130_fd_pr__res_high_po w=1.41 l=96
XR5 VCM N3 VSS sky130_fd_pr__res_high_po w=1.41 l=96
XR6 N3 VL VSS sky130_fd_pr__res_high_po w=1.41 l=96
XR7 VL N4 VSS sky130_fd_pr__res_high_po w=1.41 l=96
XR8 N4 BOT VSS sky130_fd_pr__res_high_po w=1.41 l=96

* end dummies
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=96
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=96

* TAP DECOUPLING
* about 2 pF each, keeps the taps quiet against gate kickback
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCL VL VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

Cw_vh VH VSS 5f
Cw_vcm VCM VSS 5f
Cw_vl VL VSS 5f
.ends ladder
