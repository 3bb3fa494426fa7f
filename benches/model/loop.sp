transistor loop with the sensor selected, for the measured period
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/ohmmeter.spice
.param rsens=@SENSOR@ rref=100k ten=100n
.param cpin=2p csum=2p cres_sensor=@SHUNT@ cres_reference=@SHUNT@
.csparam tstop=@STOP@

Vsupply VDD 0 {vdd}
Vground VSS 0 0
Ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
Ren en_src EN 1k
Cpin_en EN 0 {cpin}
Vsel sel_src 0 0
Rsel sel_src SEL 1k
Cpin_sel SEL 0 {cpin}

Xchip VDD VSS EN SEL DRVS DRVR SUM OSC ohmmeter

Rsensor DRVS SUM {rsens}
Csensor DRVS SUM {cres_sensor}
Rreference DRVR SUM {rref}
Creference DRVR SUM {cres_reference}
Cpin_drvs DRVS 0 {cpin}
Cpin_drvr DRVR 0 {cpin}
Cpin_sum SUM 0 {csum}
Cpin_osc OSC 0 {cpin}

.control
set num_threads=1
save osc
tran 1n $&tstop 0 2n
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(osc)
.endc
.end
