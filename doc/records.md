# Recorded runs

These runs are too long for CI or belong to a review finding, so they are make targets whose results are kept here. Each was run on 2026-12-23 at commit 54f6dca, with the op-amp, intcap and switches simulated from their extracted layouts (capacitance only) and the bias, ladder and comparator as schematics. Each heading names its target, and `make records` runs them all.

## Intercept over mismatch (`make record-intercept-mismatch`)

The intercept testbench over 30 fixed seeds at tt and at ss_cold. The nominal intercept is -1.56 ns at tt and +0.20 ns at ss_cold.

| corner | seeds with period linear within 0.1 % | their intercept, mean and sigma | their intercept, range | slope range |
|---|---|---|---|---|
| tt | 21 of 30 | -2.62 ns, 2.47 ns | -11.9 to +0.3 ns | 15.8 to 22.4 ns/kOhm |
| ss_cold | 16 of 30 | -1.22 ns, 3.55 ns | -13.0 to +1.9 ns | 22.7 to 27.4 ns/kOhm |

The other 9 seeds at tt and 14 at ss_cold are not linear (0.11 % to 28 %), with 20 kOhm periods from 112 to 554 ns against 395 ns nominal, and intercepts from -60 to +86 ns. The comparator's trip levels move with mismatch (sigma 63 mV) and so does g (sigma 0.44 to 0.89, the weight_mismatch rows), so the window and the weight both spread, and some seeds lose the window altogether. This is a failure of the count-ratio comparator over mismatch, and it is listed in signoff/pending.

## SUM load (`make record-sum-load`)

The intercept testbench at tt with 1, 2 and 4 pF on the SUM pin gives -2.68, -1.56 and +0.55 ns, with linearity within 0.02 %. The intercept moves by about 1.1 ns for each pF on SUM, so the datasheet states the 2 pF that the testbenches assume.

## Equal channels (`make record-equal`)

The conversion testbench with a 100 kOhm sensor against the 100 kOhm reference reads an error of +0.0031 % at tt, +0.0024 % at ss_cold and +0.0059 % at ff_hot, inside the 0.05 % that the parked pin must hold.

## Shunt-capacitance mismatch (`make record-shunt-mismatch`)

ratio20k at tt reads -0.299 % with equal 0.1 pF shunts. With 0.075 pF across the sensor it reads +0.198 %, and with 0.125 pF -0.794 %, a shift of about 0.5 % for each 0.025 pF as 2 dC/C predicts. The datasheet limits the difference to 0.025 pF.

## Faulty sensor (`make record-faulty-sensor`)

With the sensor shorted the loop toggles with periods down to 11.8 ns and draws 2.43 mA; with 5 kOhm the shortest period is 15.6 ns and the current 0.96 mA. Both are far below 8 clocks of 32 MHz (250 ns), the rule by which the counter is to flag a shorted sensor. The counter is not built yet, so the flag itself has not been run.

## Half step (`make record-half-step`)

ratio20k at tt with reltol = 5e-5 and a 1 ns maximum step reads -0.2856 %, against -0.2987 % in the whole signoff run at reltol = 1e-4 and 2 ns. It moves by 0.013 %, less than the 0.05 % allowed.

## Comparator delay (`make record-comp-delay`)

comp_delay drives VO with ramps at the 20 kOhm and 200 kOhm slopes and times the current reversal in a 20 kOhm resistor on the extracted switches from the VO crossing of the static trip level. The fixed part is 2.13 / 3.20 / 1.50 ns on the VH edge and 2.21 / 3.21 / 1.56 ns on the VL edge at tt / ss_cold / ff_hot, and the comparator draws 214 / 193 / 252 uA. The budget of the plan is 0.65 ns at tt and 0.85 ns at ss_cold, which is not met (design notes).

## Supply crossings (`make record-crossings`)

| figure | ss_cold at 1.89 V | ff_hot at 1.71 V |
|---|---|---|
| ratio20k error | -0.15 % | -1.18 % |
| phase margin | 86.1 deg | 71.9 deg |
| bias settling | 0.059 us | 0.067 us |
| decision-stage window | -0.166 V | -0.700 V |
| flips at a reversal | 0 | 0 |

Every block works at both crossings, and every row that these testbenches carry is met there. The crossings of the passives against the transistors are corners of the sign-off configuration itself, so CI runs every row there.
