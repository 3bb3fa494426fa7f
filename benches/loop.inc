* BENCH AROUND THE CHIP
* pins: 2 pF each; resistors: 0.1 pF across each
.param cpin=2p csum=2p cres_sensor=0.1p cres_reference=0.1p

Vsupply VDD 0 {vdd}
Vground VSS 0 0

Ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
Ren en_src EN 1k
Cpin_en EN 0 {cpin}
Vsel sel_src 0 pwl(0 0 {tsel} 0 {tsel+1n} {vdd})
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
