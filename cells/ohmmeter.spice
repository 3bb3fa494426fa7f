.subckt ohmmeter VDD VSS EN SEL DRVS DRVR SUM OSC

* REFERENCES
Xbias VDD VSS EN IBO IBC bias
Xladder VDD VSS EN VH VCM VL ladder

* INTEGRATOR
Xamp VDD VSS EN IBO VCM SUM VO opamp
Xcap SUM VO intcap

* WINDOW AND POLARITY
Xcmp VDD VSS EN IBC VO SUM VCM VH VL POL OSC comparator
Xsw VDD VSS EN SEL POL SUM DRVS DRVR switches

* WIRE LOADS
* SUM runs from the pad past the switches to the op-amp and the comparator pairs
Cw_sum SUM VSS 40f
Cw_vo VO VSS 40f
Cw_pol POL VSS 15f
Cw_vcm VCM VSS 30f
Cw_vh VH VSS 20f
Cw_vl VL VSS 20f
Cw_ibo IBO VSS 10f
Cw_ibc IBC VSS 10f
.ends ohmmeter
