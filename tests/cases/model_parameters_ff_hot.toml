# written by the model bench, signoff sim with command "python3 -m ohmmeter.model bench" at ff_hot on 2026-12-23, as its parameters.toml
[parameters]
capacitance_f = 8.91256e-12
switch_high_ohm = 16.1946
switch_low_ohm = 16.529
vdd_v = 1.89
vcm_v = 0.945506
high_v = 1.39778
low_v = 0.536929
delay_high_s = 2.87996e-09
delay_low_s = 2.80042e-09
weight_high = 2.9034
weight_low = 3.44823
unity_rad_s = 440400000.0
beta = 0.6568552378186878
lead_high_s = 6.025396825396825e-10
lead_low_s = 5.343915343915344e-10
tap_time_high_s = 1.0630516983971755e-07
tap_time_low_s = 1.0210788882800132e-07
shunt_f = 1e-13
