# written by the model bench, signoff sim with command "python3 -m ohmmeter.model bench" at tt on 2026-12-23, as its parameters.toml
[parameters]
capacitance_f = 1.00801e-11
switch_high_ohm = 17.9561
switch_low_ohm = 15.6338
vdd_v = 1.8
vcm_v = 0.899731
high_v = 1.34282
low_v = 0.437834
delay_high_s = 3.60697e-09
delay_low_s = 3.464e-09
weight_high = 2.87537
weight_low = 3.30892
unity_rad_s = 371237000.0
beta = 0.6845373510568799
lead_high_s = 7.02e-10
lead_low_s = 6.593333333333333e-10
tap_time_high_s = 1.3804375185036752e-07
tap_time_low_s = 1.4352745555684057e-07
shunt_f = 1e-13
