# written by the model bench, signoff sim with command "python3 -m ohmmeter.model bench" at ss_cold on 2026-12-23, as its parameters.toml
[parameters]
capacitance_f = 1.1315e-11
switch_high_ohm = 20.587
switch_low_ohm = 15.8851
vdd_v = 1.71
vcm_v = 0.85425
high_v = 1.28207
low_v = 0.377121
delay_high_s = 4.85609e-09
delay_low_s = 4.57738e-09
weight_high = 2.85728
weight_low = 3.23158
unity_rad_s = 287427000.0
beta = 0.71126035460556
lead_high_s = 8.439766081871344e-10
lead_low_s = 7.312280701754387e-10
tap_time_high_s = 1.8860574704764563e-07
tap_time_low_s = 1.7581402809545652e-07
shunt_f = 1e-13
