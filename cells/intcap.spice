.subckt intcap TOP BOT

* UNIT ARRAY
* eight equal 24.85 um units, 1.25 pF each at tt, for 10 pF
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
.ends intcap
